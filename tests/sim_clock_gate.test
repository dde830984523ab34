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

# CLK high pulse against the committed Liberty

set pulse_slew [lindex [dict get $recipe pulse_slews] 0]
set load [lindex [dict get $recipe loads] 0]

# the words of a Liberty list such as ("0.0186, 2.5074"), each a plain number
proc liberty_numbers {words where} {
    set numbers {}
    foreach word [split [join $words ,] ,] {
        set word [string trim $word]
        tidal::liberty::numeric $where $word
        lappend numbers $word
    }
    return $numbers
}

# The rise_constraint of a pin's min_pulse_width at one slew of its index,
# in ns. There must be exactly one such table, with a number for every
# slew of the index.
proc pulse_width {file cell pin slew} {
    set top [tidal::liberty::parse [tidal::read_file $file] $file]
    if {[tidal::liberty::attribute $top time_unit $file] ne "1ns"} {
        tidal::fail "$file has a time unit other than 1ns"
    }
    set where "$file $cell $pin"
    set tables {}
    foreach group [tidal::liberty::groups $top cell] {
        if {[lindex [dict get $group args] 0] ne $cell} {
            continue
        }
        foreach entry [tidal::liberty::groups $group pin] {
            if {[lindex [dict get $entry args] 0] ne $pin} {
                continue
            }
            foreach timing [tidal::liberty::groups $entry timing] {
                if {[tidal::liberty::attribute $timing timing_type $where] eq "min_pulse_width"} {
                    lappend tables {*}[tidal::liberty::groups $timing rise_constraint]
                }
            }
        }
    }
    if {[llength $tables] != 1} {
        tidal::fail "$where has [llength $tables] rise_constraint tables of min_pulse_width, not one"
    }
    set table [lindex $tables 0]
    set index [liberty_numbers [tidal::liberty::attribute $table index_1 $where] "$where index_1"]
    set values [liberty_numbers [tidal::liberty::attribute $table values $where] "$where values"]
    if {[llength $values] != [llength $index]} {
        tidal::fail "$where has [llength $values] values for [llength $index] slews"
    }
    set at [lsearch -exact -real $index $slew]
    if {$at < 0} {
        tidal::fail "$where has no pulse width at the slew $slew ns"
    }
    return [lindex $values $at]
}

# One copy of the cell for each CLK, with E tied high and GCLK at the
# first load; char's transient sets the load and every CLK waveform.
proc pulse_deck {dir names} {
    global cell netlist tt
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" [tidal::read_file $netlist] - ports]} {
        error "$netlist holds no .subckt $cell"
    }
    set lines [list "* CLK high pulses of $cell" [tidal::spice::header $tt [dict get $tt temp]] \
        ".param load=1f" ".include \"$netlist\"" "vvdd vdd 0 {vdd}"]
    set number 0
    foreach name $names {
        incr number
        set nodes [dict create CLK clk$number E vdd GCLK g$number VDD vdd VSS 0]
        lappend lines "vclk$number clk$number 0 pwl(0 0 1 0)" \
            "x$number [lmap port $ports {dict get $nodes $port}] $cell" "cg$number g$number 0 {load}"
    }
    lappend lines $tidal::char::transient_options .end
    set deck [file join $dir pulse.sp]
    tidal::write_file $deck "[join $lines \n]\n"
    tidal::write_file [file join $dir .spiceinit] [tidal::char::spiceinit]
    return $deck
}

# Every copy runs one transient, each with its own CLK high width in ns.
# Before its pulse, CLK is high and then low for char's gap, as the
# previous case of char's sequence leaves the cell. The pulses rise
# together; measures and verdicts are char's, the settled delays those of
# the long copy. Returns per copy its width, peak, rise and fall delays
# and verdict.
proc pulse_run {widths} {
    global recipe vdd pulse_slew load
    set slews [dict get $recipe pulse_slews]
    set far [expr {2.0 + 2 * [tcl::mathfunc::max {*}$slews] / $tidal::char::ramp_share}]
    set ramp [expr {$pulse_slew / $tidal::char::ramp_share}]
    set step [expr {$ramp + [tidal::char::spacing $recipe 0 $load]}]
    set first 1.0
    set start [expr {$first + 2 * $step}]
    set stop [expr {$start + $far + $step}]
    set widths [dict merge [dict create long $far] $widths]

    set sources [dict create]
    set measures {}
    set optional {}
    set number 0
    dict for {name width} $widths {
        incr number
        set edges [lmap time [list $first [expr {$first + $step}] $start [expr {$start + $width}]] {
            list [expr {$time * 1e-9}] [expr {$pulse_slew * 1e-9}]
        }]
        dict set sources vclk$number [tidal::char::pwl 0 $edges 0 $vdd [expr {$stop * 1e-9}]]
        set cycle [dict create kind high level 1 start $start \
            from [expr {$start - $ramp / 2 - 0.01}] to [expr {$stop - $ramp / 2 - 0.02}]]
        lassign [tidal::char::clock_gate::pulse_measures [dict replace $recipe output G$number] \
            [dict create $name $cycle] $vdd] more maybe
        lappend measures {*}$more
        lappend optional {*}$maybe
    }

    set dir [tidal::workdir tests sim_clock_gate pulse]
    set session [tidal::char::open_session $dir [pulse_deck $dir [dict keys $widths]]]
    try {
        set values [tidal::char::transient session pulse $sources $load [expr {$stop * 1e-9}] $measures $optional]
    } finally {
        tidal::char::close_session session
    }
    set delays [dict map {name width} $widths {tidal::char::clock_gate::high_delays $values $name $width pulse}]
    set settled [dict create rise [lindex [dict get $delays long] 0] fall [lindex [dict get $delays long] 1]]
    set found [dict create]
    dict for {name width} $widths {
        lassign [dict get $delays $name] rise fall
        set peak [dict get $values ${name}_peak]
        dict set found $name [dict create width $width peak $peak rise $rise fall $fall \
            works [tidal::char::clock_gate::high_pulse $peak $rise $fall $settled $vdd [dict get $recipe search] pulse/$name]]
    }
    return $found
}

