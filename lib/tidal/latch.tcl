namespace eval tidal::char::latch {
    # times in ns, loads in pF and energies in pJ, while ngspice takes s and F
    # pin (data or clock), edge, what it measures, the level Q must settle at
    variable table_events {
        data  rise arc_d     1
        data  fall arc_d     0
        clock fall gate_s0   0
        data  rise quiet_d   0
        clock rise arc_gate  1
        clock fall gate_s1   1
        data  fall quiet_d   1
        clock rise arc_gate  0
        clock fall gate_s0   0
        clock rise gate_s0   0
        data  rise arc_d     1
        clock fall gate_s1   1
        clock rise gate_s1   1
    }
    # the level of GATE while the latch is transparent
    variable clock_open 1
    # D's energy while GATE is low is the small difference of the charge
    # that its edge couples into VDD and takes back, which ngspice's default
    # step loses, so those transients take at least this many steps over each
    # input ramp
    variable quiet_steps 50
}

# how far from the clock edge a constraint search may look, in ns
proc tidal::char::latch::far {data_slew clock_slew} {
    return [expr {2.0 + ($data_slew + $clock_slew) / $tidal::char::ramp_share}]
}

proc tidal::char::latch_names {recipe} {
    return [list [dict get $recipe data] [dict get $recipe clock] [dict get $recipe output]]
}

# the state under which each event of the table that is no arc gives its
# pin's own power; events that are not named give none
proc tidal::char::latch::whens {recipe} {
    lassign [tidal::char::latch_names $recipe] data clock output
    return [dict create gate_s0 "!$data&!$output" gate_s1 "$data&$output"]
}

# the pins' own power entries, pin and state
proc tidal::char::latch::passive {recipe} {
    lassign [tidal::char::latch_names $recipe] data clock output
    return [list $data "!$clock" $clock "!$data&!$output" $clock "$data&$output"]
}

# the output's function in the Liberty
proc tidal::char::latch::output {recipe} {
    return {function IQ}
}

# The table transient: every event of the kind's table_events at one slew
# and load, each given time to settle. Returns the events with their times
# and the stop time.
proc tidal::char::latch::table_sequence {recipe slew load {kind latch}} {
    lassign [tidal::char::latch_names $recipe] data clock output
    set ramp [expr {$slew / $tidal::char::ramp_share}]
    set gap [tidal::char::spacing $recipe $slew $load]
    set time [expr {$ramp / 2 + 0.5}]
    set events {}
    foreach {pin edge purpose level} [set tidal::char::${kind}::table_events] {
        set name [dict get [dict create data $data clock $clock] $pin]
        lappend events [dict create time $time pin $name edge [expr {$edge eq "rise"}] purpose $purpose level $level]
        set time [expr {$time + $gap}]
    }
    return [list $events $time]
}

# The measures of one table point: the events with their times, the stop
# time, the input edges, and the window of each event, {from to} in s.
proc tidal::char::latch::table_measures {recipe corner slew load {kind latch}} {
    lassign [tidal::char::latch_names $recipe] data clock output
    set vdd [dict get $corner vdd]
    set q [string tolower $output]
    lassign [table_sequence $recipe $slew $load $kind] events stop
    set ramp [expr {$slew / $tidal::char::ramp_share}]
    set measures {}
    set edges {}
    set windows {}
    for {set k 0} {$k < [llength $events]} {incr k} {
        set event [lindex $events $k]
        set time [dict get $event time]
        set next [expr {$k + 1 < [llength $events] ? [dict get [lindex $events $k+1] time] : $stop}]
        set from [expr {($time - $ramp / 2 - 0.01) * 1e-9}]
        set to [expr {($next - $ramp / 2 - 0.02) * 1e-9}]
        lappend windows [list $from $to]
        set pin [string tolower [dict get $event pin]]
        lappend edges [list $time [dict get $event pin] $slew]
        lappend measures [tidal::char::measure_at end$k v($q) $to]
        lappend measures [tidal::char::measure_integral supply$k i(vvdd) $from $to]
        lappend measures [tidal::char::measure_at standing$k i(vvdd) $to]
        lappend measures [tidal::char::measure_integral charge$k i(v$pin) $from $to]
        if {[string match arc_* [dict get $event purpose]]} {
            lappend measures [tidal::char::measure_delay delay$k $pin [dict get $event edge] $q [dict get $event level] $from $vdd]
            lappend measures [tidal::char::measure_slew slew$k $q [dict get $event level] $from $vdd]
        }
    }
    return [dict create events $events stop $stop edges $edges measures $measures windows $windows]
}

