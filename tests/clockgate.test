source [file join [file dirname [info script]] common.tcl]

set recipe [tidal::char::recipe tidal_icg_ll_2]
set vdd 1.2
set search [dict get $recipe search]
set plant [tidal::read_file [case_file planted_clock_gate.tcl]]

proc outcome {script} {
    try {
        set result [uplevel 1 $script]
    } trap TIDAL {message} {
        return "fails: $message"
    }
    return "ok: $result"
}

# a deck with sources only, so that GCLK can be planted
proc planted_deck {dir} {
    set lines {"* planted clock gate waveforms" "vvdd vdd 0 1.2" ".param load=1f" "vclk clk 0 pwl(0 0 1 0)"
        "ve e 0 pwl(0 0 1 0)" "vgclk gclk 0 pwl(0 0 1 0)" "cgclk gclk 0 {load}" .end}
    set deck [file join $dir planted.sp]
    tidal::write_file $deck "[join $lines \n]\n"
    tidal::write_file [file join $dir .spiceinit] [tidal::char::spiceinit]
    return $deck
}

# GCLK of one planted run as PWL pairs. Each cycle's shape is timed from
# its CLK edges: a pulse rising late by its share of the settled delay and
# falling after CLK, a pulse cut short, a pulse that dips by its share, a
# glitch of its share, a pulse that stalls at one share and sags to another
# before it goes on to VDD, or nothing. Levels are shares of the swing while the
# list is built.
proc planted_gclk {shapes events stop} {
    global plant vdd
    set settled [expr {[dict get $plant settled_ps] / 1000.0}]
    set edge [expr {[dict get $plant edge_ps] / 1000.0}]
    set clock_edges [tidal::char::edges_of $events CLK]
    set points {0.0 0}
    set k 0
    dict for {name shape} $shapes {
        lassign $shape kind share
        set rise [lindex $clock_edges $k 0]
        set fall [lindex $clock_edges $k+1 0]
        incr k 2
        set cross [expr {$rise + $settled}]
        switch -- $kind {
            pulse {
                set cross [expr {$rise + $settled * (1.0 + $share)}]
                lappend points [expr {$cross - $edge / 2}] 0 [expr {$cross + $edge / 2}] 1
            }
            short {
                set back [expr {$cross + [dict get $plant short_ps] / 1000.0}]
                lappend points [expr {$cross - $edge / 2}] 0 [expr {$cross + $edge / 2}] 1 \
                    [expr {$back - $edge / 2}] 1 [expr {$back + $edge / 2}] 0
                continue
            }
            dip {
                set begin [expr {$cross + [dict get $plant dip start_ps] / 1000.0}]
                set width [expr {[dict get $plant dip width_ps] / 1000.0}]
                lappend points [expr {$cross - $edge / 2}] 0 [expr {$cross + $edge / 2}] 1 \
                    $begin 1 [expr {$begin + $width / 2}] [expr {1.0 - $share}] [expr {$begin + $width}] 1
            }
            glitch {
                set begin [expr {$rise + [dict get $plant glitch start_ps] / 1000.0}]
                set width [expr {[dict get $plant glitch width_ps] / 1000.0}]
                lappend points $begin 0 [expr {$begin + $width / 2}] $share [expr {$begin + $width}] 0
                continue
            }
            stall {
                lassign $shape - high low
                set top [expr {$cross + $edge / 2}]
                lappend points [expr {$cross - $edge / 2}] 0 $top $high [expr {$top + 0.03}] $low \
                    [expr {$top + 0.08}] 1
            }
            none {
                continue
            }
        }
        # a pulse ends as CLK falls
        set back [expr {$fall + $settled}]
        lappend points [expr {$back - $edge / 2}] 1 [expr {$back + $edge / 2}] 0
    }
    # the transient stops as the last cycle's CLK falls, before its pulse ends
    set kept {}
    foreach {time share} $points {
        if {$time < $stop} {
            lappend kept $time $share
        }
    }
    lappend kept $stop [lindex $kept end]
    set pairs {}
    foreach {time share} $kept {
        lappend pairs [format %.6e [expr {$time * 1e-9}]] [format %.6g [expr {$share * $vdd}]]
    }
    return $pairs
}

