namespace eval tidal::hold {
    # the cell's searches and the kit cell's, by the prefix of their names
    variable sides {cell "" kit kit_}
    # the clock's ramp and every data ramp start at least this long after time zero, in ns
    variable lead 0.1
    # the clock's level before the edge that ends the data's window: a latch
    # closes on the falling GATE, a clock gate on the rising CLK
    variable clock_levels {latch 1 clock_gate 0}
}

# tclsh tidal.tcl hold [-corner tt,ss] [-temp 27,125] CELL ...
# tclsh tidal.tcl hold [-figure] -netlist FILE -header FILE [-dir DIR] CELL
proc tidal::hold::main {args} {
    set options [tidal::read_options hold $args]
    dict with options {}
    set corners [split $corner ,]
    set temps [tidal::temperatures hold $temp]
    if {$netlist eq "" && $header eq "" && ($figure || $dir ne "")} {
        tidal::fail "hold: -figure and -dir go with -netlist and -header"
    }
    set cells [tidal::cell_arguments {} $words]

    # the sign-off's form: its netlist and header, at the header's conditions
    if {$netlist ne "" || $header ne ""} {
        if {$netlist eq "" || $header eq ""} {
            tidal::fail "hold: -netlist and -header go together"
        }
        if {$corners ne "" || $temps ne ""} {
            tidal::fail "hold: with -header the corner and temperature are the header's"
        }
        if {[llength $cells] != 1} {
            tidal::fail "hold: -netlist takes one cell"
        }
        foreach file [list $netlist $header] {
            if {![file exists $file]} {
                tidal::fail "$file is missing"
            }
        }
        lassign [tidal::leak::header_conditions [tidal::read_file $header] $header] temp vdd
        if {$dir eq ""} {
            set dir [tidal::workdir hold [lindex $cells 0] header]
        }
        file mkdir $dir
        set netlist [file normalize $netlist]
        set text [bench [lindex $cells 0] ".include \"[file normalize $header]\"" [list $netlist] \
            [list $netlist $netlist] $vdd "$vdd V, $temp C" $dir $figure]
        tidal::write_file [file join $dir table.txt] "$text\n"
        puts $text
        return
    }

    if {$corners eq ""} {set corners {tt ss}}
    foreach cell $cells {
        foreach name $corners {
            set corner [tidal::spice::corner $name]
            foreach temp [expr {$temps eq "" ? [dict get $corner temp] : $temps}] {
                set kit [dict get [tidal::library::cell $cell] kit]
                set files [list [tidal::leak::extracted $cell] [tidal::leak::extracted $kit]]
                set dir [tidal::workdir hold $cell ${name}_$temp]
                set text [bench $cell [tidal::spice::header $corner $temp] $files $files \
                    [dict get $corner vdd] "$name, [dict get $corner vdd] V, $temp C" $dir 0]
                tidal::write_file [file join $dir table.txt] "$text\n"
                puts $text
            }
        }
    }
}

# cases

# The four pairs of the first and last constraint slew, for each data edge.
# Slew index 1 is the first slew and 2 the last, d for the data and g for
# the clock.
proc tidal::hold::cases {recipe} {
    set slews [dict get $recipe constraint_slews]
    set picked [list [lindex $slews 0] [lindex $slews end]]
    set cases [dict create]
    foreach edge {rise fall} {
        foreach data_slew $picked d {1 2} {
            foreach clock_slew $picked g {1 2} {
                set far [tidal::char::latch::far $data_slew $clock_slew]
                dict set cases ${edge}_d${d}_g$g [dict create edge [expr {$edge eq "rise"}] \
                    data_slew $data_slew clock_slew $clock_slew far $far]
            }
        }
    }
    return $cases
}

# search names: hold_CASE for the cell and kit_hold_CASE for the kit cell
proc tidal::hold::searches {cases} {
    variable sides
    set names [dict create]
    dict for {case entry} $cases {
        dict for {side prefix} $sides {
            dict set names ${prefix}hold_$case [list $case $side]
        }
    }
    return $names
}

# deck