# What the values of one table point give, added to found: each arc's delay
# and slew under its related pin, which is the pin of its event, each
# event's energy, and each input edge's charge over the swing.
proc tidal::char::latch::table_values {recipe corner slew load events windows values point found {kind latch}} {
    lassign [tidal::char::latch_names $recipe] data clock output
    set whens [tidal::char::${kind}::whens $recipe]
    set vdd [dict get $corner vdd]
    set tables [dict get $found tables]
    set energy [dict get $found energy]
    set capacitance [dict get $found capacitance]
    for {set k 0} {$k < [llength $events]} {incr k} {
        set event [lindex $events $k]
        set purpose [dict get $event purpose]
        set direction [expr {[dict get $event edge] ? "rise" : "fall"}]
        set level [dict get $event level]

        # every event must have settled before the next one
        if {[tidal::char::share [dict get $values end$k] $level $vdd] < 0.995} {
            tidal::fail "point $point: $output is at [format %.3g [dict get $values end$k]] V after event [expr {$k + 1}], short of its level; the recipe's settle time is too short or the cell is wrong"
        }

        lassign [lindex $windows $k] from to
        set drawn [expr {[dict get $values supply$k] - [dict get $values standing$k] * ($to - $from)}]
        set joules [expr {-$vdd * $drawn}]
        set farads [expr {abs([dict get $values charge$k]) / $vdd}]
        dict lappend capacitance [list $slew $load [dict get $event pin] $direction] [expr {$farads * 1e12}]
        if {[string match arc_* $purpose]} {
            set related [dict get $event pin]
            set out [expr {$level ? "rise" : "fall"}]
            # the slower of the events that make the same arc
            foreach {table key} [list cell_$out delay$k ${out}_transition slew$k] {
                set value [expr {[dict get $values $key] * 1e9}]
                if {[dict exists $tables $related $table $slew $load]} {
                    set value [expr {max($value, [dict get $tables $related $table $slew $load])}]
                }
                dict set tables $related $table $slew $load $value
            }
            # the load's own CV2 is drawn from VDD on a rising output
            set internal [expr {$level ? $joules - $load * 1e-12 * $vdd * $vdd : $joules}]
            dict lappend energy [list $related $out $slew $load] [expr {$internal * 1e12}]
        } elseif {[dict exists $whens $purpose]} {
            dict lappend energy [list [dict get $event pin] [dict get $whens $purpose] $direction $slew $load] \
                [expr {$joules * 1e12}]
        }
    }
    return [dict create tables $tables energy $energy capacitance $capacitance]
}

proc tidal::char::latch_tables {sessionName recipe corner results} {
    upvar 1 $sessionName session
    return [storage_tables session $recipe $corner $results latch]
}

# The table points and the data pin's edges with the cell closed, for a
# kind whose namespace gives table_events, clock_open, whens, passive and
# output. Every transient starts with the cell transparent.
proc tidal::char::storage_tables {sessionName recipe corner results kind} {
    upvar 1 $sessionName session
    lassign [latch_names $recipe] data clock output
    set vdd [dict get $corner vdd]
    set initial [dict create $data 0 $clock [set ${kind}::clock_open]]
    set found [dict create tables {} energy {} capacitance {}]
    foreach slew [dict get $recipe slews] {
        foreach load [dict get $recipe loads] {
            set plan [latch::table_measures $recipe $corner $slew $load $kind]
            set stop [dict get $plan stop]
            set sources [sources $recipe [dict get $plan edges] $stop $vdd $initial]
            set point "table/[dict get $corner name]/slew=$slew/load=$load"
            set values [transient session $point $sources $load [expr {$stop * 1e-9}] [dict get $plan measures]]
            set found [latch::table_values $recipe $corner $slew $load [dict get $plan events] \
                [dict get $plan windows] $values $point $found $kind]
        }
    }

    # the data pin with the cell closed, one transient for each edge
    set load [lindex [dict get $recipe loads] 0]
    foreach slew [dict get $recipe slews] {
        foreach level {0 1} {
            set plan [latch::quiet_measures $recipe $corner $slew $load $level $kind]
            set stop [dict get $plan stop]
            set sources [sources $recipe [dict get $plan edges] $stop $vdd [dict get $plan initial]]
            set point "quiet/[dict get $corner name]/slew=$slew/$data=[expr {$level ? "fall" : "rise"}]"
            set values [transient session $point $sources $load [expr {$stop * 1e-9}] [dict get $plan measures] {} \
                [dict get $plan largest]]
            set found [latch::quiet_values $recipe $corner $slew $load $level [dict get $plan window] $values $point \
                $found $kind]
        }
    }
    return [latch::table_results $recipe $results $found $kind]
}

