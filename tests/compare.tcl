# points in the bench's order, slew index outside
proc points {} {
    set points {}
    foreach slew {1 2 3} {
        foreach load {1 2 3} {
            lappend points s${slew}_l$load
        }
    }
    return $points
}

# A bench is described by a dict of:
#   bench       the bench's name, its deck benches/BENCH.sp
#   cells       the library's cell and the kit's
#   states      the leakage copies' names, in the bench's order
#   whens       pairs of state and the kit Liberty's when that covers it
#   arcs        the arcs' names, in the bench's order
#   arc_tables  each arc's related pin, timing type and table in the kit's Liberty
#   output      the output's name in the slew figures, kit_output its pin
#   slew_arc    the related pin and timing type of the slew tables
#   standin     the file of tests/cases that holds the stand-in cells
proc figure_names {spec} {
    set output [dict get $spec output]
    set names {leak_pw kit_leak_pw leak_ratio delay_ratio delay_ps kit_delay_ps}
    lappend names ${output}_rise_slew_ps ${output}_fall_slew_ps kit_${output}_rise_slew_ps kit_${output}_fall_slew_ps
    foreach state [dict get $spec states] {
        lappend names leak_${state}_pw kit_leak_${state}_pw
    }
    foreach point [points] {
        foreach arc [dict get $spec arcs] {
            lappend names ${arc}_${point}_ps kit_${arc}_${point}_ps
        }
    }
    return $names
}

# The figures NAMES of a bench log, each printed once as 'name = number'. A
# log with an error, a failed measure or no end of its control section fails.
proc read_figures {text names} {
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR)\y|^Warning from checkvalid|failed!\s*$} $line]} {
            error "the log holds '[string trim $line]'"
        }
    }
    if {![regexp -line {^Note: Simulation executed from \.control section\s*$} $text]} {
        error "the log ends before its control section does"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (.*)$} $line - name value] && $name in $names} {
            if {[dict exists $figures $name]} {
                error "$name is printed twice"
            }
            dict set figures $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$name is missing"
        }
        set value [dict get $figures $name]
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "$name is '$value', not a number"
        }
    }
    return $figures
}

proc worst_location {text} {
    set found [regexp -all -inline -line {^worst delay ratio at (\w+)\s*$} $text]
    if {[llength $found] != 2} {
        error "the log names the worst delay ratio [expr {[llength $found] / 2}] times"
    }
    return [lindex $found 1]
}

# The run log of one point of 'signoff sim'. A point whose run signoff voided
# fails.
proc signoff_log {output bench point} {
    if {![regexp -line {runs in (\S+)$} $output - runs]} {
        error "signoff names no folder of runs:\n$output"
    }
    set label "$bench $point: "
    set lines {}
    foreach line [split $output \n] {
        if {[string first $label $line] == 0} {
            lappend lines [string range $line [string length $label] end]
        }
    }
    if {[llength $lines] != 1} {
        error "signoff printed [llength $lines] lines for $bench $point"
    }
    set summary [lindex $lines 0]
    if {![regexp {^\w+=\S+(, \w+=\S+)*( and \d+ more)?$} $summary]} {
        error "signoff voided the run at $point: [string range $summary 0 200]"
    }
    return [file join $::root $runs $bench [regsub -all {[^\w.+-]} $point _] run.log]
}

# the name and value of the largest of a dict of numbers
proc largest {values} {
    if {[dict size $values] == 0} {
        error "no values"
    }
    set best ""
    dict for {name value} $values {
        if {$best eq "" || $value > $most} {
            set best $name
            set most $value
        }
    }
    return [list $best $most]
}

proc same {a b} {
    return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}]
}

proc worst_state {spec figures prefix} {
    set values [dict create]
    foreach state [dict get $spec states] {
        dict set values $state [dict get $figures ${prefix}_${state}_pw]
    }
    return [lindex [largest $values] 0]
}

# where the printed worst figures disagree with the figures by state and arc
proc headline_errors {spec figures location} {
    set errors {}
    foreach prefix {leak kit_leak} {
        set state [worst_state $spec $figures $prefix]
        if {![same [dict get $figures ${prefix}_pw] [dict get $figures ${prefix}_${state}_pw]]} {
            lappend errors "${prefix}_pw is not the state $state"
        }
    }
    if {![same [dict get $figures leak_ratio] [expr {[dict get $figures leak_pw] / [dict get $figures kit_leak_pw]}]]} {
        lappend errors "leak_ratio is not leak_pw / kit_leak_pw"
    }
    set ratios [dict create]
    foreach point [points] {
        foreach arc [dict get $spec arcs] {
            dict set ratios ${arc}_$point [expr {[dict get $figures ${arc}_${point}_ps] / [dict get $figures kit_${arc}_${point}_ps]}]
        }
    }
    lassign [largest $ratios] worst ratio
    if {$worst ne $location} {
        lappend errors "the largest ratio is at $worst, not at $location"
    }
    if {![same [dict get $figures delay_ratio] $ratio]} {
        lappend errors "delay_ratio is not the ratio at $worst"
    }
    foreach prefix {"" kit_} {
        if {![same [dict get $figures ${prefix}delay_ps] [dict get $figures ${prefix}${worst}_ps]]} {
            lappend errors "${prefix}delay_ps is not the delay at $worst"
        }
    }
    return $errors
}