# Every case holds one copy of each cell on a clock source of its own, and
# each copy has its own data source, so all searches share one transient.
proc tidal::hold::deck {title header includes cells ports pins recipe cases} {
    variable sides
    lassign [tidal::char::latch_names $recipe] data clock output
    set lines [list "* $title" $header ".param load=1f"]
    foreach file [lsort -unique $includes] {
        lappend lines ".include \"$file\""
    }
    lappend lines "vvdd vdd 0 {vdd}"
    dict for {case entry} $cases {
        set clock_node [string tolower $clock]_$case
        lappend lines "v$clock_node $clock_node 0 pwl(0 0 1 0)"
        dict for {side prefix} $sides {
            set nodes [dict create [string tolower [pin $pins $side $data]] [node $recipe data $case $side] \
                [string tolower [pin $pins $side $clock]] $clock_node \
                [string tolower [pin $pins $side $output]] [node $recipe output $case $side] vdd vdd vss 0]
            set connections {}
            foreach port [dict get $ports $side] {
                set name [string tolower $port]
                if {![dict exists $nodes $name]} {
                    tidal::fail "[dict get $cells $side] has the port $port, which the hold bench does not drive"
                }
                lappend connections [dict get $nodes $name]
            }
            set d [node $recipe data $case $side]
            lappend lines "x${side}_$case [join $connections] [dict get $cells $side]" \
                "v$d $d 0 pwl(0 0 1 0)" "c${side}_$case [node $recipe output $case $side] 0 {load}"
        }
    }
    lappend lines $tidal::char::transient_options .end
    return "[join $lines \n]\n"
}

# a pin of the recipe under the kit cell's own name, where it differs
proc tidal::hold::pin {pins side name} {
    if {$side eq "kit" && [dict exists $pins $name]} {
        return [dict get $pins $name]
    }
    return $name
}

proc tidal::hold::node {recipe pin case side} {
    return [string tolower [dict get $recipe $pin]]_${case}_$side
}

# trial

# One transient with every search at its offset, in ns from the 50 % point
# of the clock edge to that of the data edge. The clock switches at the
# same time in every case, late enough that every ramp starts after time
# zero, and stays until the transient ends. Returns the sources, the
# measurements, the stop time in s, each search's output level and the
# measurements that may find nothing.
proc tidal::hold::sequence {recipe cases offsets vdd} {
    variable lead
    variable clock_levels
    set names [searches $cases]
    set share $tidal::char::ramp_share
    set load [lindex [dict get $recipe loads] 0]
    set kind [dict get $recipe kind]
    set edge 0.0
    dict for {name offset} $offsets {
        set entry [dict get $cases [lindex [dict get $names $name] 0]]
        set edge [expr {max($edge, $lead + [dict get $entry clock_slew] / $share / 2,
            $lead + [dict get $entry data_slew] / $share / 2 - $offset)}]
    }
    set last $edge
    dict for {name offset} $offsets {
        set entry [dict get $cases [lindex [dict get $names $name] 0]]
        set last [expr {max($last, $edge + [dict get $entry clock_slew] / $share / 2,
            $edge + $offset + [dict get $entry data_slew] / $share / 2)}]
    }
    set stop [expr {($last + [tidal::char::spacing $recipe 0 $load]) * 1e-9}]
    set end [expr {$stop - 0.01e-9}]

    set sources [dict create]
    set measures {}
    set optional {}
    set levels [dict create]
    dict for {name offset} $offsets {
        lassign [dict get $names $name] case side
        set entry [dict get $cases $case]
        set clock_node [string tolower [dict get $recipe clock]]_$case
        dict set sources v$clock_node [tidal::char::pwl [dict get $clock_levels $kind] [list [list [expr {$edge * 1e-9}] \
            [expr {[dict get $entry clock_slew] * 1e-9}]]] 0 $vdd $stop]
        set rising [dict get $entry edge]
        set d [node $recipe data $case $side]
        dict set sources v$d [tidal::char::pwl [expr {!$rising}] [list [list [expr {($edge + $offset) * 1e-9}] \
            [expr {[dict get $entry data_slew] * 1e-9}]]] 0 $vdd $stop]
        # the level that the data had before the edge: Q keeps it, and GCLK
        # gives the whole pulse for a 1 and none for a 0
        set level [expr {!$rising}]
        set q [node $recipe output $case $side]
        lappend measures [tidal::char::measure_at end_$name v($q) $end]
        if {$kind eq "clock_gate" && $level} {
            # the pulse's rise delay, and its lowest point from where char
            # watches it
            set near [tidal::char::clock_gate::near $recipe $vdd]
            lappend measures [tidal::char::measure_delay delay_$name $clock_node 1 $q 1 0 $vdd] \
                [list near_$name "when v($q)=$near td=0 rise=1"] \
                [list dip_$name "min v($q) from=\$&near_$name to=[format %.6e $end]"]
            lappend optional delay_$name near_$name
        } else {
            lappend measures [tidal::char::measure_extreme peak_$name [expr {$level ? "min" : "max"}] v($q) 0 $end]
        }
        dict set levels $name $level
    }
    return [list $sources $measures $stop $levels $optional]
}

