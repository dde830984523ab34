source [file join [file dirname [info script]] common.tcl]

set recipe [tidal::char::recipe tidal_dlhq_ll_1]
set tt [tidal::spice::corner tt]
set cells {cell tidal_dlhq_ll_1 kit sg13g2_dlhq_1}
# D 0.0186 ns and GATE 2.5074 ns, in the bench's names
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
        lassign [tidal_run [list PDK_ROOT $::env(PDK_ROOT)] hold -corner tt -temp 27 tidal_dlhq_ll_1] status text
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

# case to {cell kit excess} from the bench's table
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

# the sweep: one transient, one GATE edge and copies of both latches, each
# copy with its own D edge

# A ramp from one level to the other, its 20 % to 80 % time the slew, as
# a PWL string in seconds.
proc ramp {middle slew from to} {
    set half [expr {$slew / 0.6 / 2}]
    return [format "pwl(0 %g %.6fn %g %.6fn %g)" $from [expr {$middle - $half}] $from [expr {$middle + $half}] $to]
}

# offsets is a list of {side edge offset}; copy k is named c<k>
proc sweep_deck {corner offsets gate stop} {
    set vdd [dict get $corner vdd]
    set lines [list "* hold sweep of both latches" [tidal::spice::header $corner 27]]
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
    lappend lines "vvdd vdd 0 $vdd" "vgate gate 0 [ramp $gate $::clock_slew $vdd 0]"
    set number 0
    foreach copy $offsets {
        lassign $copy side edge offset
        incr number
        set nodes [dict create D d$number GATE gate Q q$number VDD vdd VSS 0]
        set connections [lmap port $ports($side) {dict get $nodes $port}]
        lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
        lappend lines "x$number [join $connections] [dict get $::cells $side]" "cq$number q$number 0 1f" \
            "vd$number d$number 0 [ramp [expr {$gate + $offset}] $::data_slew $from $to]"
    }
    lappend lines ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-11 vntol=1e-6" \
        ".control" "tran 10p ${stop}n"
    set end [expr {$stop - 0.01}]
    for {set k 1} {$k <= [llength $offsets]} {incr k} {
        lassign [lindex $offsets $k-1] side edge
        lappend lines "meas tran end$k find v(q$k) at=${end}n" \
            "meas tran peak$k [expr {$edge eq "rise" ? "max" : "min"}] v(q$k) from=0 to=${end}n"
    }
    lappend lines quit .endc .end
    return "[join $lines \n]\n"
}

# the sweep's values, each printed once as a number
proc sweep_values {text count} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(end|peak)(\d+)\s*=\s*(\S+)} $line - kind number value]} {
            if {[dict exists $values $kind$number]} {
                error "$kind$number is printed twice"
            }
            if {![string is double -strict $value]} {
                error "$kind$number is '$value', not a number"
            }
            dict set values $kind$number $value
        }
    }
    for {set k 1} {$k <= $count} {incr k} {
        foreach kind {end peak} {
            if {![dict exists $values $kind$k]} {
                error "$kind$k is missing"
            }
        }
    }
    return $values
}

# Q kept the level that D had before GATE fell: it ends within 10 % of the
# swing of that level and never moves away from it by more than the glitch
proc kept {edge end peak vdd glitch} {
    set level [expr {$edge eq "rise" ? 0.0 : $vdd}]
    return [expr {abs($end - $level) <= 0.1 * $vdd && abs($peak - $level) <= $glitch * $vdd}]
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
# and a series without one fails.
proc sweep {rows} {
    set case_names {rise rise_d1_g2 fall fall_d1_g2}
    set offsets {}
    foreach {edge case} $case_names {
        lassign [dict get $rows $case] - - cell kit
        foreach side {cell kit} value [list $cell $kit] {
            set below [expr {int(ceil([resolution $value] / $::step)) + 2}]
            for {set k -$below} {$k <= 2} {incr k} {
                lappend offsets [list $side $edge [expr {$value + $k * $::step}]]
            }
        }
    }
    set latest [tcl::mathfunc::max {*}[lmap copy $offsets {lindex $copy 2}]]
    set gate 2.5
    set stop [expr {$gate + max($::clock_slew / 0.6 / 2, $latest + $::data_slew / 0.6 / 2) + 2.1}]
    set dir [makeDirectory hold_sweep]
    set deck [file join $dir sweep.sp]
    tidal::write_file $deck [sweep_deck $::tt $offsets $gate $stop]
    set values [sweep_values [tidal::spice::batch $dir $deck] [llength $offsets]]
    set vdd [dict get $::tt vdd]
    set series [dict create]
    set k 0
    foreach copy $offsets {
        incr k
        lassign $copy side edge offset
        set works [kept $edge [dict get $values end$k] [dict get $values peak$k] $vdd [dict get $::recipe search glitch]]
        dict lappend series ${side}_$edge [list [format %.4f $offset] $works]
    }
    set holds [dict map {name verdicts} $series {boundary $verdicts}]
    return [list [llength $offsets] $holds]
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

test sim-hold-1 {the bench's table at tt and 27 C holds the D 0.0186 ns, GATE 2.5074 ns case for both edges} -body {
    set rows [bench_rows]
    list [lrange [dict get $rows rise_d1_g2] 0 1] [lrange [dict get $rows fall_d1_g2] 0 1]
} -result {{0.0186 2.5074} {0.0186 2.5074}}

test sim-hold-2 {a sweep of D in 5 ps steps in one transient gives each latch's hold near the bench's} -body {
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

test sim-hold-3 {the sweep's difference of the two latches is the bench's excess of the case, for both D edges} -body {
    excess_misses [bench_rows] [sweep_holds] {rise rise_d1_g2 fall fall_d1_g2}
} -result {}

test sim-hold-4 {the same check misses both cases with the D edges swapped} -body {
    llength [excess_misses [bench_rows] [sweep_holds] {fall rise_d1_g2 rise fall_d1_g2}]
} -result 2

cleanupTests