# text with one string replaced, which must be there
proc variant {text from to} {
    set at [string first $from $text]
    if {$at < 0} {
        error "no '$from' to replace"
    }
    return [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}

proc bench_deck {spec} {
    return [file join $::root benches [dict get $spec bench].sp]
}

# the bench on the stand-in cells at 1.2 V, in a folder of its own
proc standin_run {spec name params} {
    set dir [makeDirectory standin_[dict get $spec bench]_$name]
    tidal::write_file [file join $dir .spiceinit] "set num_threads=1\nset norefvalue\nset numdgt=10\n"
    set deck "compare bench on stand-in cells, $name\n.param vdd=1.2\n"
    dict for {key value} $params {
        append deck ".param $key=$value\n"
    }
    append deck ".include \"[case_file [dict get $spec standin]]\"\n"
    append deck [join [lrange [split [tidal::read_file [bench_deck $spec]] \n] 1 end] \n]
    tidal::write_file [file join $dir standin.sp] $deck
    set here [pwd]
    cd $dir
    try {
        return [lindex [tool ngspice -b standin.sp] 1]
    } finally {
        cd $here
    }
}

# the kit's Liberty

proc kit_cell {spec} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set top [tidal::liberty::parse [tidal::read_file $file] $file]
    foreach {name unit} {time_unit 1ns leakage_power_unit 1pW} {
        if {[tidal::liberty::attribute $top $name $file] ne $unit} {
            error "$file has a $name other than $unit"
        }
    }
    if {[tidal::liberty::attribute $top capacitive_load_unit $file] ne {1 pf}} {
        error "$file has a capacitive_load_unit other than 1 pF"
    }
    return [liberty_cell $top [lindex [dict get $spec cells] 1] $file]
}

# a timing group's type; Liberty takes one that is not written as combinational
proc timing_type {timing where} {
    if {"timing_type" ni [dict keys [dict get $timing attributes]]} {
        return combinational
    }
    return [tidal::liberty::attribute $timing timing_type $where]
}

# a delay table of the kit cell's output as a list of slews, loads and rows
proc kit_table {spec cell related type name} {
    set kit [lindex [dict get $spec cells] 1]
    set output [dict get $spec kit_output]
    foreach pin [tidal::liberty::groups $cell pin] {
        if {[dict get $pin args] ne $output} continue
        foreach timing [tidal::liberty::groups $pin timing] {
            if {[tidal::liberty::attribute $timing related_pin $output] ne $related
                    || [timing_type $timing $output] ne $type} continue
            set tables [tidal::liberty::groups $timing $name]
            if {[llength $tables] != 1} {
                error "$kit has [llength $tables] $name tables of $output from $related ($type)"
            }
            set table [lindex $tables 0]
            set axes [lmap key {index_1 index_2} {
                string map {, " "} [lindex [tidal::liberty::attribute $table $key $name] 0]
            }]
            set rows [lmap row [tidal::liberty::attribute $table values $name] {string map {, " "} $row}]
            return [list {*}$axes $rows]
        }
    }
    error "$kit has no $name table of $output from $related ($type)"
}

proc grid_index {axis value} {
    set index [lsearch -exact [lmap entry $axis {expr {abs($entry - $value) < 1e-9}}] 1]
    if {$index < 0} {
        error "$value is not a grid point of ($axis)"
    }
    return $index
}

proc table_entry {table slew load} {
    lassign $table slews loads rows
    return [lindex $rows [grid_index $slews $slew] [grid_index $loads $load]]
}

# the bench's slews in ns and loads in pF
proc deck_points {spec} {
    set text [tidal::read_file [bench_deck $spec]]
    set found {}
    foreach kind {slew load} unit {1e-9 1e-12} {
        set values {}
        foreach index {1 2 3} {
            if {![regexp "\\m${kind}_$index=(\[0-9.\]+)(\[pn\])" $text - number prefix]} {
                error "the bench has no ${kind}_$index"
            }
            lappend values [expr {$number * [dict get {p 1e-12 n 1e-9} $prefix] / $unit}]
        }
        lappend found $values
    }
    return $found
}

