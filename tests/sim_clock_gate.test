source [file join [file dirname [info script]] common.tcl]

set cell tidal_icg_ll_2
set recipe [tidal::char::recipe $cell]
set netlist [tidal::char::netlist $cell]
set tt [tidal::char::corner tt]
set vdd [dict get $tt vdd]
# hold of a falling E, both slews the fastest, swept in 2 ps steps 20 ps either side of char's value
set slew 0.0186
set step 0.002
set count 21

# char's own search

proc char_hold {} {
    global cell recipe netlist tt slew
    set dir [tidal::workdir tests sim_clock_gate char]
    set deck [file join $dir $cell.sp]
    tidal::write_file $deck [tidal::char::deck $cell $recipe $tt $netlist]
    tidal::write_file [file join $dir .spiceinit] [tidal::char::spiceinit]
    set guess [dict create]
    foreach name {setup_rise setup_fall hold_rise hold_fall} {
        dict set guess $name [expr {[dict get $recipe search guess_ps] / 1000.0}]
    }
    set session [tidal::char::open_session $dir $deck]
    try {
        set found [tidal::char::constraint_point session $recipe $tt clock_gate $slew $slew $guess hold]
    } finally {
        tidal::char::close_session session
    }
    return [dict get $found hold_fall]
}

# the sweep: one transient, one CLK source and a copy of the cell for each
# offset of the falling E, and one copy with E falling far after CLK

# Ramps of the slew between the rails, each turning the level, from the
# level first, as a PWL string; the middles in ns.
proc ramps {first middles} {
    global slew vdd
    set half [expr {$slew / 0.6 / 2}]
    set level $first
    set points [list 0 [expr {$level * $vdd}]]
    foreach middle $middles {
        lappend points [format %.6fn [expr {$middle - $half}]] [expr {$level * $vdd}]
        set level [expr {!$level}]
        lappend points [format %.6fn [expr {$middle + $half}]] [expr {$level * $vdd}]
    }
    return "pwl([join $points])"
}

# Every copy first runs the cycle that comes before this case in char's
# sequence: CLK rises, E rises far after it, and CLK falls, so that the
# latch takes the 1 while CLK is low. The middle nets of the latch's stacks
# float from then on, and their levels move the boundary: from the DC
# operating point it came about 12 ps earlier. The times are char's, half
# being the length of each CLK phase.
proc sweep_deck {offsets far half} {
    global cell netlist tt vdd
    set lines [list "* hold sweep of $cell" [tidal::spice::header $tt [dict get $tt temp]] ".include \"$netlist\""]
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" [tidal::read_file $netlist] - ports]} {
        error "$netlist holds no .subckt $cell"
    }
    lassign [times $half] start edge stop end
    lappend lines "vvdd vdd 0 $vdd" "vclk clk 0 [ramps 0 [list $start [expr {$start + $half}] $edge]]"
    set number 0
    foreach offset [concat $offsets [list $far]] {
        incr number
        set nodes [dict create CLK clk E e$number GCLK g$number VDD vdd VSS 0]
        lappend lines "x$number [lmap port $ports {dict get $nodes $port}] $cell" "cg$number g$number 0 1f" \
            "ve$number e$number 0 [ramps 0 [list [expr {$start + $far}] [expr {$edge + $offset}]]]"
    }
    lappend lines $tidal::char::transient_options ".control" "tran 10p ${stop}n"
    set near [expr {(1.0 - [dict get $::recipe search glitch]) * $vdd}]
    for {set k 1} {$k <= $number} {incr k} {
        # a crossing that is not found keeps the value that let gave it
        lappend lines "let near$k = 0" "meas tran end$k find v(g$k) at=${end}n" \
            "meas tran cross$k when v(g$k)=[expr {$vdd / 2}] rise=1" \
            "meas tran near$k when v(g$k)=$near rise=1" \
            "meas tran dip$k min v(g$k) from=\$&near$k to=${end}n"
    }
    lappend lines quit .endc .end
    return "[join $lines \n]\n"
}

