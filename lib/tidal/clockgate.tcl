namespace eval tidal::char::clock_gate {
    # pin (data or clock), edge, what it measures, the level GCLK must settle at
    variable table_events {
        data  rise e_open  0
        clock rise arc_clk 1
        clock fall arc_clk 0
        data  fall e_open  0
        clock rise clk_e0  0
        clock fall clk_e0  0
    }
    # the level of CLK while the latch is transparent
    variable clock_open 0
}

# OpenSTA weighs each entry by the probability of its when. A CLK edge with
# E high moves GCLK and is counted on the GCLK arc, one with E low is CLK's
# own power under !E, and E's own power is split by the latch's phase, so
# every edge is counted once.
proc tidal::char::clock_gate::whens {recipe} {
    lassign [tidal::char::latch_names $recipe] data clock output
    return [dict create e_open "!$clock" clk_e0 "!$data"]
}

proc tidal::char::clock_gate::passive {recipe} {
    lassign [tidal::char::latch_names $recipe] data clock output
    return [list $clock "!$data" $data "!$clock" $data $clock]
}

proc tidal::char::clock_gate::output {recipe} {
    return [list state_function "[dict get $recipe clock] * IQ"]
}

proc tidal::char::clock_gate_tables {sessionName recipe corner results} {
    upvar 1 $sessionName session
    return [storage_tables session $recipe $corner $results clock_gate]
}

proc tidal::char::clock_gate_constraints {sessionName recipe corner results} {
    upvar 1 $sessionName session
    return [constraint_searches session $recipe $corner $results clock_gate]
}

# criterion

# GCLK gives the full pulse: it ends the CLK-high phase within 10 % of VDD,
# its CLK to GCLK rise delay is at most the pushout over the settled one,
# and once within half the glitch share of VDD it never falls back past the
# glitch share.
# Levels in V, delays in s.
proc tidal::char::clock_gate::full_pulse {end delay settled dip vdd search point} {
    set final [tidal::char::share $end 1 $vdd]
    if {![tidal::char::setup_works $final $delay $settled [dict get $search pushout] $point]} {
        return 0
    }
    set fallback [expr {1.0 - [tidal::char::share $dip 1 $vdd]}]
    return [tidal::char::hold_works $final $fallback [dict get $search glitch]]
}

# GCLK gives no pulse: its highest point stays within the glitch share of
# the swing above VSS.
proc tidal::char::clock_gate::no_pulse {end peak vdd search} {
    set final [tidal::char::share $end 0 $vdd]
    set raised [expr {1.0 - [tidal::char::share $peak 0 $vdd]}]
    return [tidal::char::hold_works $final $raised [dict get $search glitch]]
}

# The level from which a full pulse is watched for a fall back: half the
# glitch share below VDD. Taken at the glitch share itself, the crossing
# sits on the limit and a millivolt of solver noise after it would fail a
# clean pulse.
proc tidal::char::clock_gate::near {recipe vdd} {
    return [format %.6g [expr {(1.0 - 0.5 * [dict get $recipe search glitch]) * $vdd}]]
}

# The measures of one case whose GCLK must give the full pulse (level 1) or
# none (level 0) between from and to, in s. delay is the measure of its
# CLK to GCLK rise delay, named NAME_delay. Returns the measures and the
# names of those that may find nothing.
proc tidal::char::clock_gate::case_measures {recipe name level delay from to vdd} {
    set gclk [string tolower [dict get $recipe output]]
    set measures [list [tidal::char::measure_at ${name}_end v($gclk) $to]]
    if {!$level} {
        lappend measures [tidal::char::measure_extreme ${name}_peak max v($gclk) $from $to]
        return [list $measures {}]
    }
    set near [near $recipe $vdd]
    lappend measures $delay \
        [list ${name}_near "when v($gclk)=$near td=[format %.6e $from] rise=1"] \
        [list ${name}_dip "min v($gclk) from=\$&${name}_near to=[format %.6e $to]"]
    return [list $measures [list ${name}_delay ${name}_near]]
}