# The data pin moves with the cell closed, from the DC operating point of
# the transparent cell at the old level: the clock closes it (GATE falls,
# CLK rises), then the data pin moves. The nets inside the input stage float
# once the cell is closed, so they must start from that state and not from
# whatever the edges of the table transient left on them. Returns the edges,
# the initial levels, the stop time, the window of the data edge {from to}
# in s, its measures and the largest step in s.
proc tidal::char::latch::quiet_measures {recipe corner slew load level {kind latch}} {
    variable quiet_steps
    lassign [tidal::char::latch_names $recipe] data clock output
    set q [string tolower $output]
    set ramp [expr {$slew / $tidal::char::ramp_share}]
    set gap [tidal::char::spacing $recipe $slew $load]
    set close [expr {$ramp / 2 + 0.5}]
    set edge [expr {$close + $gap}]
    set stop [expr {$edge + $gap}]
    set from [expr {($edge - $ramp / 2 - 0.01) * 1e-9}]
    set to [expr {($stop - $ramp / 2 - 0.02) * 1e-9}]
    set measures [list [tidal::char::measure_at end v($q) $to] \
        [tidal::char::measure_integral supply i(vvdd) $from $to] \
        [tidal::char::measure_at standing i(vvdd) $to]]
    return [dict create edges [list [list $close $clock $slew] [list $edge $data $slew]] \
        initial [dict create $data $level $clock [set tidal::char::${kind}::clock_open]] stop $stop \
        window [list $from $to] measures $measures largest [format %.4g [expr {$ramp * 1e-9 / $quiet_steps}]]]
}

# The data pin's energy with the cell closed from one quiet transient, added
# to found under the closed state (!GATE, CLK). The output must still hold
# the level that the cell closed on.
proc tidal::char::latch::quiet_values {recipe corner slew load level window values point found {kind latch}} {
    lassign [tidal::char::latch_names $recipe] data clock output
    set open [set tidal::char::${kind}::clock_open]
    set closed [expr {$open ? "!$clock" : $clock}]
    set vdd [dict get $corner vdd]
    if {[tidal::char::share [dict get $values end] $level $vdd] < 0.995} {
        tidal::fail "point $point: $output is at [format %.3g [dict get $values end]] V after $data moved with $clock [expr {$open ? "low" : "high"}], off its stored level"
    }
    lassign $window from to
    set joules [expr {-$vdd * ([dict get $values supply] - [dict get $values standing] * ($to - $from))}]
    set direction [expr {$level ? "fall" : "rise"}]
    set energy [dict get $found energy]
    dict lappend energy [list $data $closed $direction $slew $load] [expr {$joules * 1e12}]
    dict set found energy $energy
    return $found
}