# The four cases of one table point on planted waveforms, measured and
# judged by char's own procs. Returns the values and the verdicts.
proc planted_run {name} {
    global plant recipe vdd
    set dir [tidal::workdir tests clockgate $name]
    set deck [planted_deck $dir]
    lassign [tidal::char::latch::constraint_sequence $recipe 0.0186 0.0186 0.001 2.0 \
        [dict get $plant offsets]] events cycles stop
    lassign [tidal::char::clock_gate::constraint_measures $recipe $cycles $vdd] measures optional
    set sources [tidal::char::sources $recipe $events $stop $vdd {E 0 CLK 0}]
    dict set sources vgclk [planted_gclk [dict get $plant cases $name] $events $stop]
    set settled [dict create]
    foreach case {setup_rise hold_fall} {
        dict set settled $case [expr {[dict get $plant settled_ps] * 1e-12}]
    }
    set session [tidal::char::open_session $dir $deck]
    try {
        set values [tidal::char::transient session planted/$name $sources 0.001 [expr {$stop * 1e-9}] \
            $measures $optional]
    } finally {
        tidal::char::close_session session
    }
    set verdicts [tidal::char::clock_gate::verdicts $recipe $cycles $values $settled $vdd planted/$name]
    return [dict create values $values verdicts $verdicts cycles $cycles settled $settled]
}

proc planted_verdicts {name} {
    return [dict get [planted_run $name] verdicts]
}

# criterion on planted waveforms

test clockgate-planted-1 {the measurements read back the planted delays and glitches} -body {
    set values [dict get [planted_run glitch_setup_over] values]
    set settled [expr {[dict get $plant settled_ps] * 1e-12}]
    list [format %.4f [expr {[dict get $values setup_fall_peak] / $vdd}]] \
        [format %.4f [expr {[dict get $values hold_rise_peak] / $vdd}]] \
        [format %.4f [expr {[dict get $values setup_rise_delay] / $settled - 1.0}]] \
        [format %.4f [expr {[dict get $values hold_fall_delay] / $settled - 1.0}]]
} -result {0.1050 0.0950 0.0900 0.0900}

test clockgate-planted-2 {a full pulse at the settled delay passes, and so does no pulse at all} -body {
    planted_verdicts full
} -result {setup_rise 1 setup_fall 1 hold_rise 1 hold_fall 1}

test clockgate-planted-3 {where no pulse is wanted a glitch of 10.5 % of the swing fails and one of 9.5 % passes, setup} -body {
    planted_verdicts glitch_setup_over
} -result {setup_rise 1 setup_fall 0 hold_rise 1 hold_fall 1}

test clockgate-planted-4 {where no pulse is wanted a glitch of 10.5 % of the swing fails and one of 9.5 % passes, hold} -body {
    planted_verdicts glitch_hold_over
} -result {setup_rise 1 setup_fall 1 hold_rise 0 hold_fall 1}

test clockgate-planted-5 {a pulse 11 % late over the settled delay fails and one 9 % late passes, setup} -body {
    planted_verdicts late_setup_over
} -result {setup_rise 0 setup_fall 1 hold_rise 1 hold_fall 1}

test clockgate-planted-6 {a pulse 11 % late over the settled delay fails and one 9 % late passes, hold} -body {
    planted_verdicts late_hold_over
} -result {setup_rise 1 setup_fall 1 hold_rise 1 hold_fall 0}

test clockgate-planted-7 {a pulse that ends before CLK falls fails} -body {
    planted_verdicts shortened
} -result {setup_rise 0 setup_fall 1 hold_rise 1 hold_fall 0}

test clockgate-planted-8 {a pulse that falls back by 10.5 % of the swing fails and by 9.5 % passes} -body {
    planted_verdicts dip_setup_over
} -result {setup_rise 0 setup_fall 1 hold_rise 1 hold_fall 1}

test clockgate-planted-12 {a pulse that sags by a hundredth of the swing just past 90 % passes, one that falls from 96 % to 89.5 % fails} -body {
    planted_verdicts stall_setup
} -result {setup_rise 1 setup_fall 1 hold_rise 1 hold_fall 0}

test clockgate-planted-9 {a full pulse where none is wanted fails, and none where one is wanted fails} -body {
    planted_verdicts pulse_for_none
} -result {setup_rise 0 setup_fall 0 hold_rise 0 hold_fall 0}

test clockgate-planted-10 {a missing value and a value that is no number fail} -body {
    set run [planted_run full]
    set values [dict get $run values]
    set found {}
    foreach {name value} {setup_rise_dip {} hold_rise_peak abc setup_rise_end nan} {
        set broken [expr {$value eq "" ? [dict remove $values $name] : [dict replace $values $name $value]}]
        lappend found [outcome {tidal::char::clock_gate::verdicts $recipe [dict get $run cycles] $broken \
            [dict get $run settled] $vdd planted}]
    }
    set found
} -result {{fails: point planted: setup_rise_dip is missing} {fails: point planted: hold_rise_peak is 'abc', not a number} {fails: point planted: setup_rise_end is 'nan', not a number}}

