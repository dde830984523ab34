source [file join [file dirname [info script]] common.tcl]

set recipe [tidal::char::recipe tidal_icg_ll_2]
set tt [tidal::spice::corner tt]
set cells {cell tidal_icg_ll_2 kit sg13g2_lgcp_1}
# E 0.0186 ns and CLK 2.5074 ns, in the bench's names
set data_slew 0.0186
set clock_slew 2.5074
set step 0.005

# the bench's table, run once for the file

proc bench_rows {} {
    if {[info exists ::bench_failure]} {
        error $::bench_failure
    }
    if {[info exists ::bench_rows]} {
        return $::bench_rows
    }
    try {
        lassign [tidal_run [list PDK_ROOT $::env(PDK_ROOT)] hold -corner tt -temp 27 tidal_icg_ll_2] status text
        if {$status != 0} {
            error "the bench failed: $text"
        }
        set ::bench_rows [table_rows $text]
    } on error {message} {
        set ::bench_failure $message
        error $message
    }
    return $::bench_rows
}

# case to {E slew, CLK slew, cell, kit, excess} from the bench's table
proc table_rows {text} {
    set rows [dict create]
    foreach line [split $text \n] {
        if {[regexp {^((rise|fall)_d\d_g\d)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line - case - data clock cell kit excess]} {
            if {[dict exists $rows $case]} {
                error "$case is in the table twice"
            }
            foreach value [list $cell $kit $excess] {
                if {![string is double -strict $value]} {
                    error "$case has '$value' in the table"
                }
            }
            dict set rows $case [list $data $clock $cell $kit $excess]
        }
    }
    if {[dict size $rows] != 8} {
        error "the table has [dict size $rows] cases, not 8:\n$text"
    }
    return $rows
}

# the sweep: one CLK edge and copies of both clock gates, each copy with
# its own E edge, written out as waveforms and judged here

# A ramp from one level to the other, its 20 % to 80 % time the slew, as
# a PWL string in seconds.
proc ramp {middle slew from to} {
    set half [expr {$slew / 0.6 / 2}]
    return [format "pwl(0 %g %.6fn %g %.6fn %g)" $from [expr {$middle - $half}] $from [expr {$middle + $half}] $to]
}

# copies is a list of {side edge offset}; copy k drives g<k>. Each cell's
# E and the kit's GATE are the copy's own source.
proc sweep_deck {corner copies clock stop file} {
    set vdd [dict get $corner vdd]
    set lines [list "* hold sweep of both clock gates" [tidal::spice::header $corner 27]]
    foreach {side cell} $::cells {
        set netlist [file join $::root build extracted $cell.spice]
        if {![file exists $netlist]} {
            error "$netlist is missing, so the sweep cannot run"
        }
        lappend lines ".include \"$netlist\""
        if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" [tidal::read_file $netlist] - ports($side)]} {
            error "$netlist holds no .subckt $cell"
        }
    }
    lappend lines "vvdd vdd 0 $vdd" "vclk clk 0 [ramp $clock $::clock_slew 0 $vdd]"
    set number 0
    set vectors {v(clk)}
    foreach copy $copies {
        lassign $copy side edge offset
        incr number
        set nodes [dict create CLK clk E e$number GATE e$number GCLK g$number VDD vdd VSS 0]
        set connections {}
        foreach port $ports($side) {
            if {![dict exists $nodes $port]} {
                error "[dict get $::cells $side] has the port $port, which the sweep does not drive"
            }
            lappend connections [dict get $nodes $port]
        }
        lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
        lappend lines "x$number [join $connections] [dict get $::cells $side]" "cg$number g$number 0 1f" \
            "ve$number e$number 0 [ramp [expr {$clock + $offset}] $::data_slew $from $to]"
        lappend vectors v(g$number)
    }
    lappend lines ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-11 vntol=1e-6" \
        ".control" "set wr_singlescale" "set wr_vecnames" "tran 10p ${stop}n" "wrdata $file [join $vectors]" \
        quit .endc .end
    return "[join $lines \n]\n"
}