# The timing, power and pin entries of the results from what the table
# points found.
proc tidal::char::latch::table_results {recipe results found {kind latch}} {
    lassign [tidal::char::latch_names $recipe] data clock output
    set slews [dict get $recipe slews]
    set loads [dict get $recipe loads]
    set tables [dict get $found tables]
    set energy [dict get $found energy]
    set capacitance [dict get $found capacitance]

    # tables in the results' form: rows by slew, columns by load
    set first_load [lindex $loads 0]
    set timing {}
    foreach arc [dict get $recipe arcs] {
        set related [dict get $arc related]
        set entry [dict create pin [dict get $arc pin] related $related type [dict get $arc type] \
            sense [dict get $arc sense] tables {}]
        foreach table {cell_rise rise_transition cell_fall fall_transition} {
            set rows {}
            foreach slew $slews {
                set row {}
                foreach load $loads {
                    lappend row [dict get $tables $related $table $slew $load]
                }
                lappend rows $row
            }
            dict set entry tables $table $rows
        }
        lappend timing $entry
    }
    dict set results timing $timing

    set power {}
    foreach arc [dict get $recipe arcs] {
        set related [dict get $arc related]
        set entry [dict create pin [dict get $arc pin] related $related when "" tables {}]
        foreach out {rise fall} {
            set rows {}
            foreach slew $slews {
                set row {}
                foreach load $loads {
                    lappend row [tidal::char::mean [dict get $energy [list $related $out $slew $load]]]
                }
                lappend rows $row
            }
            dict set entry tables ${out}_power $rows
        }
        lappend power $entry
    }
    foreach {pin when} [tidal::char::${kind}::passive $recipe] {
        set entry [dict create pin $pin related "" when $when tables {}]
        foreach direction {rise fall} {
            set row {}
            foreach slew $slews {
                lappend row [tidal::char::mean [dict get $energy [list $pin $when $direction $slew $first_load]]]
            }
            dict set entry tables ${direction}_power $row
        }
        lappend power $entry
    }
    dict set results power $power

    # pin capacitance, charge over swing, at the second slew and the first load
    set pins [dict create]
    foreach {pin direction} [dict get $recipe pins] {
        if {$direction eq "input"} {
            set rise [tidal::char::mean [dict get $capacitance [list [lindex $slews 1] $first_load $pin rise]]]
            set fall [tidal::char::mean [dict get $capacitance [list [lindex $slews 1] $first_load $pin fall]]]
            dict set pins $pin [dict create direction input capacitance [expr {($rise + $fall) / 2}] \
                rise_capacitance $rise fall_capacitance $fall max_transition [lindex $slews end]]
            if {$pin eq $clock} {
                dict set pins $pin clock true
            }
        } else {
            set most [tidal::char::max_capacitance $timing $loads [lindex $slews end] [dict get $recipe max_capacitance]]
            dict set pins $pin [dict create direction output {*}[tidal::char::${kind}::output $recipe] max_capacitance $most]
        }
    }
    dict set results pins $pins
    dict set results pin_order [dict keys [dict get $recipe pins]]
    dict set results storage [dict get $recipe storage]
    return $results
}

