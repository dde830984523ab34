source [file join [file dirname [info script]] common.tcl]

set recipe [tidal::char::recipe tidal_dlhq_ll_1]
set vdd 1.2
set plant [tidal::read_file [case_file planted_latch.tcl]]

proc outcome {script} {
    try {
        set result [uplevel 1 $script]
    } trap TIDAL {message} {
        return "fails: $message"
    }
    return "ok: $result"
}

# a deck with sources only, so that Q can be planted
proc planted_deck {dir {body {}}} {
    set lines {"* planted latch waveforms" "vvdd vdd 0 1.2" ".param load=1f"}
    if {$body eq ""} {
        lappend lines "vd d 0 pwl(0 0 1 0)" "vgate gate 0 pwl(0 0 1 0)" "vq q 0 pwl(0 0 1 0)" "cq q 0 {load}"
    } else {
        lappend lines {*}$body
    }
    lappend lines .end
    set deck [file join $dir planted.sp]
    tidal::write_file $deck "[join $lines \n]\n"
    tidal::write_file [file join $dir .spiceinit] [tidal::char::spiceinit]
    return $deck
}

# Q of one planted case as PWL pairs. Levels are shares of the swing while
# the list is built.
proc planted_q {shapes events cycles stop} {
    global plant recipe vdd
    lassign [tidal::char::latch_names $recipe] data clock
    set settled [expr {[dict get $plant settled_ps] / 1000.0}]
    set edge [expr {[dict get $plant edge_ps] / 1000.0}]
    set start [expr {[dict get $plant glitch start_ps] / 1000.0}]
    set width [expr {[dict get $plant glitch width_ps] / 1000.0}]
    set data_edges [tidal::char::edges_of $events $data]
    set clock_edges [tidal::char::edges_of $events $clock]
    set names [dict keys $cycles]

    set level [expr {![dict get $cycles [lindex $names 0] data_edge]}]
    set points [list 0.0 $level]
    for {set k 0} {$k < [llength $names]} {incr k} {
        set name [lindex $names $k]
        set time [lindex $data_edges $k 0]
        set new [dict get $cycles $name data_edge]
        lassign [dict get $shapes $name] kind share
        switch -- $kind {
            delay {
                set cross [expr {$time + $settled * (1.0 + $share)}]
                lappend points [expr {$cross - $edge / 2}] $level [expr {$cross + $edge / 2}] $new
                set level $new
            }
            dip {
                set cross [expr {$time + $settled}]
                lappend points [expr {$cross - $edge / 2}] $level [expr {$cross + $edge / 2}] $new
                set begin [expr {$cross + $start}]
                set low [expr {$new + ($level - $new) * $share}]
                lappend points $begin $new [expr {$begin + $width / 2}] $low [expr {$begin + $width}] $new
                set level $new
            }
            glitch {
                set begin [expr {$time + $start}]
                set peak [expr {$level + ($new - $level) * $share}]
                lappend points $begin $level [expr {$begin + $width / 2}] $peak [expr {$begin + $width}] $level
            }
        }

        # the next cycle starts from the level that the open latch passes
        set next [lindex $names $k+1]
        if {$next ne "" && $level != ![dict get $cycles $next data_edge]} {
            set open [lindex $clock_edges [expr {2 * $k + 1}] 0]
            set target [expr {!$level}]
            lappend points [expr {$open + $settled - $edge / 2}] $level [expr {$open + $settled + $edge / 2}] $target
            set level $target
        }
    }
    lappend points $stop $level

    set pairs {}
    foreach {time share} $points {
        lappend pairs [format %.6e [expr {$time * 1e-9}]] [format %.6g [expr {$share * $vdd}]]
    }
    return $pairs
}

proc planted_run {name} {
    global plant recipe vdd
    set dir [tidal::workdir tests char $name]
    set deck [planted_deck $dir]
    lassign [tidal::char::latch::constraint_sequence $recipe 0.0186 0.0186 0.001 2.0 \
        [dict get $plant offsets]] events cycles stop
    lassign [tidal::char::latch::constraint_measures $recipe $cycles $vdd] measures optional
    set sources [tidal::char::sources $recipe $events $stop $vdd {D 0 GATE 1}]
    dict set sources vq [planted_q [dict get $plant cases $name] $events $cycles $stop]
    set settled [dict create]
    foreach case {setup_rise setup_fall} {
        dict set settled $case [expr {[dict get $plant settled_ps] * 1e-12}]
    }

    set session [tidal::char::open_session $dir $deck]
    try {
        set values [tidal::char::transient session planted/$name $sources 0.001 [expr {$stop * 1e-9}] \
            $measures $optional]
    } finally {
        tidal::char::close_session session
    }
    set verdicts [tidal::char::latch::verdicts $recipe $cycles $values $settled $vdd planted/$name]
    return [dict create values $values verdicts $verdicts]
}

proc planted_verdicts {name} {
    return [dict get [planted_run $name] verdicts]
}

# criteria on planted waveforms
test char-planted-1 {the measurements read back the planted glitch and delay} -body {
    set values [dict get [planted_run glitch_rise_over] values]
    set settled [expr {[dict get $plant settled_ps] * 1e-12}]
    list [format %.4f [expr {[dict get $values hold_rise_peak] / $vdd}]] \
        [format %.4f [expr {1.0 - [dict get $values hold_fall_peak] / $vdd}]] \
        [format %.4f [expr {[dict get $values setup_rise_delay] / $settled - 1.0}]] \
        [format %.4f [expr {[dict get $values setup_fall_delay] / $settled - 1.0}]]
} -result {0.1050 0.0950 0.0950 0.0950}

