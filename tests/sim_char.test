source [file join [file dirname [info script]] common.tcl]

set cell tidal_dlhq_ll_1
set recipe [tidal::char::recipe $cell]
set netlist [tidal::char::netlist $cell]
set slew [lindex [dict get $recipe slews] 0]
set load [lindex [dict get $recipe loads] 0]

proc session_for {name corner} {
    global cell recipe netlist
    set dir [tidal::workdir tests sim_char $name]
    set deck [file join $dir $cell.sp]
    tidal::write_file $deck [tidal::char::deck $cell $recipe $corner $netlist]
    tidal::write_file [file join $dir .spiceinit] [tidal::char::spiceinit]
    return [tidal::char::open_session $dir $deck]
}

# Charge over a window by the trapezoid over every step of a wrdata file of
# one vector, less the current at the window's end.
proc charge {file from to} {
    set rows {}
    foreach line [split [tidal::read_file $file] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 2 && [string is double -strict [lindex $words 0]]} {
            lassign $words time amperes
            if {$time >= $from && $time <= $to} {
                lappend rows $time $amperes
            }
        }
    }
    if {[llength $rows] < 200} {
        error "$file holds [expr {[llength $rows] / 2}] steps between $from and $to s"
    }
    set standing [lindex $rows end]
    set total 0.0
    for {set k 2} {$k < [llength $rows]} {incr k 2} {
        lassign [lrange $rows $k-2 $k+1] time0 amperes0 time1 amperes1
        set total [expr {$total + ($amperes0 + $amperes1 - 2 * $standing) / 2 * ($time1 - $time0)}]
    }
    return $total
}

# The reference for D's energy with GATE low, apart from char's own measure:
# from the DC state of the open latch at the old level, GATE falls at 1 ns
# and D moves at 3 ns, and the energy is VDD times the charge that VDD gives
# from 0.15 ns before D's edge to 2.05 ns after it, in steps of at most 1/200
# of the ramp. Returns fJ.
proc reference {corner level} {
    global recipe slew load
    set vdd [dict get $corner vdd]
    set ramp [expr {$slew / $tidal::char::ramp_share}]
    set events [list {1.0 GATE} [list 3.0 D]]
    set events [lmap event $events {list [lindex $event 0] [lindex $event 1] $slew}]
    set sources [tidal::char::sources $recipe $events 5.05 $vdd [dict create D $level GATE 1]]
    set name reference_[dict get $corner name]_$level
    set session [session_for $name $corner]
    set file [file join [dict get $session dir] supply.txt]
    set commands [list "alterparam load=${load}p" reset]
    dict for {source pairs} $sources {
        lappend commands "alter @$source\[pwl\] = \[ [join $pairs] \]"
    }
    lappend commands "tran 1e-12 5.05e-9 0 [format %.4g [expr {$ramp * 1e-9 / 200}]]" "wrdata $file i(vvdd)" "destroy all"
    try {
        tidal::char::send session $commands
    } finally {
        tidal::char::close_session session
    }
    return [expr {-$vdd * [charge $file 2.85e-9 5.05e-9] * 1e15}]
}

# char's own transient for the same edge, in fJ
proc measured {corner level} {
    global recipe slew load
    set session [session_for measured_[dict get $corner name]_$level $corner]
    set plan [tidal::char::latch::quiet_measures $recipe $corner $slew $load $level]
    set stop [dict get $plan stop]
    set sources [tidal::char::sources $recipe [dict get $plan edges] $stop [dict get $corner vdd] [dict get $plan initial]]
    try {
        set values [tidal::char::transient session quiet/$level $sources $load [expr {$stop * 1e-9}] \
            [dict get $plan measures] {} [dict get $plan largest]]
    } finally {
        tidal::char::close_session session
    }
    set found [tidal::char::latch::quiet_values $recipe $corner $slew $load $level [dict get $plan window] $values \
        quiet/$level {tables {} energy {} capacitance {}}]
    return [expr {[lindex [dict values [dict get $found energy]] 0 0] * 1000}]
}

# rise plus fall of the committed Liberty's D entry with GATE low at the first slew, in fJ
proc committed {corner} {
    set file [file join $::root views lib tidalclock_$corner.lib]
    set top [tidal::liberty::parse [tidal::read_file $file] $file]
    # energy is in pJ when loads are in pF and voltage in V
    if {[tidal::liberty::attribute $top capacitive_load_unit $file] ne {1 pf}
            || [tidal::liberty::attribute $top voltage_unit $file] ne "1V"} {
        error "$file has units other than pF and V"
    }
    set group [liberty_cell $top $::cell $file]
    foreach pin [tidal::liberty::groups $group pin] {
        if {[lindex [dict get $pin args] 0] ne "D"} {
            continue
        }
        foreach power [tidal::liberty::groups $pin internal_power] {
            if {[tidal::liberty::attribute $power when $file] ne "!GATE"} {
                continue
            }
            set total 0.0
            foreach table {rise_power fall_power} {
                set values [tidal::liberty::attribute [lindex [tidal::liberty::groups $power $table] 0] values $file]
                set total [expr {$total + [lindex [split [string trim [lindex $values 0] \"] ,] 0]}]
            }
            return [expr {$total * 1000}]
        }
    }
    error "$file has no internal_power of D when !GATE"
}

# whether a value is within 5 % of the reference, and both as text
proc agrees {value reference} {
    list [format %.4f $value] [format %.4f $reference] [expr {abs($value - $reference) <= 0.05 * abs($reference)}]
}

set references [dict create]
foreach name {tt ss} {
    set corner [tidal::char::corner $name]
    dict set references $name [expr {[reference $corner 0] + [reference $corner 1]}]
}

test sim-char-1 {char's own rise plus fall of D with GATE low is within 5 % of the reference at tt and ss} -body {
    set listed {}
    dict for {name reference} $references {
        set corner [tidal::char::corner $name]
        lappend listed $name [lindex [agrees [expr {[measured $corner 0] + [measured $corner 1]}] $reference] end]
    }
    set listed
} -result {tt 1 ss 1}

test sim-char-2 {the committed rise plus fall of D with GATE low at the first slew is within 5 % of the reference at tt and ss} -body {
    set listed {}
    dict for {name reference} $references {
        lappend listed $name [lindex [agrees [committed $name] $reference] end]
    }
    set listed
} -result {tt 1 ss 1}

test sim-char-3 {the comparison takes 4.9 % off in either direction and refuses 5.1 %} -body {
    set reference [dict get $references tt]
    lmap share {0.951 1.049 0.949 1.051} {lindex [agrees [expr {$share * $reference}] $reference] end}
} -result {1 1 0 0}

if {$tcltest::numTests(Failed) == 0} {
    file delete -force [file join $root build tests sim_char]
}

cleanupTests