# The benches read the kit latch's leakage 8 to 11 % below its Liberty and the
# kit clock gate's 6 to 10 % below its own, and a factor of 2 is at least 50 %
# off, so 20 % is held.
proc leakage_misses {spec figures cell} {
    set stated [liberty_leakage $cell]
    set misses {}
    foreach {state when} [dict get $spec whens] {
        if {![dict exists $stated $when]} {
            error "[lindex [dict get $spec cells] 1] has no leakage when \"$when\""
        }
        set bench [dict get $figures kit_leak_${state}_pw]
        if {abs($bench / [dict get $stated $when] - 1) > 0.2} {
            lappend misses [format "%s %.1f %.1f" $state $bench [dict get $stated $when]]
        }
    }
    return $misses
}

# Every point is held to 20 %, which a factor of 2 misses by far, because the
# latch's GATE arcs read up to 13 % above the tables at the slowest slew and
# the extracted clock gate's arcs up to 14 % below them at the fastest slew and
# the lightest load. At 0.3 pF the tables' rise is 16 to 25 % above their fall on
# every arc of both cells and the benches are within 5 %, so those points are
# held to 8 %, which a swapped edge misses. At the lighter loads rise and fall
# differ by 2 to 24 %, too little to tell apart within 20 %.
proc delay_misses {spec figures cell} {
    lassign [deck_points $spec] slews loads
    set misses {}
    foreach arc [dict get $spec arcs] {
        set table [kit_table $spec $cell {*}[dict get $spec arc_tables $arc]]
        foreach slew $slews s {1 2 3} {
            foreach load $loads l {1 2 3} {
                set stated [expr {1000 * [table_entry $table $slew $load]}]
                set bench [dict get $figures kit_${arc}_s${s}_l${l}_ps]
                set tolerance [expr {$l == 3 ? 0.08 : 0.2}]
                if {abs($bench / $stated - 1) > $tolerance} {
                    lappend misses [format "%s_s%d_l%d %.1f %.1f" $arc $s $l $bench $stated]
                }
            }
        }
    }
    return $misses
}

# The kit cells' output slews at 0.0186 ns and 0.3 pF read within 1 % of
# their tables at tt, where the rise is 35 % (latch) and 34 % (clock gate)
# slower than the fall, so 10 % is held and a swapped edge misses both.
proc slew_misses {spec figures cell} {
    lassign [deck_points $spec] slews loads
    set output [dict get $spec output]
    set misses {}
    foreach edge {rise fall} {
        set table [kit_table $spec $cell {*}[dict get $spec slew_arc] ${edge}_transition]
        set stated [expr {1000 * [table_entry $table [lindex $slews 0] [lindex $loads 2]]}]
        set bench [dict get $figures kit_${output}_${edge}_slew_ps]
        if {abs($bench / $stated - 1) > 0.1} {
            lappend misses [format "%s %.1f %.1f" $edge $bench $stated]
        }
    }
    return $misses
}

# The bench at tt and 25 C through signoff, run once for each set of options
# (none for the extracted netlists, --schematic for the schematics). signoff
# sim exits 1 while a row is missed, so its status says nothing of the run.
proc bench_log {spec args} {
    set key [list [dict get $spec bench] {*}$args]
    if {[info exists ::bench_failures($key)]} {
        error $::bench_failures($key)
    }
    if {[info exists ::bench_texts($key)]} {
        return $::bench_texts($key)
    }
    set bench [dict get $spec bench]
    try {
        if {[auto_execok signoff] eq ""} {
            error "signoff is not on PATH, so the bench cannot run"
        }
        if {"--schematic" ni $args} {
            foreach cell [dict get $spec cells] {
                set netlist [file join $::root build extracted $cell.spice]
                if {![file exists $netlist]} {
                    error "$netlist is missing, so the bench cannot run"
                }
            }
        }
        set here [pwd]
        cd $::root
        try {
            set output [lindex [tool signoff sim signoff/central.toml $bench --corner tt --at temp=25 {*}$args] 1]
        } finally {
            cd $here
        }
        set ::bench_texts($key) [tidal::read_file [signoff_log $output $bench "tt temp=25.0"]]
    } on error {message} {
        set ::bench_failures($key) $message
        error $message
    }
    return $::bench_texts($key)
}

proc bench_figures {spec args} {
    return [read_figures [bench_log $spec {*}$args] [figure_names $spec]]
}

# scaled figures, and figures with each arc's rise and fall swapped
proc scaled {figures factor} {
    return [dict map {name value} $figures {expr {$factor * $value}}]
}

proc swapped {figures} {
    set result $figures
    foreach {one other} {rise fall fall rise} {
        foreach name [dict keys $figures *_${one}_*] {
            dict set result $name [dict get $figures [string map [list _${one}_ _${other}_] $name]]
        }
    }
    return $result
}

proc missed_arcs {misses} {
    return [lsort -unique [lmap miss $misses {regsub {_s\d_l\d .*} $miss {}}]]
}
