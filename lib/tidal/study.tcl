namespace eval tidal::study {
    variable lengths {0.13 0.18 0.25 0.30 0.35 0.50}
    variable width 1
    variable kinds {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable quantities {
        off      "off current of one device (pA per um of width)"
        stack    "off current of two devices in series (pA per um of width)"
        gate_off "gate current of the off device (pA per um of width)"
        gate_on  "gate current of the on device (pA per um2 of gate)"
    }
}

# tclsh tidal.tcl leak -devices -corner tt,ss,ff -temp 27,125
proc tidal::study::main {corners temps} {
    set command "tclsh tidal.tcl leak -devices -corner [join $corners ,] -temp [join $temps ,]"
    check_arguments $corners $temps

    set top [tidal::workdir leak devices]
    set results [dict create]
    foreach name $corners {
        set corner [tidal::spice::corner $name]
        foreach temp $temps {
            set dir [file join $top ${name}_$temp]
            file mkdir $dir
            dict set results $name $temp [run $corner $temp $dir]
        }
    }

    set text [tables $command $results $corners $temps]
    puts -nonewline $text
    set file [file join $top tables.rst]
    tidal::write_file $file $text
    puts "wrote build/leak/devices/tables.rst"
}

# every corner is known and every temperature a number before ngspice starts
proc tidal::study::check_arguments {corners temps} {
    if {[llength $corners] == 0} {
        tidal::fail "leak -devices: no corner given"
    }
    if {[llength $temps] == 0} {
        tidal::fail "leak -devices: no temperature given"
    }
    foreach name $corners {
        tidal::spice::corner $name
    }
    foreach temp $temps {
        if {![string is double -strict $temp]} {
            tidal::fail "leak -devices: temperature '$temp' is not a number"
        }
    }
}

# Each entry is one device or stack with its own sources:
# {name kind model quantity length}.
proc tidal::study::devices {} {
    variable lengths
    variable kinds
    variable quantities
    set devices {}
    dict for {kind model} $kinds {
        foreach quantity [dict keys $quantities] {
            foreach length $lengths {
                set name ${kind}_${quantity}_[format %03d [expr {round($length * 1000)}]]
                lappend devices [list $name $kind $model $quantity $length]
            }
        }
    }
    return $devices
}

# The rail of each terminal, high or low, for an nMOS. A pMOS takes the
# other rail on every terminal.
proc tidal::study::bias {quantity} {
    switch -- $quantity {
        off - stack - gate_off {return {d high g low s low b low}}
        gate_on {return {d low g high s low b low}}
    }
}

# the source whose current is read for each quantity
proc tidal::study::measured {quantity} {
    return [expr {$quantity in {off stack} ? "d" : "g"}]
}

proc tidal::study::rail {kind level} {
    if {$kind eq "pmos"} {
        set level [expr {$level eq "high" ? "low" : "high"}]
    }
    return $level
}

proc tidal::study::deck {corner temp} {
    variable width
    set lines [list "* device leakage at [dict get $corner name], $temp C"]
    lappend lines [tidal::spice::header $corner $temp]
    # the default gmin adds about 1 pA per junction
    lappend lines ".option gmin=1e-15 abstol=1e-16"
    set prints {}
    foreach device [devices] {
        lassign $device name kind model quantity length
        set size "w=${width}u l=${length}u ng=1 m=1"
        foreach {terminal level} [bias $quantity] {
            set value [expr {[rail $kind $level] eq "high" ? "{vdd}" : "0"}]
            lappend lines "v${terminal}_$name ${terminal}_$name 0 $value"
        }
        if {$quantity eq "stack"} {
            lappend lines "x${name}_top d_$name g_$name m_$name b_$name $model $size"
            lappend lines "x${name}_bottom m_$name g_$name s_$name b_$name $model $size"
        } else {
            lappend lines "x$name d_$name g_$name s_$name b_$name $model $size"
        }
        lappend prints "let $name = i(v[measured $quantity]_$name)" "print $name"
    }
    lappend lines .control op {*}$prints .endc .end
    return "[join $lines \n]\n"
}

# Currents in pA, per um of width or per um2 of gate, each taken from the
# high rail towards the low one. A current that flows the other way stops
# the study, since no bias here can drive one.
proc tidal::study::currents {output where} {
    variable width
    set devices [devices]
    set values [tidal::spice::values $output [lmap device $devices {lindex $device 0}] $where]
    set currents [dict create]
    foreach device $devices {
        lassign $device name kind model quantity length
        set terminal [measured $quantity]
        # ngspice counts a source's current from its positive node through it
        set sign [expr {[rail $kind [dict get [bias $quantity] $terminal]] eq "low" ? 1.0 : -1.0}]
        set current [expr {$sign * [dict get $values $name] * 1e12}]
        if {$current <= 0} {
            tidal::fail "$where: $name is [dict get $values $name] A, which flows towards the high rail"
        }
        set area [expr {$quantity eq "gate_on" ? $width * $length : $width}]
        dict set currents $kind $quantity $length [expr {$current / $area}]
    }
    return $currents
}

proc tidal::study::run {corner temp dir} {
    set deck [file join $dir devices.sp]
    tidal::write_file $deck [deck $corner $temp]
    set output [tidal::spice::batch $dir $deck]
    return [currents $output "[dict get $corner name] $temp C"]
}

# three significant figures, and whole picoamperes from 100 up
proc tidal::study::figure {value} {
    if {$value >= 99.95} {
        return [format %.0f $value]
    }
    set rounded [format %.3g $value]
    set decimals [expr {max(0, 2 - int(floor(log10($rounded))))}]
    return [format %.*f $decimals $rounded]
}

# one reStructuredText simple table for each kind and quantity
proc tidal::study::tables {command results corners temps} {
    variable kinds
    variable quantities
    variable lengths
    set text ".. written by $command\n"
    set labels {nmos nMOS pmos pMOS}
    foreach kind [dict keys $kinds] {
        dict for {quantity caption} $quantities {
            set header [list "L (um)"]
            foreach corner $corners {
                foreach temp $temps {
                    lappend header "$corner $temp C"
                }
            }
            set rows [list $header]
            foreach length $lengths {
                set row [list $length]
                foreach corner $corners {
                    foreach temp $temps {
                        lappend row [figure [dict get $results $corner $temp $kind $quantity $length]]
                    }
                }
                lappend rows $row
            }
            append text "\n.. table:: [dict get $labels $kind] $caption\n\n"
            append text [simple_table $rows]
        }
    }
    return $text
}

proc tidal::study::simple_table {rows} {
    set widths {}
    foreach column [lindex $rows 0] {
        lappend widths 0
    }
    foreach row $rows {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule "   [join [lmap width $widths {string repeat = $width}] {  }]\n"
    set text $rule
    set first 1
    foreach row $rows {
        set i 0
        set cells {}
        foreach cell $row {
            lappend cells [format %[lindex $widths $i]s $cell]
            incr i
        }
        append text "   [join $cells {  }]\n"
        if {$first} {
            append text $rule
            set first 0
        }
    }
    append text $rule
    return $text
}