# The waveforms as a dict of columns, time first, every row whole and
# every value a number.
proc waveforms {file count} {
    if {![file exists $file]} {
        error "ngspice wrote no $file"
    }
    set lines [split [string trim [tidal::read_file $file]] \n]
    set names [list {*}[lindex $lines 0]]
    set expected [list time v(clk)]
    for {set k 1} {$k <= $count} {incr k} {
        lappend expected v(g$k)
    }
    if {$names ne $expected} {
        error "the waveforms have the columns '[lrange $names 0 3] ...', not the sweep's"
    }
    set columns [lrepeat [llength $names] {}]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "a row of the waveforms has [llength $line] values, not [llength $names]: $line"
        }
        set index 0
        foreach value $line {
            if {![string is double -strict $value]} {
                error "the waveforms hold '$value'"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    if {[llength [lindex $columns 0]] < 100} {
        error "the waveforms hold [llength [lindex $columns 0]] rows"
    }
    return $columns
}

# the first time a signal rises through a level, or -1
proc rise_through {times values level} {
    for {set i 1} {$i < [llength $values]} {incr i} {
        set before [lindex $values $i-1]
        set after [lindex $values $i]
        if {$before < $level && $after >= $level} {
            set then [lindex $times $i-1]
            return [expr {$then + ([lindex $times $i] - $then) * ($level - $before) / ($after - $before)}]
        }
    }
    return -1
}

# GCLK gave the whole pulse: it ends within 10 % of the swing of VDD, its
# delay from CLK is at most the pushout over the settled delay, and once it
# is within the glitch share of VDD it stays there
proc full_pulse {times clock gclk vdd settled} {
    set glitch [dict get $::recipe search glitch]
    set pushout [dict get $::recipe search pushout]
    if {[lindex $gclk end] < 0.9 * $vdd} {
        return 0
    }
    set rise [rise_through $times $gclk [expr {$vdd / 2}]]
    set edge [rise_through $times $clock [expr {$vdd / 2}]]
    if {$rise < 0 || $edge < 0} {
        return 0
    }
    if {$rise - $edge > (1.0 + $pushout) * $settled} {
        return 0
    }
    set first [lsearch -exact -integer [lmap value $gclk {expr {$value >= (1.0 - $glitch) * $vdd}}] 1]
    set lowest [tcl::mathfunc::min {*}[lrange $gclk $first end]]
    return [expr {$lowest >= (1.0 - $glitch) * $vdd}]
}

# GCLK gave no pulse: it never rose past the glitch share of the swing
proc no_pulse {gclk vdd} {
    return [expr {[tcl::mathfunc::max {*}$gclk] <= [dict get $::recipe search glitch] * $vdd}]
}

# the delay from CLK to a whole pulse, in s
proc pulse_delay {times clock gclk vdd} {
    set rise [rise_through $times $gclk [expr {$vdd / 2}]]
    if {$rise < 0} {
        error "the reference copy gave no pulse"
    }
    return [expr {$rise - [rise_through $times $clock [expr {$vdd / 2}]]}]
}

# The least passing offset of one series, which must fail below and pass
# from there on.
proc boundary {verdicts} {
    set verdicts [lsort -real -index 0 $verdicts]
    set first ""
    foreach pair $verdicts {
        lassign $pair offset works
        if {$works && $first eq ""} {
            set first $offset
        } elseif {!$works && $first ne ""} {
            error "the sweep fails at $offset after passing at $first: [join $verdicts]"
        }
    }
    if {$first eq "" || $first == [lindex $verdicts 0 0]} {
        error "the sweep has no boundary between [lindex $verdicts 0 0] and [lindex $verdicts end 0] ns: [join $verdicts]"
    }
    return $first
}

# The bench gives the passing end of a bracket that is at most
# max(0.2 ps, 5 % of the value) wide, printed to 0.1 ps.
proc resolution {value} {
    return [expr {max(0.0002, 0.05 * abs($value)) + 0.0001}]
}

# Each series runs from two steps below the bench's bracket to two steps
# above its value, so the boundary lies inside whenever the bench is right,
# and a series without one fails. A copy of each cell with E falling far
# after CLK gives its settled delay.
proc sweep {rows} {
    set far [tidal::char::latch::far $::data_slew $::clock_slew]
    set copies [list [list cell fall $far] [list kit fall $far]]
    foreach {edge case} {rise rise_d1_g2 fall fall_d1_g2} {
        lassign [dict get $rows $case] - - cell kit
        foreach side {cell kit} value [list $cell $kit] {
            set below [expr {int(ceil([resolution $value] / $::step)) + 2}]
            for {set k -$below} {$k <= 2} {incr k} {
                lappend copies [list $side $edge [expr {$value + $k * $::step}]]
            }
        }
    }
    set latest [tcl::mathfunc::max {*}[lmap copy $copies {lindex $copy 2}]]
    set clock 2.5
    set stop [expr {$clock + max($::clock_slew / 0.6 / 2, $latest + $::data_slew / 0.6 / 2) + 2.1}]
    set dir [makeDirectory hold_icg_sweep]
    set deck [file join $dir sweep.sp]
    set file [file join $dir sweep.txt]
    file delete $file
    tidal::write_file $deck [sweep_deck $::tt $copies $clock $stop $file]
    tidal::spice::batch $dir $deck
    set columns [waveforms $file [llength $copies]]
    set times [lindex $columns 0]
    set clock_wave [lindex $columns 1]
    set vdd [dict get $::tt vdd]
    set settled [dict create cell [pulse_delay $times $clock_wave [lindex $columns 2] $vdd] \
        kit [pulse_delay $times $clock_wave [lindex $columns 3] $vdd]]
    set series [dict create]
    set k 0
    foreach copy [lrange $copies 2 end] {
        lassign $copy side edge offset
        set gclk [lindex $columns [expr {$k + 4}]]
        incr k
        if {$edge eq "fall"} {
            set works [full_pulse $times $clock_wave $gclk $vdd [dict get $settled $side]]
        } else {
            set works [no_pulse $gclk $vdd]
        }
        dict lappend series ${side}_$edge [list [format %.4f $offset] $works]
    }
    set holds [dict map {name verdicts} $series {boundary $verdicts}]
    return [list [llength $copies] $holds $settled]
}

proc sweep_holds {} {
    if {![info exists ::sweep_result]} {
        set ::sweep_result [sweep [bench_rows]]
    }
    return [lindex $::sweep_result 1]
}

# The cell's hold less the kit's from the sweep against the bench's excess
# of the case, within a step and the bench's bracket on each cell.
proc excess_misses {rows holds pairs} {
    set misses {}
    foreach {edge case} $pairs {
        lassign [dict get $rows $case] - - cell kit excess
        set swept [expr {[dict get $holds cell_$edge] - [dict get $holds kit_$edge]}]
        set tolerance [expr {2 * $::step + [resolution $cell] + [resolution $kit]}]
        if {abs($swept - $excess) > $tolerance} {
            lappend misses [format "%s: bench %.4f, sweep %s %.4f" $case $excess $edge $swept]
        }
    }
    return $misses
}

test sim-hold-icg-1 {the bench's table at tt and 27 C holds the E 0.0186 ns, CLK 2.5074 ns case for both edges} -body {
    set rows [bench_rows]
    list [lrange [dict get $rows rise_d1_g2] 0 1] [lrange [dict get $rows fall_d1_g2] 0 1]
} -result {{0.0186 2.5074} {0.0186 2.5074}}

test sim-hold-icg-2 {a sweep of E in 5 ps steps in one transient gives each clock gate's hold near the bench's} -body {
    set rows [bench_rows]
    set holds [sweep_holds]
    set misses {}
    foreach {edge case} {rise rise_d1_g2 fall fall_d1_g2} {
        lassign [dict get $rows $case] - - cell kit
        foreach side {cell kit} value [list $cell $kit] {
            set swept [dict get $holds ${side}_$edge]
            if {abs($swept - $value) > $::step + [resolution $value]} {
                lappend misses "$side $edge: bench $value, sweep $swept"
            }
        }
    }
    list $misses [lindex $::sweep_result 0]
} -match glob -result {{} *}

test sim-hold-icg-3 {the sweep's difference of the two clock gates is the bench's excess of the case, for both E edges} -body {
    excess_misses [bench_rows] [sweep_holds] {rise rise_d1_g2 fall fall_d1_g2}
} -result {}

test sim-hold-icg-4 {the same check misses both cases with the E edges swapped} -body {
    llength [excess_misses [bench_rows] [sweep_holds] {fall rise_d1_g2 rise fall_d1_g2}]
} -result 2

cleanupTests