proc tidal::hold::trial {recipe cases vdd point sessionName round offsets} {
    upvar 1 $sessionName session
    lassign [sequence $recipe $cases $offsets $vdd] sources measures stop levels optional
    set load [lindex [dict get $recipe loads] 0]
    set values [tidal::char::transient session $point/$round $sources $load $stop $measures $optional]
    return [verdicts session $recipe $levels $values $vdd $point $round]
}

# Which searches work, from one transient's values. A clock gate's pulse is
# timed against its delay in the reference round, which the session keeps.
proc tidal::hold::verdicts {sessionName recipe levels values vdd point round} {
    upvar 1 $sessionName session
    set search [dict get $recipe search]
    set verdict [dict create]
    dict for {name level} $levels {
        set final [tidal::char::share [dict get $values end_$name] $level $vdd]
        if {![dict exists $values delay_$name]} {
            set glitch [expr {1.0 - [tidal::char::share [dict get $values peak_$name] $level $vdd]}]
            dict set verdict $name [tidal::char::hold_works $final $glitch [dict get $search glitch]]
            continue
        }
        set delay [dict get $values delay_$name]
        if {$round eq "reference"} {
            dict set session settled $name $delay
        } elseif {![dict exists $session settled $name]} {
            tidal::fail "point $point: $name has no settled delay"
        }
        set settled [dict get $session settled $name]
        dict set verdict $name [tidal::char::clock_gate::full_pulse [dict get $values end_$name] $delay $settled \
            [dict get $values dip_$name] $vdd $search $point/$round]
    }
    return $verdict
}

# A search that tries an offset outside its case's window has found no
# bracket there, and stops the bench.
proc tidal::hold::bounded {cases clock trial point sessionName round offsets} {
    upvar 1 $sessionName session
    set names [searches $cases]
    dict for {name offset} $offsets {
        set far [dict get $cases [lindex [dict get $names $name] 0] far]
        if {abs($offset) > $far} {
            tidal::fail "point $point: $name found no bracket within $far ns of the $clock edge"
        }
    }
    return [{*}$trial session $round $offsets]
}

# searches

# Every search of both cells steps together, one transient a round, after
# a reference transient with the data far after the clock edge in every case.
# Returns the passing value of each search.
proc tidal::hold::measure {sessionName recipe cases trial point} {
    upvar 1 $sessionName session
    lassign [tidal::char::latch_names $recipe] data clock
    set names [searches $cases]
    set offsets [dict create]
    dict for {name where} $names {
        dict set offsets $name [dict get $cases [lindex $where 0] far]
    }
    set verdict [{*}$trial session reference $offsets]
    dict for {name where} $names {
        if {![dict exists $verdict $name]} {
            tidal::fail "point $point: the reference gave no verdict for $name"
        }
        if {![dict get $verdict $name]} {
            tidal::fail "point $point: $name fails even with $data [dict get $offsets $name] ns after the $clock edge"
        }
    }
    set guess [expr {[dict get $recipe search guess_ps] / 1000.0}]
    set searches [dict create]
    dict for {name where} $names {
        dict set searches $name [tidal::char::search_for $recipe $guess]
    }
    return [tidal::char::search_together session $point $searches [list tidal::hold::bounded $cases $clock $trial $point]]
}

# The holds of one side as tables in the Liberty's form, one for each data
# edge, rows by data slew and columns by clock slew.
proc tidal::hold::tables {found side} {
    variable sides
    set prefix [dict get $sides $side]
    set tables [dict create]
    foreach edge {rise fall} {
        set rows {}
        foreach d {1 2} {
            set row {}
            foreach g {1 2} {
                set name ${prefix}hold_${edge}_d${d}_g$g
                if {![dict exists $found $name]} {
                    tidal::fail "no hold for $name"
                }
                lappend row [dict get $found $name]
            }
            lappend rows $row
        }
        dict set tables $edge $rows
    }
    return $tables
}