test char-planted-2 {a hold glitch of 10.5 % of the swing fails and 9.5 % passes, D rising} -body {
    planted_verdicts glitch_rise_over
} -result {setup_rise 1 setup_fall 1 hold_rise 0 hold_fall 1}

test char-planted-3 {a hold glitch of 10.5 % of the swing fails and 9.5 % passes, D falling} -body {
    planted_verdicts glitch_fall_over
} -result {setup_rise 1 setup_fall 1 hold_rise 1 hold_fall 0}

test char-planted-4 {a setup delay 10.5 % over the settled delay fails and 9.5 % passes, D rising} -body {
    planted_verdicts delay_rise_over
} -result {setup_rise 0 setup_fall 1 hold_rise 1 hold_fall 1}

test char-planted-5 {a setup delay 10.5 % over the settled delay fails and 9.5 % passes, D falling} -body {
    planted_verdicts delay_fall_over
} -result {setup_rise 1 setup_fall 0 hold_rise 1 hold_fall 1}

test char-planted-6 {a setup case whose Q never reaches the new level fails} -body {
    planted_verdicts never_stored
} -result {setup_rise 0 setup_fall 0 hold_rise 1 hold_fall 1}

test char-planted-7 {a hold case whose Q ends at the new level fails} -body {
    planted_verdicts hold_lost
} -result {setup_rise 1 setup_fall 1 hold_rise 0 hold_fall 0}

test char-planted-8 {a setup case whose Q falls back by 10.5 % of the swing after reaching its level fails and 9.5 % passes, D rising} -body {
    planted_verdicts dip_rise_over
} -result {setup_rise 0 setup_fall 1 hold_rise 1 hold_fall 1}

test char-planted-9 {a setup case whose Q falls back by 10.5 % of the swing after reaching its level fails and 9.5 % passes, D falling} -body {
    planted_verdicts dip_fall_over
} -result {setup_rise 1 setup_fall 0 hold_rise 1 hold_fall 1}

# table transient on planted waveforms
set table_plant [tidal::read_file [case_file planted_table.tcl]]
set table_corner [dict create name tt vdd $vdd]

# Q of the table transient as PWL pairs: Q moves at each event that the
# planted arcs name, centred on the delay after the input's edge and with
# the planted slew. After the last event Q drifts to the share last of its
# level.
proc planted_table_q {events stop arcs {last 1.0}} {
    global vdd
    set level 0
    set points [list 0.0 $level]
    for {set k 0} {$k < [llength $events]} {incr k} {
        set event [lindex $events $k]
        set new [dict get $event level]
        if {$new == $level} {
            continue
        }
        set arc [dict get $arcs [expr {$k + 1}]]
        set centre [expr {[dict get $event time] + [dict get $arc delay_ps] / 1000.0}]
        set ramp [expr {[dict get $arc slew_ps] / 1000.0 / 0.6}]
        lappend points [expr {$centre - $ramp / 2}] $level [expr {$centre + $ramp / 2}] $new
        set level $new
    }
    if {$last != 1.0} {
        set time [expr {[dict get [lindex $events end] time] + 0.5}]
        set share [expr {$level ? $last : 1.0 - $last}]
        lappend points $time $level [expr {$time + 1.0}] $share
        set level $share
    }
    lappend points $stop $level
    return [lmap {time share} $points {
        list [format %.6e [expr {$time * 1e-9}]] [format %.6g [expr {$share * $vdd}]]
    }]
}

# the standing current of VDD and a triangle of the planted charge after each event
proc planted_supply {events stop} {
    global table_plant
    set standing [expr {[dict get $table_plant standing_ua] * 1e-6}]
    set start [expr {[dict get $table_plant supply start_ps] * 1e-12}]
    set width [expr {[dict get $table_plant supply width_ps] * 1e-12}]
    set pairs [list 0 $standing]
    foreach event $events charge [dict get $table_plant charge_fc] {
        set begin [expr {[dict get $event time] * 1e-9 + $start}]
        set peak [expr {$standing + 2 * $charge * 1e-15 / $width}]
        lappend pairs [format %.6e $begin] $standing [format %.6e [expr {$begin + $width / 2}]] [format %.6e $peak] \
            [format %.6e [expr {$begin + $width}]] $standing
    }
    lappend pairs [format %.6e [expr {$stop * 1e-9}]] $standing
    return $pairs
}