proc tidal::char::mean {values} {
    if {[llength $values] == 0} {
        tidal::fail "no value to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# setup and hold

# Four cycles in one transient, one for each search: setup with D rising and
# falling before GATE falls, and hold with D rising and falling after it.
# offsets is a dict of setup_rise setup_fall hold_rise hold_fall in ns.
proc tidal::char::latch::constraint_sequence {recipe data_slew clock_slew load far offsets} {
    lassign [tidal::char::latch_names $recipe] data clock output
    set data_ramp [expr {$data_slew / $tidal::char::ramp_share}]
    set clock_ramp [expr {$clock_slew / $tidal::char::ramp_share}]
    set settle [tidal::char::spacing $recipe 0 $load]
    set half [expr {$far + $data_ramp + $clock_ramp + $settle}]
    set length [expr {2 * $half}]
    set anchor [expr {$far + $data_ramp + 0.5}]
    set events {}
    set cycles {}
    foreach {name data_edge} {setup_rise 1 setup_fall 0 hold_rise 1 hold_fall 0} {
        set offset [dict get $offsets $name]
        if {abs($offset) > $far} {
            tidal::fail "the $name offset $offset ns is beyond the $far ns that the sequence allows"
        }
        set data_time [expr {[string match setup_* $name] ? $anchor - $offset : $anchor + $offset}]
        lappend events [list $data_time $data $data_slew] [list $anchor $clock $clock_slew] \
            [list [expr {$anchor + $half}] $clock $clock_slew]
        set from [expr {$anchor - $far - $data_ramp - 0.01}]
        set to [expr {$anchor + $half - $clock_ramp / 2 - 0.02}]
        # setup cases store the new level, hold cases keep the old one
        set level [expr {[string match setup_* $name] ? $data_edge : !$data_edge}]
        dict set cycles $name [dict create from $from to $to data_edge $data_edge level $level]
        set anchor [expr {$anchor + $length}]
    }
    set stop [expr {$anchor - $half}]
    return [list $events $cycles $stop]
}

proc tidal::char::latch::constraint_measures {recipe cycles vdd} {
    lassign [tidal::char::latch_names $recipe] data clock output
    set glitch [dict get $recipe search glitch]
    set d [string tolower $data]
    set q [string tolower $output]
    set measures {}
    set optional {}
    dict for {name cycle} $cycles {
        set from [expr {[dict get $cycle from] * 1e-9}]
        set to [expr {[dict get $cycle to] * 1e-9}]
        lappend measures [tidal::char::measure_at ${name}_end v($q) $to]
        if {[string match setup_* $name]} {
            set edge [dict get $cycle data_edge]
            lappend measures [tidal::char::measure_delay ${name}_delay $d $edge $q $edge $from $vdd]
            # once Q is within the glitch share of its level, how far it falls back
            set near [expr {$edge ? 1.0 - $glitch : $glitch}]
            lappend measures [list ${name}_near "when v($q)=[format %.6g [expr {$near * $vdd}]] td=[format %.6e $from] [tidal::char::direction $edge]=1"]
            set kind [expr {$edge ? "min" : "max"}]
            lappend measures [list ${name}_dip "$kind v($q) from=\$&${name}_near to=[format %.6e $to]"]
            lappend optional ${name}_delay ${name}_near
        } else {
            set kind [expr {[dict get $cycle level] ? "min" : "max"}]
            lappend measures [tidal::char::measure_extreme ${name}_peak $kind v($q) $from $to]
        }
    }
    return [list $measures $optional]
}

# Which of the four cases work, from one point's values.
proc tidal::char::latch::verdicts {recipe cycles values settled vdd point} {
    set search [dict get $recipe search]
    set found [dict create]
    dict for {name cycle} $cycles {
        set level [dict get $cycle level]
        set final [tidal::char::share [dict get $values ${name}_end] $level $vdd]
        if {[string match setup_* $name]} {
            set works [tidal::char::setup_works $final [dict get $values ${name}_delay] \
                [dict get $settled $name] [dict get $search pushout] $point]
            set glitch [expr {1.0 - [tidal::char::share [dict get $values ${name}_dip] $level $vdd]}]
            dict set found $name [expr {$works && [tidal::char::hold_works $final $glitch [dict get $search glitch]]}]
        } else {
            set glitch [expr {1.0 - [tidal::char::share [dict get $values ${name}_peak] $level $vdd]}]
            dict set found $name [tidal::char::hold_works $final $glitch [dict get $search glitch]]
        }
    }
    return $found
}

# One round of the constraint searches: the four cases at the given offsets,
# judged by the kind's verdicts.
proc tidal::char::constraint_trial {recipe corner kind data_slew clock_slew far measures optional settled point sessionName round offsets} {
    upvar 1 $sessionName session
    lassign [latch_names $recipe] data clock output
    set vdd [dict get $corner vdd]
    set load [lindex [dict get $recipe loads] 0]
    dict for {name offset} $offsets {
        if {abs($offset) > $far} {
            tidal::fail "point $point: the $name search left the $far ns that the sequence allows"
        }
    }
    lassign [latch::constraint_sequence $recipe $data_slew $clock_slew $load $far $offsets] events cycles stop
    set sources [sources $recipe $events $stop $vdd [dict create $data 0 $clock [set ${kind}::clock_open]]]
    set values [transient session $point/$round $sources $load [expr {$stop * 1e-9}] $measures $optional]
    return [${kind}::verdicts $recipe $cycles $values $settled $vdd $point/$round]
}

proc tidal::char::latch_constraints {sessionName recipe corner results} {
    upvar 1 $sessionName session
    return [constraint_searches session $recipe $corner $results latch]
}

# The four searches of one table point: the reference run, every case far
# from its limit, which must work and gives the settled delays of the cases
# that time the output, and then the searches from the guesses. Returns
# the passing value of each case.
proc tidal::char::constraint_point {sessionName recipe corner kind data_slew clock_slew guess point} {
    upvar 1 $sessionName session
    lassign [latch_names $recipe] data clock output
    set vdd [dict get $corner vdd]
    set load [lindex [dict get $recipe loads] 0]
    set far [latch::far $data_slew $clock_slew]
    set offsets [dict map {name value} $guess {set far}]
    lassign [latch::constraint_sequence $recipe $data_slew $clock_slew $load $far $offsets] events cycles stop
    lassign [${kind}::constraint_measures $recipe $cycles $vdd] measures optional
    set sources [sources $recipe $events $stop $vdd [dict create $data 0 $clock [set ${kind}::clock_open]]]
    set values [transient session $point/reference $sources $load [expr {$stop * 1e-9}] $measures $optional]
    set settled [dict create]
    foreach name [dict keys $guess] {
        if {[dict exists $values ${name}_delay]} {
            dict set settled $name [dict get $values ${name}_delay]
        }
    }
    set verdict [${kind}::verdicts $recipe $cycles $values $settled $vdd $point/reference]
    dict for {name works} $verdict {
        if {!$works} {
            tidal::fail "point $point: the $name case fails even $far ns from the edge"
        }
    }

    set searches [dict create]
    dict for {name value} $guess {
        dict set searches $name [search_for $recipe $value]
    }
    set trial [list constraint_trial $recipe $corner $kind $data_slew $clock_slew $far $measures $optional $settled $point]
    return [search_together session $point $searches $trial]
}

# Setup and hold of the data pin against the clock's closing edge (falling
# GATE, rising CLK) over the constraint slews, for a kind whose namespace
# gives clock_open, constraint_measures and verdicts.
proc tidal::char::constraint_searches {sessionName recipe corner results kind} {
    upvar 1 $sessionName session
    lassign [latch_names $recipe] data clock output
    set slews [dict get $recipe constraint_slews]
    set search [dict get $recipe search]
    set edge [expr {[set ${kind}::clock_open] ? "falling" : "rising"}]
    set guess [dict create]
    foreach name {setup_rise setup_fall hold_rise hold_fall} {
        dict set guess $name [expr {[dict get $search guess_ps] / 1000.0}]
    }

    # snake order, so that each point starts from its neighbour's result
    set order {}
    set row 0
    foreach data_slew $slews {
        set columns [expr {[incr row] % 2 ? $slews : [lreverse $slews]}]
        foreach clock_slew $columns {
            lappend order [list $data_slew $clock_slew]
        }
    }

    set found [dict create]
    foreach pair $order {
        lassign $pair data_slew clock_slew
        set point "constraint/[dict get $corner name]/$data=$data_slew/$clock=$clock_slew"
        dict for {name value} [constraint_point session $recipe $corner $kind $data_slew $clock_slew $guess $point] {
            dict set found $name $data_slew $clock_slew $value
            dict set guess $name $value
        }
    }

    set timing [dict get $results timing]
    foreach check {setup hold} {
        set entry [dict create pin $data related $clock type ${check}_$edge tables {}]
        foreach direction {rise fall} {
            set rows {}
            foreach data_slew $slews {
                set row {}
                foreach clock_slew $slews {
                    lappend row [dict get $found ${check}_$direction $data_slew $clock_slew]
                }
                lappend rows $row
            }
            dict set entry tables ${direction}_constraint $rows
        }
        lappend timing $entry
    }
    dict set results timing $timing
    return $results
}

# Pulse width of GATE high

# Per slew, two cycles: GATE pulses high with D already at the new level,
# once to store a 1 and once to store a 0. A wide pulse after each cycle
# passes D again, so that a cycle that failed leaves the next one its start.
proc tidal::char::latch::pulse_sequence {recipe slews load far widths} {
    lassign [tidal::char::latch_names $recipe] data clock output
    set events {}
    set cycles {}
    set longest [expr {[tcl::mathfunc::max {*}$slews] / $tidal::char::ramp_share}]
    set settle [tidal::char::spacing $recipe 0 $load]
    set time [expr {$longest + 0.5}]
    # close the latch on D = 0
    lappend events [list $time $clock [lindex $slews 0]]
    set time [expr {$time + $longest + $settle}]
    foreach slew $slews index {0 1} {
        set ramp [expr {$slew / $tidal::char::ramp_share}]
        foreach level {1 0} {
            set name "pulse${level}_$index"
            set width [dict get $widths $name]
            if {$width > $far || $width <= 0} {
                tidal::fail "the pulse width $width ns is outside (0, $far] ns"
            }
            lappend events [list $time $data $slew]
            set start [expr {$time + $ramp + $settle}]
            lappend events [list $start $clock $slew] [list [expr {$start + $width}] $clock $slew]
            set from [expr {$start - $ramp / 2 - 0.01}]
            set restore [expr {$start + $far + $ramp + $settle}]
            lappend events [list $restore $clock $slew] [list [expr {$restore + $far}] $clock $slew]
            dict set cycles $name [dict create from $from to [expr {$restore - $ramp / 2 - 0.02}] level $level start $start]
            set time [expr {$restore + $far + $ramp + $settle}]
        }
    }
    return [list $events $cycles $time]
}

# one round of the pulse searches: the four cycles at the given widths
proc tidal::char::latch::pulse_trial {recipe corner far measures optional settled point sessionName round widths} {
    upvar 1 $sessionName session
    lassign [tidal::char::latch_names $recipe] data clock output
    set vdd [dict get $corner vdd]
    set load [lindex [dict get $recipe loads] 0]
    dict for {name width} $widths {
        if {$width > $far || $width <= 0} {
            tidal::fail "point $point: the $name search left (0, $far] ns"
        }
    }
    lassign [pulse_sequence $recipe [dict get $recipe pulse_slews] $load $far $widths] events cycles stop
    set sources [tidal::char::sources $recipe $events $stop $vdd [dict create $data 0 $clock 1]]
    set values [tidal::char::transient session $point/$round $sources $load [expr {$stop * 1e-9}] $measures $optional]
    set verdict [dict create]
    dict for {name cycle} $cycles {
        set final [tidal::char::share [dict get $values ${name}_end] [dict get $cycle level] $vdd]
        dict set verdict $name [tidal::char::setup_works $final [dict get $values ${name}_delay] [dict get $settled $name] \
            [dict get $recipe search pushout] $point/$round]
    }
    return $verdict
}

proc tidal::char::latch_pulses {sessionName recipe corner results} {
    upvar 1 $sessionName session
    lassign [latch_names $recipe] data clock output
    set vdd [dict get $corner vdd]
    set slews [dict get $recipe pulse_slews]
    set load [lindex [dict get $recipe loads] 0]
    set q [string tolower $output]
    set far [expr {2.0 + 2 * [tcl::mathfunc::max {*}$slews] / $tidal::char::ramp_share}]
    set point "pulse/[dict get $corner name]/$clock"

    set widths [dict create]
    foreach index {0 1} {
        foreach level {1 0} {
            dict set widths pulse${level}_$index $far
        }
    }
    set measure_list {}
    lassign [latch::pulse_sequence $recipe $slews $load $far $widths] events cycles stop
    dict for {name cycle} $cycles {
        set level [dict get $cycle level]
        set from [expr {[dict get $cycle from] * 1e-9}]
        lappend measure_list [measure_at ${name}_end v($q) [expr {[dict get $cycle to] * 1e-9}]]
        lappend measure_list [measure_crossing ${name}_delay $q $level $from [expr {[dict get $cycle start] * 1e-9}] $vdd]
    }
    set optional [lmap name [dict keys $cycles] {string cat $name _delay}]
    set sources [sources $recipe $events $stop $vdd [dict create $data 0 $clock 1]]
    set values [transient session $point/reference $sources $load [expr {$stop * 1e-9}] $measure_list $optional]
    set settled [dict create]
    dict for {name cycle} $cycles {
        set final [share [dict get $values ${name}_end] [dict get $cycle level] $vdd]
        if {$final < 0.9 || [dict get $values ${name}_delay] < 0} {
            tidal::fail "point $point: the $name case fails with a pulse of $far ns"
        }
        dict set settled $name [dict get $values ${name}_delay]
    }

    set searches [dict create]
    foreach slew $slews index {0 1} {
        foreach level {1 0} {
            dict set searches pulse${level}_$index [search_for $recipe [expr {$slew / $tidal::char::ramp_share + 0.05}]]
        }
    }
    set trial [list latch::pulse_trial $recipe $corner $far $measure_list $optional $settled $point]
    set widths [search_together session $point $searches $trial]
    # a pulse narrower than its ramps never reaches the rails, so no pulse of
    # that slew is shorter than the ramp
    set row {}
    foreach slew $slews index {0 1} {
        lappend row [expr {max([dict get $widths pulse1_$index], [dict get $widths pulse0_$index], $slew / $tidal::char::ramp_share)}]
    }
    set timing [dict get $results timing]
    lappend timing [dict create pin $clock related $clock type min_pulse_width tables [dict create rise_constraint $row]]
    dict set results timing $timing
    return $results
}