# Whether one case works, from the values of its measures. A value that is
# missing or no number fails.
proc tidal::char::clock_gate::case_works {recipe name level values settled vdd point} {
    set search [dict get $recipe search]
    if {$level} {
        tidal::spice::numbers $values [list ${name}_end ${name}_delay ${name}_dip] "point $point"
        tidal::spice::numbers [dict create settled $settled] settled "point $point $name"
        return [full_pulse [dict get $values ${name}_end] [dict get $values ${name}_delay] $settled \
            [dict get $values ${name}_dip] $vdd $search $point]
    }
    tidal::spice::numbers $values [list ${name}_end ${name}_peak] "point $point"
    return [no_pulse [dict get $values ${name}_end] [dict get $values ${name}_peak] $vdd $search]
}

# setup and hold against rising CLK

# The measures of the four cycles of latch::constraint_sequence: setup_rise
# and hold_fall give the full pulse (their level is 1), setup_fall and
# hold_rise none. Each cycle's window ends as CLK starts to fall.
proc tidal::char::clock_gate::constraint_measures {recipe cycles vdd} {
    lassign [tidal::char::latch_names $recipe] data clock output
    set measures {}
    set optional {}
    dict for {name cycle} $cycles {
        set from [expr {[dict get $cycle from] * 1e-9}]
        set to [expr {[dict get $cycle to] * 1e-9}]
        set delay [tidal::char::measure_delay ${name}_delay [string tolower $clock] 1 \
            [string tolower $output] 1 $from $vdd]
        lassign [case_measures $recipe $name [dict get $cycle level] $delay $from $to $vdd] more maybe
        lappend measures {*}$more
        lappend optional {*}$maybe
    }
    return [list $measures $optional]
}

# which of the four cases work, from one point's values
proc tidal::char::clock_gate::verdicts {recipe cycles values settled vdd point} {
    set found [dict create]
    dict for {name cycle} $cycles {
        set level [dict get $cycle level]
        set delay [expr {$level ? [dict get $settled $name] : ""}]
        dict set found $name [case_works $recipe $name $level $values $delay $vdd $point]
    }
    return $found
}

# CLK pulses

# the cases of each pulse slew, by its index
proc tidal::char::clock_gate::pulse_names {} {
    return {low1_0 high_0 low0_0 low1_1 high_1 low0_1}
}

# Per pulse slew, three cases. low1: E rises while CLK is high, CLK is low
# for the width, and GCLK must give the full pulse at the next rising CLK.
# high: E is high and CLK high for the width, and GCLK must follow it.
# low0: E falls while CLK is high, CLK is low for the width, and GCLK must
# give no pulse. A wide CLK low phase follows each case, so that a case
# that failed leaves the next one the latch open on the old E. The cycles
# do not move with the widths: each low pulse ends, and each high pulse
# starts, at the cycle's start.
proc tidal::char::clock_gate::pulse_sequence {recipe slews load far widths} {
    lassign [tidal::char::latch_names $recipe] data clock output
    set settle [tidal::char::spacing $recipe 0 $load]
    set longest [expr {[tcl::mathfunc::max {*}$slews] / $tidal::char::ramp_share}]
    set events {}
    set cycles {}
    set time [expr {$longest + 0.5}]
    foreach slew $slews index {0 1} {
        set ramp [expr {$slew / $tidal::char::ramp_share}]
        set step [expr {$ramp + $settle}]
        foreach name [list low1_$index high_$index low0_$index] {
            set width [dict get $widths $name]
            if {$width > $far || $width <= 0} {
                tidal::fail "the pulse width $width ns is outside (0, $far] ns"
            }
            if {[string match high_* $name]} {
                set start $time
                lappend events [list $start $clock $slew] [list [expr {$start + $width}] $clock $slew]
                set time [expr {$start + $far + $step}]
                dict set cycles $name [dict create kind high level 1 start $start \
                    from [expr {$start - $ramp / 2 - 0.01}] to [expr {$time - $ramp / 2 - 0.02}]]
                continue
            }
            # CLK rises, E moves, and CLK falls for the width before it rises at start
            lappend events [list $time $clock $slew] [list [expr {$time + $step}] $data $slew]
            set start [expr {$time + 2 * $step + $far}]
            set close [expr {$start + $step}]
            lappend events [list [expr {$start - $width}] $clock $slew] [list $start $clock $slew] \
                [list $close $clock $slew]
            dict set cycles $name [dict create kind low level [string index $name 3] start $start \
                from [expr {$start - $ramp / 2 - 0.01}] to [expr {$close - $ramp / 2 - 0.02}]]
            set time [expr {$close + $step}]
        }
    }
    return [list $events $cycles $time]
}