# One point of the table transient on planted waveforms. Returns what
# table_values makes of its values, added to found.
proc planted_table {name slew arcs {last 1.0} {found {tables {} energy {} capacitance {}}}} {
    global recipe vdd table_plant table_corner
    set load [dict get $table_plant load]
    set body {"vd d 0 pwl(0 0 1 0)" "vgate gate 0 pwl(0 0 1 0)" "vq q 0 pwl(0 0 1 0)" "cq q 0 {load}"
        "ivdd vdd 0 pwl(0 0 1 0)"}
    dict for {pin farads} [dict get $table_plant capacitance_ff] {
        set node [string tolower $pin]
        lappend body "c$node $node 0 ${farads}f"
    }
    set dir [tidal::workdir tests char $name]
    set deck [planted_deck $dir $body]
    set plan [tidal::char::latch::table_measures $recipe $table_corner $slew $load]
    set events [dict get $plan events]
    set stop [dict get $plan stop]
    set sources [tidal::char::sources $recipe [dict get $plan edges] $stop $vdd {D 0 GATE 1}]
    dict set sources vq [concat {*}[planted_table_q $events $stop $arcs $last]]
    dict set sources ivdd [planted_supply $events $stop]
    set session [tidal::char::open_session $dir $deck]
    try {
        set values [tidal::char::transient session planted/$name $sources $load [expr {$stop * 1e-9}] \
            [dict get $plan measures]]
    } finally {
        tidal::char::close_session session
    }
    return [tidal::char::latch::table_values $recipe $table_corner $slew $load $events \
        [dict get $plan windows] $values planted/$name $found]
}

# the tables of each related pin at one point, in ns
proc arc_tables {found slew} {
    set load [dict get $::table_plant load]
    set listed {}
    foreach pin {D GATE} {
        foreach table {cell_rise rise_transition cell_fall fall_transition} {
            lappend listed $pin $table [format %.4f [dict get $found tables $pin $table $slew $load]]
        }
    }
    return $listed
}

# each energy entry with the values of its events, in fJ
proc energies {found} {
    set listed {}
    foreach key [lsort [dict keys [dict get $found energy]]] {
        lappend listed [lrange $key 0 2] [lmap value [dict get $found energy $key] {format %.2f [expr {$value * 1000}]}]
    }
    return $listed
}

test char-table-1 {each arc's delay and slew go to its related pin} -body {
    set found [planted_table table_arcs 0.0186 [dict get $table_plant arcs]]
    arc_tables $found 0.0186
} -result {D cell_rise 0.1200 D rise_transition 0.0420 D cell_fall 0.1100 D fall_transition 0.0360 GATE cell_rise 0.2000 GATE rise_transition 0.0480 GATE cell_fall 0.2100 GATE fall_transition 0.0540}

test char-table-2 {the slower of two events that make the same arc is kept, whichever comes first} -body {
    set arcs [dict get $table_plant arcs]
    dict set arcs 1 [dict get $table_plant arcs 11]
    dict set arcs 11 [dict get $table_plant arcs 1]
    lrange [arc_tables [planted_table table_first_slower 0.0186 $arcs] 0.0186] 0 5
} -result {D cell_rise 0.1200 D rise_transition 0.0420}

test char-table-3 {each event's energy goes to its pin and state, an arc's less the load's CV2 where Q rises, and D's with GATE low is not taken} -body {
    energies [planted_table table_energy 0.0186 [dict get $table_plant arcs]]
} -result {{D fall 0.0186} 13.20 {D rise 0.0186} {10.56 22.56} {GATE !D&!Q fall} {14.40 21.60} {GATE !D&!Q rise} 22.80 {GATE D&Q fall} {18.00 25.20} {GATE D&Q rise} 26.40 {GATE fall 0.0186} 20.40 {GATE rise 0.0186} 15.36}

test char-table-4 {the last event's window runs from its edge to the stop less the ramps, and holds its charge} -body {
    set plan [tidal::char::latch::table_measures $recipe $table_corner 0.0186 [dict get $table_plant load]]
    set last [lindex [dict get $plan events] end]
    lassign [lindex [dict get $plan windows] end] from to
    set found [planted_table table_last 0.0186 [dict get $table_plant arcs]]
    list [llength [dict get $plan windows]] [format %.4f [expr {$from * 1e9 - [dict get $last time]}]] \
        [format %.4f [expr {[dict get $plan stop] - $to * 1e9}]] [format %.4f [expr {[dict get $plan stop] - [dict get $last time]}]] \
        [format %.2f [expr {[lindex [dict get $found energy [list GATE D&Q rise 0.0186 [dict get $table_plant load]]] 0] * 1000}]]
} -result {13 -0.0255 0.0355 2.1110 26.40}