test clockgate-planted-11 {a settled delay that is missing fails} -body {
    set run [planted_run full]
    outcome {tidal::char::clock_gate::verdicts $recipe [dict get $run cycles] [dict get $run values] \
        {setup_rise 1e-10 hold_fall {}} $vdd planted}
} -result {fails: point planted hold_fall: settled is '', not a number}

# criterion on values

test clockgate-criterion-1 {a full pulse ending at 90 % of VDD passes and at 89 % fails} -body {
    list [tidal::char::clock_gate::full_pulse 1.08 1e-10 1e-10 1.08 $vdd $search p] \
        [tidal::char::clock_gate::full_pulse 1.068 1e-10 1e-10 1.068 $vdd $search p]
} -result {1 0}

test clockgate-criterion-2 {no pulse whose peak is 10.5 % of the swing fails and 9.5 % passes} -body {
    list [tidal::char::clock_gate::no_pulse 0 0.126 $vdd $search] [tidal::char::clock_gate::no_pulse 0 0.114 $vdd $search]
} -result {0 1}

test clockgate-criterion-3 {a full pulse whose delay was not measured fails the point} -body {
    outcome {tidal::char::clock_gate::full_pulse 1.2 -1 1e-10 1.2 $vdd $search p}
} -match glob -result {fails: point p: *}

# CLK pulses

proc high {peak rise fall} {
    outcome {tidal::char::clock_gate::high_pulse $peak $rise $fall {rise 1e-10 fall 2e-10} $::vdd $::search p}
}

test clockgate-high-1 {a high pulse passes with its delays 9 % over settled, fails with either 11 % over, and fails short of 90 % of the swing} -body {
    list [high 1.1 1.09e-10 2.18e-10] [high 1.1 1.11e-10 2.18e-10] [high 1.1 1.09e-10 2.22e-10] \
        [high 1.07 1.09e-10 2.18e-10]
} -result {{ok: 1} {ok: 0} {ok: 0} {ok: 0}}

test clockgate-high-2 {a high pulse that reaches the rail but never falls fails the point} -body {
    high 1.2 1e-10 -1
} -result {fails: point p: GCLK reaches 1.2 V but does not cross half the swing both ways}

test clockgate-high-3 {the fall delay is taken from the falling CLK edge, and a crossing that was not found is -1} -body {
    set values [dict create high_0_rise 1.2e-10 high_0_fall 5.2e-10 high_0_peak 1.2]
    set missing [dict create high_0_rise [expr {-1 - 3e-8}] high_0_fall [expr {-1 - 3e-8}] high_0_peak 0.1]
    list [lmap value [tidal::char::clock_gate::high_delays $values high_0 0.3 p] {format %.3g $value}] \
        [tidal::char::clock_gate::high_delays $missing high_0 0.3 p] \
        [outcome {tidal::char::clock_gate::high_delays [dict remove $values high_0_fall] high_0 0.3 p}]
} -result {{1.2e-10 2.2e-10} {-1 -1} {fails: point p: high_0_fall is missing}}

test clockgate-pulses-1 {the cycles stay put as the widths move, and CLK and E alternate their edges} -body {
    set slews [dict get $recipe pulse_slews]
    set wide [dict create]
    set narrow [dict create]
    foreach name [tidal::char::clock_gate::pulse_names] {
        dict set wide $name 10.0
        dict set narrow $name 0.1
    }
    lassign [tidal::char::clock_gate::pulse_sequence $recipe $slews 0.001 10.0 $wide] events_wide cycles_wide stop_wide
    lassign [tidal::char::clock_gate::pulse_sequence $recipe $slews 0.001 10.0 $narrow] events_narrow cycles_narrow stop_narrow
    list [expr {$cycles_wide eq $cycles_narrow && $stop_wide == $stop_narrow}] [dict keys $cycles_wide] \
        [llength [tidal::char::edges_of $events_wide CLK]] [llength [tidal::char::edges_of $events_wide E]] \
        [outcome {tidal::char::clock_gate::pulse_sequence $recipe $slews 0.001 10.0 [dict replace $wide high_1 10.5]}]
} -result {1 {low1_0 high_0 low0_0 low1_1 high_1 low0_1} 20 4 {fails: the pulse width 10.5 ns is outside (0, 10.0] ns}}