# Each case's measures. A high case's crossings are timed from its start,
# the rising CLK edge, so that they stay put as the width moves.
proc tidal::char::clock_gate::pulse_measures {recipe cycles vdd} {
    set gclk [string tolower [dict get $recipe output]]
    set measures {}
    set optional {}
    dict for {name cycle} $cycles {
        set from [expr {[dict get $cycle from] * 1e-9}]
        set to [expr {[dict get $cycle to] * 1e-9}]
        set start [expr {[dict get $cycle start] * 1e-9}]
        if {[dict get $cycle kind] eq "high"} {
            lappend measures [tidal::char::measure_crossing ${name}_rise $gclk 1 $from $start $vdd] \
                [tidal::char::measure_crossing ${name}_fall $gclk 0 $from $start $vdd] \
                [tidal::char::measure_extreme ${name}_peak max v($gclk) $from $to]
            lappend optional ${name}_rise ${name}_fall
            continue
        }
        set delay [tidal::char::measure_crossing ${name}_delay $gclk 1 $from $start $vdd]
        lassign [case_measures $recipe $name [dict get $cycle level] $delay $from $to $vdd] more maybe
        lappend measures {*}$more
        lappend optional {*}$maybe
    }
    return [list $measures $optional]
}

# A high case's rise and fall delays in s, the fall's from the falling CLK
# edge, each -1 when GCLK never crosses. A crossing that was not found
# reads -1 less the start.
proc tidal::char::clock_gate::high_delays {values name width point} {
    tidal::spice::numbers $values [list ${name}_rise ${name}_fall ${name}_peak] "point $point"
    set rise [dict get $values ${name}_rise]
    set fall [dict get $values ${name}_fall]
    return [list [expr {$rise < -0.5 ? -1 : $rise}] [expr {$fall < -0.5 ? -1 : $fall - $width * 1e-9}]]
}

# GCLK follows a CLK high pulse: it reaches 90 % of the swing, and its rise
# and its fall each come at most the pushout after their settled delays,
# a dict of rise and fall.
proc tidal::char::clock_gate::high_pulse {peak rise fall settled vdd search point} {
    set reached [tidal::char::share $peak 1 $vdd]
    if {$reached >= 0.9 && ($rise < 0 || $fall < 0)} {
        tidal::fail "point $point: GCLK reaches [format %.3g $peak] V but does not cross half the swing both ways"
    }
    set pushout [dict get $search pushout]
    return [expr {[tidal::char::setup_works $reached $rise [dict get $settled rise] $pushout $point]
        && [tidal::char::setup_works $reached $fall [dict get $settled fall] $pushout $point]}]
}

proc tidal::char::clock_gate::pulse_verdicts {recipe cycles values widths settled vdd point} {
    set found [dict create]
    dict for {name cycle} $cycles {
        if {[dict get $cycle kind] eq "high"} {
            lassign [high_delays $values $name [dict get $widths $name] $point] rise fall
            dict set found $name [high_pulse [dict get $values ${name}_peak] $rise $fall [dict get $settled $name] \
                $vdd [dict get $recipe search] $point]
        } else {
            set level [dict get $cycle level]
            set delay [expr {$level ? [dict get $settled $name] : ""}]
            dict set found $name [case_works $recipe $name $level $values $delay $vdd $point]
        }
    }
    return $found
}