test char-table-5 {Q 0.6 % short of its level after the last event fails, 0.4 % short passes} -body {
    set arcs [dict get $table_plant arcs]
    list [outcome {planted_table table_short 0.0186 $arcs 0.994}] \
        [lindex [outcome {planted_table table_near 0.0186 $arcs 0.996}] 0]
} -result {{fails: point planted/table_short: Q is at 1.19 V after event 13, short of its level; the recipe's settle time is too short or the cell is wrong} ok:}

test char-table-6 {the results take each arc's tables and energies from its related pin, and the pin capacitance from the second slew} -body {
    set arcs [dict get $table_plant arcs]
    set small [dict replace $recipe slews {0.0186 0.0966} loads [dict get $table_plant load]]
    set found [planted_table table_small_1 0.0186 $arcs]
    set found [planted_table table_small_2 0.0966 $arcs 1.0 $found]
    # D with GATE low as planted values: 3 fJ rising, 3.6 fJ falling
    foreach slew {0.0186 0.0966} {
        foreach level {0 1} supply {-2.5e-15 -3e-15} {
            set found [tidal::char::latch::quiet_values $small $table_corner $slew [dict get $table_plant load] $level \
                {1e-9 3e-9} [dict create end [expr {$level * $vdd}] supply $supply standing 0] planted $found]
        }
    }
    set results [tidal::char::latch::table_results $small {} $found]
    set listed {}
    foreach arc [dict get $results timing] {
        lappend listed [dict get $arc related] [lmap row [dict get $arc tables cell_rise] {format %.4f [lindex $row 0]}]
    }
    foreach entry [dict get $results power] {
        lappend listed [dict get $entry pin] [dict get $entry when] \
            [lmap row [dict get $entry tables rise_power] {format %.2f [expr {[lindex $row 0] * 1000}]}]
    }
    # the charge of a planted capacitor reads up to 2 % high at the second slew
    dict for {pin farads} [dict get $table_plant capacitance_ff] {
        lappend listed $pin [expr {abs([dict get $results pins $pin capacitance] * 1000 - $farads) <= 0.03 * $farads}]
    }
    set listed
} -result {D {0.1200 0.1200} GATE {0.2000 0.2000} Q {} {16.56 16.56} Q {} {15.36 15.36} D !GATE {3.00 3.00} GATE !D&!Q {22.80 22.80} GATE D&Q {26.40 26.40} D 1 GATE 1}

# D with GATE low on planted waveforms
set quiet_plant {charge_fc {0 2.5 1 3.5} start_ps 300 width_ps 400}

# One edge of D with GATE low, on a planted Q that drifts to share of its
# level after D's edge and a planted charge from VDD. Returns what
# quiet_values makes of its values.
proc planted_quiet {name level {share 1.0}} {
    global recipe vdd table_plant table_corner quiet_plant
    set load [dict get $table_plant load]
    set plan [tidal::char::latch::quiet_measures $recipe $table_corner 0.0186 $load $level]
    set stop [dict get $plan stop]
    set edge [lindex [dict get $plan edges] end 0]
    set held [expr {($level ? $share : 1.0 - $share) * $vdd}]
    set times [lmap time [list $edge [expr {$edge + 0.5}] [expr {$edge + 1.5}] $stop] {format %.6e [expr {$time * 1e-9}]}]
    set q [list 0 [expr {$level * $vdd}] [lindex $times 1] [expr {$level * $vdd}] [lindex $times 2] $held [lindex $times 3] $held]

    set standing [expr {[dict get $table_plant standing_ua] * 1e-6}]
    set begin [expr {$edge * 1e-9 + [dict get $quiet_plant start_ps] * 1e-12}]
    set width [expr {[dict get $quiet_plant width_ps] * 1e-12}]
    set peak [expr {$standing + 2 * [dict get $quiet_plant charge_fc $level] * 1e-15 / $width}]
    set supply [list 0 $standing [format %.6e $begin] $standing [format %.6e [expr {$begin + $width / 2}]] $peak \
        [format %.6e [expr {$begin + $width}]] $standing [lindex $times 3] $standing]

    set dir [tidal::workdir tests char $name]
    set deck [planted_deck $dir {"vd d 0 pwl(0 0 1 0)" "vgate gate 0 pwl(0 0 1 0)" "vq q 0 pwl(0 0 1 0)" "cq q 0 {load}"
        "ivdd vdd 0 pwl(0 0 1 0)"}]
    set sources [tidal::char::sources $recipe [dict get $plan edges] $stop $vdd [dict get $plan initial]]
    dict set sources vq $q
    dict set sources ivdd $supply
    set session [tidal::char::open_session $dir $deck]
    try {
        set values [tidal::char::transient session planted/$name $sources $load [expr {$stop * 1e-9}] \
            [dict get $plan measures] {} [dict get $plan largest]]
    } finally {
        tidal::char::close_session session
    }
    return [tidal::char::latch::quiet_values $recipe $table_corner 0.0186 $load $level [dict get $plan window] \
        $values planted/$name {tables {} energy {} capacitance {}}]
}

test char-quiet-1 {each edge of D with GATE low starts from the open latch at the old level, GATE falling first, in steps of 1/50 of the ramp} -body {
    set listed {}
    foreach level {0 1} {
        set plan [tidal::char::latch::quiet_measures $recipe $table_corner 0.0186 0.001 $level]
        lassign [dict get $plan edges] close edge
        lassign [dict get $plan window] from to
        lappend listed [dict get $plan initial] [lindex $close 1] [lindex $edge 1] \
            [format %.4f [expr {[lindex $edge 0] - [lindex $close 0]}]] [format %.4f [expr {$from * 1e9 - [lindex $edge 0]}]] \
            [format %.4f [expr {[dict get $plan stop] - $to * 1e9}]] [dict get $plan largest]
    }
    set listed
} -result {{D 0 GATE 1} GATE D 2.1110 -0.0255 0.0355 6.2e-13 {D 1 GATE 1} GATE D 2.1110 -0.0255 0.0355 6.2e-13}

test char-quiet-2 {a planted charge after each edge of D is its energy with GATE low, rising from D low and falling from D high} -body {
    set energy {}
    foreach level {0 1} {
        set found [planted_quiet quiet_$level $level]
        dict for {key values} [dict get $found energy] {
            lappend energy $key [lmap value $values {format %.2f [expr {$value * 1000}]}]
        }
    }
    set commands [tidal::read_file [file join $root build tests char quiet_1 commands.txt]]
    list $energy [regexp -all -line {^tran \S+ \S+ 0 6\.2e-13$} $commands]
} -result {{{D !GATE rise 0.0186 0.001} 3.00 {D !GATE fall 0.0186 0.001} 4.20} 1}

test char-quiet-3 {Q 0.6 % off its level after D moved with GATE low fails at either level, 0.4 % off passes} -body {
    list [outcome {planted_quiet quiet_high_off 1 0.994}] [lindex [outcome {planted_quiet quiet_high_near 1 0.996}] 0] \
        [outcome {planted_quiet quiet_low_off 0 0.994}]
} -result {{fails: point planted/quiet_high_off: Q is at 1.19 V after D moved with GATE low, off its stored level} ok: {fails: point planted/quiet_low_off: Q is at 0.0072 V after D moved with GATE low, off its stored level}}

# reader
set point constraint/tt/D=0.0186/GATE=0.3294/1
set names {setup_rise_end setup_rise_delay hold_rise_end hold_rise_peak}

proc read_case {name} {
    outcome {tidal::char::read_point [tidal::read_file [case_file $name]] $::point $::names}
}

test char-read-1 {a good line gives its values and no neighbour's} -body {
    read_case char_good.log
} -result {ok: setup_rise_end 1.19997 setup_rise_delay 1.01234E-10 hold_rise_end 2.1E-05 hold_rise_peak 0.0802}

test char-read-2 {a point without a line fails} -body {
    read_case char_missing_line.log
} -result "fails: point $point: no line of measurements"

test char-read-3 {a line without one of the values fails} -body {
    read_case char_missing_value.log
} -result "fails: point $point: hold_rise_peak is missing"

test char-read-4 {a value that is text fails} -body {
    read_case char_text_value.log
} -result "fails: point $point: setup_rise_delay is 'abc', not a number"

test char-read-5 {a value of nan fails} -body {
    read_case char_nan_value.log
} -result "fails: point $point: hold_rise_peak is 'nan', not a number"

test char-read-6 {an empty value, as ngspice prints for a measurement that failed, fails} -body {
    read_case char_empty_value.log
} -result "fails: point $point: setup_rise_delay is '', not a number"

test char-read-7 {two lines for one point fail} -body {
    read_case char_twice.log
} -result "fails: point $point: more than one line of measurements"

test char-read-8 {a value that was not asked for fails} -body {
    read_case char_extra_value.log
} -result "fails: point $point: the line holds 5 values, 4 were asked for"

test char-read-9 {a log cut in the middle of the line fails} -body {
    read_case char_truncated.log
} -result "fails: point $point: the line of measurements is cut short"

test char-read-10 {a log cut inside the last value fails} -body {
    read_case char_truncated_value.log
} -match glob -result "fails: point $point: *"

# session
set session_dir [tidal::workdir tests char session]
set session_deck [planted_deck $session_dir]

test char-session-1 {quit as a command ends ngspice early, which is a truncated run} -body {
    set session [tidal::char::open_session $session_dir $session_deck]
    try {
        tidal::char::send session {quit}
        return answered
    } trap {TIDAL TRUNCATED} {message} {
        return $message
    }
} -cleanup {
    tidal::char::close_session session
} -result {ngspice stopped before it answered}

test char-session-2 {a command to a session whose ngspice has quit is a truncated run} -body {
    set session [tidal::char::open_session $session_dir $session_deck]
    catch {tidal::char::send session {quit}}
    after 200
    try {
        tidal::char::send session {"echo again"}
        return answered
    } on error {message options} {
        return [dict get $options -errorcode]
    }
} -cleanup {
    tidal::char::close_session session
} -result {TIDAL TRUNCATED}

test char-session-3 {a measurement of a node that does not exist fails the point} -body {
    set session [tidal::char::open_session $session_dir $session_deck]
    outcome {tidal::char::transient session missing_node {} 0.001 1e-8 \
        [list [tidal::char::measure_at level v(nowhere) 5e-9]]}
} -cleanup {
    tidal::char::close_session session
} -match glob -result {fails: point missing_node: ngspice says 'Error: no such vector as v(nowhere).'*}

test char-session-4 {a crossing of a node that does not exist fails even when optional} -body {
    set session [tidal::char::open_session $session_dir $session_deck]
    outcome {tidal::char::transient session missing_crossing {} 0.001 1e-8 \
        [list [tidal::char::measure_crossing late nowhere 1 0 0 1.2]] late}
} -cleanup {
    tidal::char::close_session session
} -match glob -result {fails: point missing_crossing: *}

test char-session-5 {a deck that does not load fails when the session opens} -setup {
    set dir [tidal::workdir tests char unloaded]
    set deck [planted_deck $dir {"vd d 0 pwl(0 0 1 0)" "xdut d q nosuch" "cq q 0 {load}"}]
} -body {
    outcome {tidal::char::open_session $dir $deck}
} -match glob -result {fails: ngspice could not load planted.sp: *unknown subckt*}

test char-session-6 {a source that is not in the deck fails the point} -body {
    set session [tidal::char::open_session $session_dir $session_deck]
    outcome {tidal::char::transient session foreign_source {vclock {0 0 1e-9 0 2e-9 1.2}} 0.001 1e-8 \
        [list [tidal::char::measure_at level v(d) 5e-9]]}
} -cleanup {
    tidal::char::close_session session
} -match glob -result {fails: point foreign_source: *}

test char-session-7 {PWL times that do not increase fail the point} -body {
    set session [tidal::char::open_session $session_dir $session_deck]
    outcome {tidal::char::transient session backwards {vd {0 0 2e-9 1.2 1e-9 0 3e-9 1.2}} 0.001 1e-8 \
        [list [tidal::char::measure_at level v(d) 5e-9]]}
} -cleanup {
    tidal::char::close_session session
} -match glob -result {fails: point backwards: ngspice says '*non-increasing*'*}

# search
proc search_to {threshold guess} {
    set search [tidal::char::search_new $guess 0.02 0.0002 0.05 16]
    while {![tidal::char::search_done $search]} {
        if {[dict get $search tries] >= 64} {
            error "the search for $threshold did not end"
        }
        set works [expr {[dict get $search next] >= $threshold}]
        set search [tidal::char::search_step $search $works]
    }
    return $search
}

# narrow enough, pass at or above the threshold, fail below it, steps within most
proc search_checks {search threshold} {
    set pass [dict get $search pass]
    set fail [dict get $search fail]
    set wanted [expr {max([dict get $search resolution], [dict get $search fraction] * abs($pass))}]
    return [list [expr {$pass - $fail <= $wanted}] [expr {$pass >= $threshold}] [expr {$fail < $threshold}] \
        [expr {[dict get $search tries] <= [dict get $search most]}]]
}

proc bracket {resolution fraction pass fail} {
    set search [tidal::char::search_new 0 0.02 $resolution $fraction 16]
    dict set search pass $pass
    dict set search fail $fail
    return [tidal::char::search_done $search]
}

test char-search-1 {a search that starts on the fail side ends on a narrow bracket around the threshold} -body {
    search_checks [search_to 0.123 0.05] 0.123
} -result {1 1 1 1}

test char-search-2 {a search that starts on the pass side ends on a narrow bracket around the threshold} -body {
    search_checks [search_to -0.0371 0.05] -0.0371
} -result {1 1 1 1}

test char-search-3 {a bracket of 0.21 is not done when 0.2 is wanted, one of 0.2 is} -body {
    list [bracket 0.2 0.01 1.0 0.79] [bracket 0.2 0.01 1.0 0.8] \
        [bracket 0.001 0.1 2.0 1.79] [bracket 0.001 0.1 2.0 1.8]
} -result {0 1 0 1}

test char-search-4 {a threshold far away is reached by the doubling steps} -body {
    concat [search_checks [search_to 3.9 0.05] 3.9] [search_checks [search_to -3.9 0.05] -3.9]
} -result {1 1 1 1 1 1 1 1}

test char-search-5 {a search with one end of the bracket unknown is not done} -body {
    set search [tidal::char::search_new 0.05 0.02 0.0002 0.05 16]
    set passed [tidal::char::search_step $search 1]
    list [tidal::char::search_done $search] [tidal::char::search_done $passed] [format %.6g [dict get $passed next]]
} -result {0 0 0.03}

# recipes, each slip planted in a copy of the one within the budget
proc recipe_text {from to} {
    set text [tidal::read_file [case_file recipe_within_budget.char.tcl]]
    set at [string first $from $text]
    if {$at < 0} {
        error "the recipe case holds no '$from'"
    }
    return [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}

proc recipe_case {name from to} {
    outcome {tidal::char::parse_recipe [recipe_text $from $to] $name}
}

test char-recipe-1 {the recipe of the latch passes} -body {
    set text [tidal::read_file [file join $root cells tidal_dlhq_ll_1 tidal_dlhq_ll_1.char.tcl]]
    dict get [tidal::char::parse_recipe $text tidal_dlhq_ll_1] kind
} -result latch

test char-recipe-2 {a recipe without max_capacitance fails} -body {
    recipe_case recipe_missing_key "max_capacitance 0.3\n" ""
} -result {fails: the recipe of recipe_missing_key has no max_capacitance}

test char-recipe-3 {a recipe with an unknown key fails} -body {
    recipe_case recipe_unknown_key "\nsearch " "\ncorner tt\nsearch "
} -result {fails: the recipe of recipe_unknown_key has an unknown key 'corner'}

test char-recipe-4 {a slew that is no number fails} -body {
    recipe_case recipe_text_slew {0.0186 0.0966 0.174} {0.0186 fast 0.174}
} -result {fails: the recipe of recipe_text_slew has 'fast' in slews, which is no positive number}

test char-recipe-5 {constraint slews that do not rise fail} -body {
    recipe_case recipe_slews_not_rising {0.51636 1.263} {1.263 0.51636}
} -result {fails: the recipe of recipe_slews_not_rising has constraint_slews that do not rise: 0.0186 1.263 0.51636 2.5074}

test char-recipe-6 {six slews fail} -body {
    recipe_case recipe_six_slews {0.0186 0.0966 0.174} {0.0186 0.174}
} -result {fails: the recipe of recipe_six_slews has 6 slews, the tables take 7}

test char-recipe-7 {a search of one step passes and one of no step fails} -body {
    list [dict get [tidal::char::parse_recipe [recipe_text "most_steps 18" "most_steps 1"] recipe_one_step] search most_steps] \
        [recipe_case recipe_no_step "most_steps 18" "most_steps 0"]
} -result {1 {fails: the recipe of recipe_no_step has '0' for search most_steps, which is no count}}

test char-recipe-8 {a search of 2.5 steps fails} -body {
    recipe_case recipe_half_step "most_steps 18" "most_steps 2.5"
} -result {fails: the recipe of recipe_half_step has '2.5' for search most_steps, which is no count}

test char-budget-1 {every cell's recipe takes at most 400 transients at one corner} -body {
    set files [glob -nocomplain [file join $root cells * *.char.tcl]]
    set over {}
    foreach file $files {
        set cell [file tail [file dirname $file]]
        set count [tidal::char::transient_budget [tidal::char::recipe $cell]]
        if {$count > 400} {
            lappend over $cell $count
        }
    }
    list [expr {[llength $files] > 0}] $over
} -result {1 {}}

test char-budget-2 {a recipe one search step past the budget is over it, one step short is not} -body {
    set counts {}
    foreach {name steps} {recipe_over_budget 19 recipe_within_budget 18} {
        set case [tidal::char::parse_recipe [recipe_text "most_steps 18" "most_steps $steps"] $name]
        set count [tidal::char::transient_budget $case]
        lappend counts $count [expr {$count > $tidal::char::budget}]
    }
    list $tidal::char::budget $counts
} -result {400 {403 1 386 0}}

test char-recipe-9 {the recipe of the clock gate passes} -body {
    set text [tidal::read_file [file join $root cells tidal_icg_ll_2 tidal_icg_ll_2.char.tcl]]
    set parsed [tidal::char::parse_recipe $text tidal_icg_ll_2]
    list [dict get $parsed kind] [dict get $parsed storage] [dict get $parsed leakage kit_pins]
} -result {clock_gate {kind clock_gate clock CLK enable E} {E GATE}}

test char-recipe-10 {a kind that char does not know fails} -body {
    recipe_case recipe_unknown_kind "kind latch" "kind flip_flop"
} -result {fails: recipe_unknown_kind is of kind 'flip_flop', which char does not characterise yet}

test char-budget-3 {a clock gate's count is its tables, E with CLK high, and the constraint and pulse searches, and one search step past the budget is over it} -body {
    set text [tidal::read_file [file join $root cells tidal_icg_ll_2 tidal_icg_ll_2.char.tcl]]
    set counts {}
    foreach steps {16 18 19} {
        set case [tidal::char::parse_recipe [string map [list "most_steps 16" "most_steps $steps"] $text] gate_$steps]
        set count [tidal::char::transient_budget $case]
        lappend counts $count [expr {$count > $tidal::char::budget}]
    }
    set counts
} -result {352 0 386 0 403 1}

test char-budget-4 {a kind without a budget fails} -body {
    outcome {tidal::char::transient_budget [dict create kind flip_flop]}
} -result {fails: no transient budget for the kind 'flip_flop'}

# input waveforms
proc crossing {pairs volts} {
    for {set i 2} {$i < [llength $pairs]} {incr i 2} {
        lassign [lrange $pairs $i-2 $i+1] time0 volts0 time1 volts1
        if {$volts0 != $volts1 && ($volts0 - $volts) * ($volts1 - $volts) <= 0} {
            return [expr {$time0 + ($volts - $volts0) / ($volts1 - $volts0) * ($time1 - $time0)}]
        }
    }
    return ""
}

proc levels {pairs} {
    return [lmap {time volts} $pairs {set volts}]
}

test char-pwl-1 {a rising ramp is one slew from 20 % to 80 % and at 50 % at its edge time} -body {
    set pairs [tidal::char::pwl 0 {{1e-9 1.86e-11}} 0 1.2 3e-9]
    format {%.5e %.6e} [expr {[crossing $pairs 0.96] - [crossing $pairs 0.24]}] [crossing $pairs 0.6]
} -result {1.86000e-11 1.000000e-09}

test char-pwl-2 {a pulse narrower than its ramps peaks at width over ramp of the swing} -body {
    # slew 0.6 ns is a ramp of 1 ns, and the pulse is 0.4 ns wide
    set pairs [tidal::char::pwl 0 {{2e-9 6e-10} {2.4e-9 6e-10}} 0 1.2 5e-9]
    list [tcl::mathfunc::max {*}[levels $pairs]] [crossing $pairs 0.6] [lindex $pairs end]
} -result {0.48 {} 0}

test char-pwl-3 {a pulse narrower than its ramps stands at width / ramp of the swing between the inner ends of its ramps} -body {
    set pairs [tidal::char::pwl 0 {{2e-9 6e-10} {2.4e-9 6e-10}} 0 1.2 5e-9]
    llength [lsearch -all -real [levels $pairs] 0.48]
} -result 2

test char-pwl-4 {an edge whose ramp starts before time zero fails} -body {
    outcome {tidal::char::pwl 0 {{1e-10 6e-10}} 0 1.2 3e-9}
} -result {fails: an input edge starts before time zero}

# worst of the two pulse searches
proc stub_pulses {} {
    rename tidal::char::transient tidal::char::planted_transient
    rename tidal::char::latch::pulse_sequence tidal::char::latch::planted_pulse_sequence
    proc tidal::char::latch::pulse_sequence {recipe slews load far widths} {
        set ::pulse_widths $widths
        return [planted_pulse_sequence $recipe $slews $load $far $widths]
    }
    # a cycle works when its pulse is at least its threshold
    proc tidal::char::transient {sessionName point sources load stop measures {optional {}}} {
        set values [dict create]
        foreach measure $measures {
            set name [lindex $measure 0]
            regexp {^(pulse([01])_[01])_(end|delay)$} $name - cycle level quantity
            set works [expr {[dict get $::pulse_widths $cycle] >= [dict get $::pulse_thresholds $cycle]}]
            if {$quantity eq "end"} {
                dict set values $name [expr {$works == $level ? $::vdd : 0.0}]
            } else {
                dict set values $name [expr {$works ? 1e-10 : -1.0}]
            }
        }
        return $values
    }
}

proc unstub_pulses {} {
    rename tidal::char::transient {}
    rename tidal::char::latch::pulse_sequence {}
    rename tidal::char::planted_transient tidal::char::transient
    rename tidal::char::latch::planted_pulse_sequence tidal::char::latch::pulse_sequence
}

# whether each entry of the row comes from the search with the larger threshold
proc pulse_row {thresholds} {
    set ::pulse_thresholds $thresholds
    set session {}
    set corner [dict create name tt vdd $::vdd]
    set results [tidal::char::latch_pulses session $::recipe $corner [dict create timing {}]]
    set entry [lindex [dict get $results timing] end]
    set row [dict get $entry tables rise_constraint]
    set checks [list [dict get $entry type]]
    foreach value $row index {0 1} {
        set larger [expr {max([dict get $thresholds pulse1_$index], [dict get $thresholds pulse0_$index])}]
        lappend checks [expr {$value >= $larger && $value < $larger / 0.95 + 0.0002}]
    }
    return $checks
}

test char-pulses-1 {the pulse width of a slew is the larger of its two searches, storing 0 the larger} -setup {
    stub_pulses
} -body {
    pulse_row {pulse1_0 0.30 pulse0_0 0.45 pulse1_1 4.9 pulse0_1 4.4}
} -cleanup {
    unstub_pulses
} -result {min_pulse_width 1 1}

test char-pulses-2 {the pulse width of a slew is the larger of its two searches, storing 1 the larger} -setup {
    stub_pulses
} -body {
    pulse_row {pulse1_0 0.45 pulse0_0 0.30 pulse1_1 4.4 pulse0_1 4.9}
} -cleanup {
    unstub_pulses
} -result {min_pulse_width 1 1}

test char-pulses-3 {a pulse narrower than the ramp of its slew is written as the ramp} -setup {
    stub_pulses
} -body {
    set session {}
    set corner [dict create name tt vdd $::vdd]
    set ::pulse_thresholds {pulse1_0 0.45 pulse0_0 0.30 pulse1_1 2.2 pulse0_1 3.1}
    set results [tidal::char::latch_pulses session $::recipe $corner [dict create timing {}]]
    format %.4f [lindex [dict get [lindex [dict get $results timing] end] tables rise_constraint] 1]
} -cleanup {
    unstub_pulses
} -result [format %.4f [expr {2.5074 / 0.6}]]

# the session logs stay for a run that failed
if {$tcltest::numTests(Failed) == 0} {
    file delete -force [file join $root build tests char]
}


# max_capacitance
set loads {0.1 0.2 0.3}

proc slew_arc {rise fall} {
    return [dict create tables [dict create rise_transition $rise fall_transition $fall]]
}

test char-maxcap-1 {the load where the slew meets the limit, on the line between two loads} -body {
    tidal::char::max_capacitance [list [slew_arc {{1.0 2.0 3.0}} {{1.0 1.5 2.0}}]] $loads 2.5 0.3
} -result 0.25

test char-maxcap-2 {the least load over arcs and edges, whichever order they come in} -body {
    set early [slew_arc {{1.0 2.0 3.0}} {{1.0 1.5 2.0}}]
    set late [slew_arc {{1.0 1.2 1.4}} {{1.0 2.2 2.8}}]
    list [tidal::char::max_capacitance [list $early $late] $loads 2.5 0.3] \
        [tidal::char::max_capacitance [list $late $early] $loads 2.5 0.3]
} -result {0.25 0.25}

test char-maxcap-3 {the least load over the input slews, whichever row it is in} -body {
    list [tidal::char::max_capacitance [list [slew_arc {{1.0 1.5 2.0} {1.0 2.6 3.0}} {{1.0 1.0 1.0}}]] $loads 2.5 0.3] \
        [tidal::char::max_capacitance [list [slew_arc {{1.0 2.6 3.0} {1.0 1.5 2.0}} {{1.0 1.0 1.0}}]] $loads 2.5 0.3]
} -result {0.1938 0.1938}

test char-maxcap-4 {a slew inside the limit at every load keeps the recipe's value} -body {
    tidal::char::max_capacitance [list [slew_arc {{1.0 1.5 2.0}} {{1.0 1.5 2.0}}]] $loads 2.5 0.3
} -result 0.3

test char-maxcap-5 {a slew just past the limit at the lightest load fails} -body {
    outcome {tidal::char::max_capacitance [list [slew_arc {{2.51 2.6 3.0}} {{1.0 1.0 1.0}}]] $loads 2.5 0.3}
} -match glob -result {fails: the output slew is 2.51 ns at the lightest load*}

test char-maxcap-6 {the committed libraries keep each output slew inside the index up to max_capacitance} -body {
    set found {}
    foreach corner {tt ss} {
        set text [tidal::read_file [file join $root views lib tidalclock_$corner.lib]]
        regexp {max_capacitance : ([0-9.]+);} $text - most
        lappend found [expr {$most > 0.001 && $most <= 0.3}]
    }
    set found
} -result {1 1}

cleanupTests