test clockgate-pulses-2 {each low case's CLK pulse starts after its E edge has settled and ends at the cycle's start} -body {
    set slews [dict get $recipe pulse_slews]
    set widths [dict create]
    foreach name [tidal::char::clock_gate::pulse_names] {
        dict set widths $name 10.0
    }
    lassign [tidal::char::clock_gate::pulse_sequence $recipe $slews 0.001 10.0 $widths] events cycles
    set clock_edges [lmap edge [tidal::char::edges_of $events CLK] {lindex $edge 0}]
    set data_edges [lmap edge [tidal::char::edges_of $events E] {lindex $edge 0}]
    set settle [tidal::char::spacing $recipe 0 0.001]
    set found {}
    foreach name {low1_0 low0_0 low1_1 low0_1} data $data_edges slew {0.0186 0.0186 2.5074 2.5074} {
        set ramp [expr {$slew / 0.6}]
        set start [dict get $cycles $name start]
        set at [lsearch -real $clock_edges $start]
        set fall [lindex $clock_edges $at-1]
        lappend found [expr {$fall - $ramp / 2 >= $data + $ramp / 2 + $settle - 1e-9}] [format %.4f [expr {$start - $fall}]]
    }
    set found
} -result {1 10.0000 1 10.0000 1 10.0000 1 10.0000}

# The pulse searches on a stub transient: a case works when its width is at
# least its threshold.
proc stub_pulses {} {
    rename tidal::char::transient tidal::char::planted_transient
    proc tidal::char::transient {sessionName point sources load stop measures {optional {}}} {
        set values [dict create]
        set widths [uplevel 1 {set widths}]
        foreach measure $measures {
            set name [lindex $measure 0]
            regexp {^((low[01]|high)_[01])_(\w+)$} $name - cycle kind quantity
            set width [dict get $widths $cycle]
            set works [expr {$width >= [dict get $::pulse_thresholds $cycle]}]
            switch -- $kind/$quantity {
                high/rise {set value 1e-10}
                high/fall {set value [expr {$works ? 2e-10 + $width * 1e-9 : -1.5}]}
                high/peak {set value [expr {$works ? $::vdd : 0.2}]}
                low1/end {set value [expr {$works ? $::vdd : 0.0}]}
                low1/delay {set value [expr {$works ? 1e-10 : -1.5}]}
                low1/near {set value 1e-9}
                low1/dip {set value $::vdd}
                low0/end {set value 0.0}
                low0/peak {set value [expr {$works ? 0.0 : $::vdd}]}
            }
            dict set values $name $value
        }
        return $values
    }
}

proc unstub_pulses {} {
    rename tidal::char::transient {}
    rename tidal::char::planted_transient tidal::char::transient
}

proc pulse_tables {thresholds} {
    set ::pulse_thresholds $thresholds
    set session {}
    set corner [dict create name tt vdd $::vdd]
    set results [tidal::char::clock_gate_pulses session $::recipe $corner [dict create timing {}]]
    return [lindex [dict get $results timing] end]
}

# whether each entry is the larger of its searches within the bracket
proc within {value threshold} {
    expr {$value >= $threshold && $value < $threshold / 0.95 + 0.0002}
}

test clockgate-pulses-3 {the high width is its own search and the low width the larger of the new 1 and new 0, either one the larger, both on CLK} -setup {
    stub_pulses
} -body {
    set entry [pulse_tables {low1_0 0.30 high_0 0.12 low0_0 0.45 low1_1 5.3 high_1 4.6 low0_1 4.9}]
    lassign [dict get $entry tables rise_constraint] high_0 high_1
    lassign [dict get $entry tables fall_constraint] low_0 low_1
    list [dict get $entry pin] [dict get $entry related] [dict get $entry type] \
        [within $high_0 0.12] [within $high_1 4.6] [within $low_0 0.45] [within $low_1 5.3]
} -cleanup {
    unstub_pulses
} -result {CLK CLK min_pulse_width 1 1 1 1}

test clockgate-pulses-4 {a width under the ramp of its slew is written as the ramp} -setup {
    stub_pulses
} -body {
    set entry [pulse_tables {low1_0 0.30 high_0 0.12 low0_0 0.45 low1_1 2.2 high_1 1.9 low0_1 3.1}]
    list [format %.4f [lindex [dict get $entry tables rise_constraint] 1]] \
        [format %.4f [lindex [dict get $entry tables fall_constraint] 1]]
} -cleanup {
    unstub_pulses
} -result [list [format %.4f [expr {2.5074 / 0.6}]] [format %.4f [expr {2.5074 / 0.6}]]]

if {$tcltest::numTests(Failed) == 0} {
    file delete -force [file join $root build tests clockgate]
}

cleanupTests