# why a copy fails by the criterion's figures: GCLK short of 90 % of the
# swing, or a delay past the pushout
proc pulse_reasons {copy settled} {
    global vdd recipe
    set reasons {}
    set reached [tidal::char::share [dict get $copy peak] 1 $vdd]
    if {$reached < 0.9} {
        lappend reasons [format "GCLK reaches %.1f %%" [expr {100 * $reached}]]
    }
    set most [expr {1.0 + [dict get $recipe search pushout]}]
    foreach edge {rise fall} {
        set delay [dict get $copy $edge]
        if {$delay < 0} {
            lappend reasons "GCLK does not $edge through half the swing"
        } elseif {$delay > $most * [dict get $settled $edge]} {
            lappend reasons [format "the $edge delay is %.2f ps, past %.2f ps" \
                [expr {$delay * 1e12}] [expr {$most * [dict get $settled $edge] * 1e12}]]
        }
    }
    return $reasons
}
# every copy's figures as text
proc pulse_figures {found} {
    set lines {}
    dict for {name copy} $found {
        set delays [lmap edge {rise fall} {
            set delay [dict get $copy $edge]
            expr {$delay < 0 ? "$edge none" : [format "$edge %.2f ps" [expr {$delay * 1e12}]]}
        }]
        lappend lines [format "%s %.5f ns: peak %.4f V, %s, %s" $name [dict get $copy width] [dict get $copy peak] \
            {*}$delays [expr {[dict get $copy works] ? "passes" : "fails"}]]
    }
    return [join $lines "; "]
}

# Problems with the verdicts: each copy named in pass must pass, and each
# in fail must fail for a reason of the criterion. Returns ok, or the
# problems and every copy's figures.
proc pulse_problems {found pass fail} {
    set settled [dict create rise [dict get $found long rise] fall [dict get $found long fall]]
    set problems {}
    foreach name $pass {
        if {![dict get $found $name works]} {
            lappend problems "$name fails"
        }
    }
    foreach name $fail {
        if {[dict get $found $name works]} {
            lappend problems "$name passes"
        } elseif {[llength [pulse_reasons [dict get $found $name] $settled]] == 0} {
            lappend problems "$name fails with GCLK full and on time"
        }
    }
    if {[llength $problems] == 0} {
        return ok
    }
    return "[join $problems {, }] ([pulse_figures $found])"
}

set liberty_file [file join $root views lib tidalclock_tt.lib]
set copies ""

# the run of the four copies, made once for the tests below
proc pulse_copies {} {
    global copies liberty_file cell pulse_slew
    if {$copies eq ""} {
        set width [pulse_width $liberty_file $cell CLK $pulse_slew]
        set copies [pulse_run [dict create liberty $width over [expr {1.05 * $width}] short [expr {0.7 * $width}]]]
    }
    return $copies
}

test sim-clock-gate-3 {the pulse width reader takes the rise_constraint of min_pulse_width at the slew asked, and fails on a garbled, missing or short table} -body {
    set file [case_file icg_pulse.lib]
    list [pulse_width $file tidal_icg_ll_2 CLK 0.0186] [pulse_width $file tidal_icg_ll_2 CLK 2.5074] \
        [fails {pulse_width $file tidal_icg_ll_2 CLK 0.5}] \
        [fails {pulse_width [case_file icg_pulse_garbled.lib] tidal_icg_ll_2 CLK 0.0186}] \
        [fails {pulse_width [case_file icg_pulse_missing.lib] tidal_icg_ll_2 CLK 0.0186}] \
        [fails {pulse_width [case_file icg_pulse_short.lib] tidal_icg_ll_2 CLK 0.0186}]
} -match glob -result {0.0635 4.179 {fails: * has no pulse width at the slew 0.5 ns}\
    {fails: * values has '0.06.35', which is not a number}\
    {fails: * has 0 rise_constraint tables of min_pulse_width, not one}\
    {fails: * has 1 values for 2 slews}}

test sim-clock-gate-4 {with E high, a long CLK high pulse and one of the Liberty's width at the fastest slew pass char's criterion, and one 30 % short fails it} -body {
    pulse_problems [pulse_copies] {long liberty} short
} -result ok

test sim-clock-gate-5 {a CLK high pulse 5 % over the Liberty's width passes, and one at 0.7 of it fails} -body {
    pulse_problems [pulse_copies] over short
} -result ok

test sim-clock-gate-6 {a copy that must fail needs GCLK short of 90 % or a delay past the pushout: a fall 11 % late will do, 9 % late will not} -body {
    set long [dict create width 10.0 peak 1.2 rise 60e-12 fall 50e-12 works 1]
    set planted [dict create long $long liberty [dict replace $long width 0.06] \
        short [dict replace $long width 0.04 fall 55.5e-12 works 0]]
    list [pulse_problems $planted liberty short] \
        [pulse_problems [dict set planted short fall 54.5e-12] liberty short] \
        [pulse_problems [dict set planted short peak 1.07] liberty short] \
        [pulse_problems [dict set planted short works 1] liberty short]
} -match glob -result {ok {short fails with GCLK full and on time (*)} ok {short passes (*)}}

if {$tcltest::numTests(Failed) == 0} {
    file delete -force [file join $root build tests sim_clock_gate]
}

cleanupTests