# one round of the pulse searches: the six cases at the given widths
proc tidal::char::clock_gate::pulse_trial {recipe corner far measures optional settled point sessionName round widths} {
    upvar 1 $sessionName session
    variable clock_open
    lassign [tidal::char::latch_names $recipe] data clock output
    set vdd [dict get $corner vdd]
    set load [lindex [dict get $recipe loads] 0]
    dict for {name width} $widths {
        if {$width > $far || $width <= 0} {
            tidal::fail "point $point: the $name search left (0, $far] ns"
        }
    }
    lassign [pulse_sequence $recipe [dict get $recipe pulse_slews] $load $far $widths] events cycles stop
    set sources [tidal::char::sources $recipe $events $stop $vdd [dict create $data 0 $clock $clock_open]]
    set values [tidal::char::transient session $point/$round $sources $load [expr {$stop * 1e-9}] $measures $optional]
    return [pulse_verdicts $recipe $cycles $values $widths $settled $vdd $point/$round]
}

# min_pulse_width of CLK: rise_constraint the shortest high pulse and
# fall_constraint the shortest low pulse, at each pulse slew
proc tidal::char::clock_gate_pulses {sessionName recipe corner results} {
    upvar 1 $sessionName session
    lassign [latch_names $recipe] data clock output
    set vdd [dict get $corner vdd]
    set slews [dict get $recipe pulse_slews]
    set load [lindex [dict get $recipe loads] 0]
    set far [expr {2.0 + 2 * [tcl::mathfunc::max {*}$slews] / $tidal::char::ramp_share}]
    set point "pulse/[dict get $corner name]/$clock"

    # the reference run: every pulse wide, which must work and gives the settled delays
    set widths [dict create]
    foreach name [clock_gate::pulse_names] {
        dict set widths $name $far
    }
    lassign [clock_gate::pulse_sequence $recipe $slews $load $far $widths] events cycles stop
    lassign [clock_gate::pulse_measures $recipe $cycles $vdd] measures optional
    set sources [sources $recipe $events $stop $vdd [dict create $data 0 $clock $tidal::char::clock_gate::clock_open]]
    set values [transient session $point/reference $sources $load [expr {$stop * 1e-9}] $measures $optional]
    set settled [dict create]
    dict for {name cycle} $cycles {
        if {[dict get $cycle kind] eq "high"} {
            lassign [clock_gate::high_delays $values $name $far $point/reference] rise fall
            dict set settled $name [dict create rise $rise fall $fall]
        } elseif {[dict get $cycle level]} {
            dict set settled $name [dict get $values ${name}_delay]
        }
    }
    dict for {name works} [clock_gate::pulse_verdicts $recipe $cycles $values $widths $settled $vdd $point/reference] {
        if {!$works} {
            tidal::fail "point $point: the $name case fails with a pulse of $far ns"
        }
    }

    set searches [dict create]
    foreach name [clock_gate::pulse_names] {
        set slew [lindex $slews [string index $name end]]
        dict set searches $name [search_for $recipe [expr {$slew / $tidal::char::ramp_share + 0.05}]]
    }
    set trial [list clock_gate::pulse_trial $recipe $corner $far $measures $optional $settled $point]
    set widths [search_together session $point $searches $trial]

    # a pulse narrower than its ramps never reaches the rails, so no pulse of
    # that slew is shorter than the ramp
    set high {}
    set low {}
    foreach slew $slews index {0 1} {
        set ramp [expr {$slew / $tidal::char::ramp_share}]
        lappend high [expr {max([dict get $widths high_$index], $ramp)}]
        lappend low [expr {max([dict get $widths low1_$index], [dict get $widths low0_$index], $ramp)}]
    }
    set timing [dict get $results timing]
    lappend timing [dict create pin $clock related $clock type min_pulse_width \
        tables [dict create rise_constraint $high fall_constraint $low]]
    dict set results timing $timing
    return $results
}