# The cell's hold less the kit cell's in every case, and the largest of
# them. The largest is a plain difference: it is negative when the cell's
# hold is earlier than the kit cell's in every case. Returns the case, the
# largest excess and every case's excess.
proc tidal::hold::excess {cell kit} {
    set excess [dict create]
    foreach edge {rise fall} {
        foreach table [list $cell $kit] side {cell kit} {
            if {![dict exists $table $edge]} {
                tidal::fail "the $side table has no $edge constraint"
            }
            set rows [dict get $table $edge]
            if {[llength $rows] != 2 || [llength [lindex $rows 0]] != 2 || [llength [lindex $rows 1]] != 2} {
                tidal::fail "the $side $edge table is not 2 by 2: $rows"
            }
            foreach row $rows {
                foreach value $row {
                    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                        tidal::fail "the $side $edge table holds '$value', not a number"
                    }
                }
            }
        }
        foreach d {1 2} {
            foreach g {1 2} {
                set own [lindex [dict get $cell $edge] $d-1 $g-1]
                set other [lindex [dict get $kit $edge] $d-1 $g-1]
                dict set excess ${edge}_d${d}_g$g [expr {$own - $other}]
            }
        }
    }
    set worst ""
    dict for {case value} $excess {
        if {$worst eq "" || $value > $largest} {
            set worst $case
            set largest $value
        }
    }
    return [list $worst $largest $excess]
}

# The searches, the table and, with figure, the figures as name = number.
# Nothing is returned for a search that fails, so a failed search prints
# no figure.
proc tidal::hold::run {sessionName recipe labels trial point figure} {
    upvar 1 $sessionName session
    lassign $labels cell kit conditions
    lassign [tidal::char::latch_names $recipe] data clock
    set cases [cases $recipe]
    set found [measure session $recipe $cases $trial $point]
    set own [tables $found cell]
    set other [tables $found kit]
    lassign [excess $own $other] worst largest differences

    set lines [list "$cell beside $kit at $conditions, hold in ns" \
        [format "%-12s %8s %10s %16s %16s %8s" case "$data slew" "$clock slew" $cell $kit excess]]
    dict for {case entry} $cases {
        lappend lines [format "%-12s %8s %10s %16.4f %16.4f %8.4f" $case [dict get $entry data_slew] \
            [dict get $entry clock_slew] [dict get $found hold_$case] [dict get $found kit_hold_$case] \
            [dict get $differences $case]]
    }
    lappend lines [format "largest excess %.4f ns at %s" $largest $worst]
    lappend lines "[dict get $session transients] transients in [format %.1f [dict get $session seconds]] s"
    if {$figure} {
        lappend lines [format "hold_excess_ns = %.4f" $largest]
        dict for {case entry} $cases {
            lappend lines [format "hold_%s_ns = %.4f" $case [dict get $found hold_$case]]
            lappend lines [format "kit_hold_%s_ns = %.4f" $case [dict get $found kit_hold_$case]]
        }
    }
    return [join $lines \n]
}

# One bench: the cell and its kit neighbour in one ngspice session. ports
# holds the netlists that give each cell's port order.
proc tidal::hold::bench {cell header includes port_files vdd conditions dir figure} {
    variable clock_levels
    set recipe [tidal::char::recipe $cell]
    if {![dict exists $clock_levels [dict get $recipe kind]]} {
        tidal::fail "hold knows latches and clock gates only, not $cell of kind '[dict get $recipe kind]'"
    }
    set neighbour [tidal::leak::neighbour $cell $recipe]
    set kit [dict get $neighbour cell]
    set cells [dict create cell $cell kit $kit]
    lassign $port_files cell_file kit_file
    set ports [dict create cell [tidal::leak::ports $cell_file $cell] kit [tidal::leak::ports $kit_file $kit]]
    set cases [cases $recipe]

    set deck [file join $dir hold.sp]
    tidal::write_file $deck [deck "$cell beside $kit, hold" $header $includes $cells $ports \
        [dict get $neighbour pins] $recipe $cases]
    tidal::write_file [file join $dir .spiceinit] [tidal::char::spiceinit]
    set point hold/[string map {" " "" , _} $conditions]
    set session [tidal::char::open_session $dir $deck]
    try {
        set text [run session $recipe [list $cell $kit $conditions] \
            [list tidal::hold::trial $recipe $cases $vdd $point] $point $figure]
    } finally {
        tidal::char::close_session session
    }
    return $text
}