# the first CLK rise, the edge of the case, the stop, and the end of the
# CLK-high phase, as char's measures take it, in ns
proc times {half} {
    global slew
    set start 1.0
    set edge [expr {$start + 2 * $half}]
    set stop [expr {$edge + $half}]
    return [list $start $edge $stop [expr {$stop - $slew / 0.6 / 2 - 0.02}]]
}

# The sweep's values: every end and dip once as a number, and each
# crossing once or not at all, where GCLK never rose.
proc sweep_values {text count} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(end|cross|near|dip)(\d+)\s*=\s*(\S+)} $line - kind number value]} {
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
        foreach kind {end dip} {
            if {![dict exists $values $kind$k]} {
                error "$kind$k is missing"
            }
        }
    }
    return $values
}

# Each offset's verdict by char's criterion, the settled delay being the
# far copy's. GCLK rises only after the case's edge.
proc sweep {centre} {
    global recipe vdd slew step count
    set offsets {}
    for {set k 0} {$k < $count} {incr k} {
        lappend offsets [expr {$centre + ($k - ($count - 1) / 2) * $step}]
    }
    set far [tidal::char::latch::far $slew $slew]
    set half [expr {$far + 2 * $slew / 0.6 + [tidal::char::spacing $recipe 0 0.001]}]
    set edge [lindex [times $half] 1]
    set dir [tidal::workdir tests sim_clock_gate sweep]
    set deck [file join $dir sweep.sp]
    tidal::write_file $deck [sweep_deck $offsets $far $half]
    set values [sweep_values [tidal::spice::batch $dir $deck] [expr {$count + 1}]]

    set reference [expr {$count + 1}]
    if {![dict exists $values cross$reference]} {
        error "the copy with E falling $far ns after CLK gave no pulse"
    }
    set settled [expr {[dict get $values cross$reference] - $edge * 1e-9}]
    set verdicts {}
    for {set k 1} {$k <= $count} {incr k} {
        set delay [expr {[dict exists $values cross$k] ? [dict get $values cross$k] - $edge * 1e-9 : -1}]
        set works [tidal::char::clock_gate::full_pulse [dict get $values end$k] $delay $settled \
            [dict get $values dip$k] $vdd [dict get $recipe search] sweep/$k]
        lappend verdicts [list [lindex $offsets $k-1] $works]
    }
    return $verdicts
}

# The least passing offset, which must fail below and pass from there on.
proc boundary {verdicts} {
    set first ""
    foreach pair [lsort -real -index 0 $verdicts] {
        lassign $pair offset works
        if {$works && $first eq ""} {
            set first $offset
        } elseif {!$works && $first ne ""} {
            error "the sweep fails at $offset after passing at $first: [join $verdicts]"
        }
    }
    if {$first eq "" || $first == [lindex [lsort -real -index 0 $verdicts] 0 0]} {
        error "the sweep has no boundary: [join $verdicts]"
    }
    return $first
}

# whether the sweep's boundary is within one step and char's bracket of char's value
proc agrees {found value} {
    set search [dict get $::recipe search]
    set bracket [expr {max([dict get $search resolution_ps] / 1000.0, [dict get $search fraction] * abs($value))}]
    return [expr {abs($found - $value) <= $::step + $bracket + 1e-9}]
}

test sim-clock-gate-1 {char's hold of a falling E at the fastest slews agrees with a sweep in 2 ps steps within a step and the search bracket} -body {
    set value [char_hold]
    set found [boundary [sweep $value]]
    list [agrees $found $value] [format "char %.4f sweep %.4f" $value $found]
} -match glob -result {1 *}

test sim-clock-gate-2 {the agreement takes a step and the bracket in either direction and refuses 0.1 ps more} -body {
    set value -0.2
    set limit [expr {$step + 0.05 * 0.2}]
    list [agrees [expr {$value + $limit}] $value] [agrees [expr {$value - $limit}] $value] \
        [agrees [expr {$value + $limit + 0.0001}] $value] [agrees [expr {$value - $limit - 0.0001}] $value]
} -result {1 1 0 0}

if {$tcltest::numTests(Failed) == 0} {
    file delete -force [file join $root build tests sim_clock_gate]
}

cleanupTests
