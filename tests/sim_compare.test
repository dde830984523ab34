source [file join [file dirname [info script]] common.tcl]

set bench [file join $root benches compare_dlhq_ll_1.sp]
set states {d0_g0_q0 d0_g0_q1 d0_g1_q0 d1_g0_q0 d1_g0_q1 d1_g1_q1}
set whens {
    d0_g0_q0 !D&!GATE&!Q d0_g0_q1 !D&!GATE&Q d0_g1_q0 !D&GATE&!Q
    d1_g0_q0 D&!GATE&!Q d1_g0_q1 D&!GATE&Q d1_g1_q1 D&GATE&Q
}
set arcs {dq_rise dq_fall gq_rise gq_fall}

# related pin, timing type and table of each arc in the kit's Liberty
set arc_tables {
    dq_rise {D combinational cell_rise}
    dq_fall {D combinational cell_fall}
    gq_rise {GATE rising_edge cell_rise}
    gq_fall {GATE rising_edge cell_fall}
}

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

proc figure_names {} {
    set names {leak_pw kit_leak_pw leak_ratio delay_ratio delay_ps kit_delay_ps
        q_rise_slew_ps q_fall_slew_ps kit_q_rise_slew_ps kit_q_fall_slew_ps}
    foreach state $::states {
        lappend names leak_${state}_pw kit_leak_${state}_pw
    }
    foreach point [points] {
        foreach arc $::arcs {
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

proc worst_state {figures prefix} {
    set values [dict create]
    foreach state $::states {
        dict set values $state [dict get $figures ${prefix}_${state}_pw]
    }
    return [lindex [largest $values] 0]
}

# where the printed worst figures disagree with the figures by state and arc
proc headline_errors {figures location} {
    set errors {}
    foreach prefix {leak kit_leak} {
        set state [worst_state $figures $prefix]
        if {![same [dict get $figures ${prefix}_pw] [dict get $figures ${prefix}_${state}_pw]]} {
            lappend errors "${prefix}_pw is not the state $state"
        }
    }
    if {![same [dict get $figures leak_ratio] [expr {[dict get $figures leak_pw] / [dict get $figures kit_leak_pw]}]]} {
        lappend errors "leak_ratio is not leak_pw / kit_leak_pw"
    }
    set ratios [dict create]
    foreach point [points] {
        foreach arc $::arcs {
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

# stand-in cells

set standin_cells {
    tidal_rint 1e3 tidal_rout 4e3 tidal_leak 100e-12 tidal_step -10e-12 tidal_rd 1e15 tidal_keep 1e-4 tidal_move 1
    kit_rint 1e3 kit_rout 1e3 kit_leak 200e-12 kit_step 20e-12 kit_rd 1e11 kit_keep 1e-4 kit_move 1
}

# the bench on the stand-in cells at 1.2 V, in a folder of its own
proc standin_run {name params} {
    set dir [makeDirectory standin_$name]
    tidal::write_file [file join $dir .spiceinit] "set num_threads=1\nset norefvalue\nset numdgt=10\n"
    set deck "compare bench on stand-in cells, $name\n.param vdd=1.2\n"
    dict for {key value} $params {
        append deck ".param $key=$value\n"
    }
    append deck ".include \"[case_file compare_standin.sp]\"\n"
    append deck [join [lrange [split [tidal::read_file $::bench] \n] 1 end] \n]
    tidal::write_file [file join $dir standin.sp] $deck
    set here [pwd]
    cd $dir
    try {
        return [lindex [tool ngspice -b standin.sp] 1]
    } finally {
        cd $here
    }
}

# the states whose printed leakage is not the stand-in's own, in pW
proc standin_misses {figures params} {
    set misses {}
    foreach state $::states {
        regexp {d(\d)_g(\d)_q(\d)} $state - d g q
        foreach cell {tidal kit} prefix {leak kit_leak} {
            set current [expr {[dict get $params ${cell}_leak] + [dict get $params ${cell}_step] * ($d + $g + $q)}]
            set expected [expr {1e12 * (1.2 * $current + $d * 1.2 * 1.2 / [dict get $params ${cell}_rd])}]
            set printed [dict get $figures ${prefix}_${state}_pw]
            if {abs($printed / $expected - 1) > 1e-4} {
                lappend misses "${prefix}_$state $printed $expected"
            }
        }
    }
    return $misses
}

# the kit's Liberty

proc kit_cell {} {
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
    return [liberty_cell $top sg13g2_dlhq_1 $file]
}

# a delay table of Q as a list of slews, loads and rows
proc kit_table {cell related type name} {
    foreach pin [tidal::liberty::groups $cell pin] {
        if {[dict get $pin args] ne "Q"} continue
        foreach timing [tidal::liberty::groups $pin timing] {
            if {[tidal::liberty::attribute $timing related_pin Q] ne $related
                    || [tidal::liberty::attribute $timing timing_type Q] ne $type} continue
            set tables [tidal::liberty::groups $timing $name]
            if {[llength $tables] != 1} {
                error "sg13g2_dlhq_1 has [llength $tables] $name tables of Q from $related ($type)"
            }
            set table [lindex $tables 0]
            set axes [lmap key {index_1 index_2} {
                string map {, " "} [lindex [tidal::liberty::attribute $table $key $name] 0]
            }]
            set rows [lmap row [tidal::liberty::attribute $table values $name] {string map {, " "} $row}]
            return [list {*}$axes $rows]
        }
    }
    error "sg13g2_dlhq_1 has no $name table of Q from $related ($type)"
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
proc deck_points {} {
    set text [tidal::read_file $::bench]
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

# The bench reads the kit latch's leakage 8 to 11 % below its Liberty, and a
# factor of 2 is at least 50 % off, so 20 % is held.
proc leakage_misses {figures cell} {
    set stated [liberty_leakage $cell]
    set misses {}
    foreach {state when} $::whens {
        set bench [dict get $figures kit_leak_${state}_pw]
        if {abs($bench / [dict get $stated $when] - 1) > 0.2} {
            lappend misses [format "%s %.1f %.1f" $state $bench [dict get $stated $when]]
        }
    }
    return $misses
}

# Every point is held to 20 %, which a factor of 2 misses by far, because the
# GATE arcs read up to 13 % above the tables at the slowest slew. At 0.3 pF
# the tables' rise is 17 to 23 % above their fall on every arc and the bench
# is within 5 %, so those points are held to 8 %, which a swapped edge misses.
# At the lighter loads rise and fall differ by 3 to 18 %, too little to tell
# apart within 20 %.
proc delay_misses {figures cell} {
    lassign [deck_points] slews loads
    set misses {}
    foreach arc $::arcs {
        set table [kit_table $cell {*}[dict get $::arc_tables $arc]]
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

# The bench at tt and 25 C through signoff, run once for the file. signoff
# sim exits 1 while a row is missed, so its status says nothing of the run.
proc bench_log {} {
    if {[info exists ::bench_failure]} {
        error $::bench_failure
    }
    if {[info exists ::bench_text]} {
        return $::bench_text
    }
    try {
        if {[auto_execok signoff] eq ""} {
            error "signoff is not on PATH, so the bench cannot run"
        }
        foreach cell {tidal_dlhq_ll_1 sg13g2_dlhq_1} {
            set netlist [file join $::root build extracted $cell.spice]
            if {![file exists $netlist]} {
                error "$netlist is missing, so the bench cannot run"
            }
        }
        set here [pwd]
        cd $::root
        try {
            set output [lindex [tool signoff sim signoff/central.toml compare_dlhq_ll_1 --corner tt --at temp=25] 1]
        } finally {
            cd $here
        }
        set ::bench_text [tidal::read_file [signoff_log $output compare_dlhq_ll_1 "tt temp=25.0"]]
    } on error {message} {
        set ::bench_failure $message
        error $message
    }
    return $::bench_text
}

proc bench_figures {} {
    return [read_figures [bench_log] [figure_names]]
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

set good [tidal::read_file [case_file compare_good.log]]
set some {leak_pw kit_leak_pw leak_ratio delay_ratio}

# reading the log

test compare-1 {a whole log gives every figure once, and the worst arc} -body {
    set figures [read_figures $good [figure_names]]
    list [dict size $figures] [dict get $figures leak_ratio] [worst_location $good]
} -result {94 2.8461682923e-01 gq_rise_s1_l3}

test compare-2 {a missing figure fails} -body {
    read_figures [variant $good "delay_ratio = " "delay_rate = "] $some
} -returnCodes error -result {delay_ratio is missing}

test compare-3 {a garbled figure fails} -body {
    read_figures [variant $good "leak_ratio = 2.8461682923e-01" "leak_ratio = 2.8461682923e-0l"] $some
} -returnCodes error -result {leak_ratio is '2.8461682923e-0l', not a number}

test compare-4 {a figure that is not a number fails} -body {
    set found {}
    foreach value {nan -inf "" 0x1F} {
        lappend found [catch {read_figures [variant $good "delay_ratio = 2.6297374411e+00" "delay_ratio = $value"] $some} message] $message
    }
    set found
} -result {1 {delay_ratio is 'nan', not a number} 1 {delay_ratio is '-inf', not a number} 1 {delay_ratio is '', not a number} 1 {delay_ratio is '0x1F', not a number}}

test compare-5 {a figure printed twice fails} -body {
    read_figures [variant $good "Note: Simulation executed" "leak_pw = 1.0e+02\nNote: Simulation executed"] $some
} -returnCodes error -result {leak_pw is printed twice}

test compare-6 {a log with a failed measure fails} -body {
    read_figures [variant $good "delay_ratio = " "Error: measure  tidal  trig(TARG) : out of interval\ndelay_ratio = "] $some
} -returnCodes error -result {the log holds 'Error: measure  tidal  trig(TARG) : out of interval'}

test compare-7 {a log cut off in a figure fails} -body {
    set at [string first "kit_dq_fall_s3_l2_ps = 5.43" $good]
    read_figures [string range $good 0 [expr {$at + 25}]] $some
} -returnCodes error -result {the log ends before its control section does}

test compare-8 {a log without the worst arc, or with it twice, fails} -body {
    set line "worst delay ratio at gq_rise_s1_l3\n"
    list [catch {worst_location [variant $good $line ""]} message] $message \
        [catch {worst_location [variant $good $line $line$line]} message] $message
} -result {1 {the log names the worst delay ratio 0 times} 1 {the log names the worst delay ratio 2 times}}

test compare-9 {signoff's output gives the run log, and a voided run fails} -body {
    set log [signoff_log [tidal::read_file [case_file compare_signoff_good.txt]] compare_dlhq_ll_1 "tt temp=25.0"]
    list [string range $log [string length $root] end] \
        [catch {signoff_log [tidal::read_file [case_file compare_signoff_void.txt]] compare_dlhq_ll_1 "tt temp=27.0"} message] \
        [string range $message 0 46] \
        [catch {signoff_log [tidal::read_file [case_file compare_signoff_good.txt]] compare_dlhq_ll_1 "ss temp=25.0"} message] $message
} -result {/build/signoff/central.sim.compare_dlhq_ll_1/spec/compare_dlhq_ll_1/tt_temp_25.0/run.log 1 {signoff voided the run at tt temp=27.0: ngspice} 1 {signoff printed 0 lines for compare_dlhq_ll_1 ss temp=25.0}}

test compare-10 {the largest value is found in either order} -body {
    list [largest {a 1.5 b 2.5 c 0.5}] [largest {c 0.5 b 2.5 a 1.5}] [largest {b 2.5 a 1.5}] [largest {a -3 b -2}]
} -result {{b 2.5} {b 2.5} {b 2.5} {b -2}}

test compare-11 {printed worst figures that disagree with the figures by state and arc are caught} -body {
    set figures [read_figures $good [figure_names]]
    list [headline_errors $figures gq_rise_s1_l3] \
        [headline_errors [dict replace $figures leak_pw 1.0 kit_leak_d0_g0_q0_pw 1000.0] gq_rise_s1_l3] \
        [headline_errors [dict replace $figures kit_dq_fall_s2_l1_ps 1.0] gq_rise_s1_l3]
} -result {{} {{leak_pw is not the state d0_g1_q0} {kit_leak_pw is not the state d0_g0_q0} {leak_ratio is not leak_pw / kit_leak_pw}} {{the largest ratio is at dq_fall_s2_l1, not at gq_rise_s1_l3} {delay_ratio is not the ratio at dq_fall_s2_l1} {delay_ps is not the delay at dq_fall_s2_l1} {kit_delay_ps is not the delay at dq_fall_s2_l1}}}

# the bench's own control block on stand-in cells

test compare-12 {stand-ins with the cell's worst state first and its worst ratio at 0.3 pF} -body {
    set output [standin_run first $standin_cells]
    set figures [read_figures $output [figure_names]]
    set location [worst_location $output]
    list [standin_misses $figures $standin_cells] [headline_errors $figures $location] \
        [worst_state $figures leak] [worst_state $figures kit_leak] [string match *_l3 $location]
} -result {{} {} d0_g0_q0 d1_g1_q1 1}

test compare-13 {stand-ins with the cell's worst state last and its worst ratio at 0.001 pF} -body {
    set params [dict merge $standin_cells {
        tidal_rint 2e4 tidal_rout 1e3 tidal_leak 50e-12 tidal_step 10e-12 tidal_rd 1e11
        kit_rout 2e3 kit_leak 260e-12 kit_step -20e-12 kit_rd 1e15
    }]
    set output [standin_run last $params]
    set figures [read_figures $output [figure_names]]
    set location [worst_location $output]
    list [standin_misses $figures $params] [headline_errors $figures $location] \
        [worst_state $figures leak] [worst_state $figures kit_leak] [string match *_l1 $location]
} -result {{} {} d1_g1_q1 d0_g0_q0 1}

test compare-14 {copies that lose their state while GATE is low void the run} -body {
    set output [standin_run unkept [dict merge $standin_cells {tidal_keep 0 kit_keep 0}]]
    list [lsort [regexp -all -inline -line {^Error: x\w+ lost its state} $output]] \
        [catch {read_figures $output [figure_names]}]
} -result {{{Error: xkit_d0_g0_q0 lost its state} {Error: xkit_d0_g0_q1 lost its state} {Error: xkit_d1_g0_q0 lost its state} {Error: xkit_d1_g0_q1 lost its state} {Error: xleak_d0_g0_q0 lost its state} {Error: xleak_d0_g0_q1 lost its state} {Error: xleak_d1_g0_q0 lost its state} {Error: xleak_d1_g0_q1 lost its state}} 1}

test compare-15 {an output that never moves fails its measure, never reading 0} -body {
    set output [standin_run stuck [dict merge $standin_cells {tidal_move 0}]]
    list [regexp -line {^\s*meas tran tidal .* failed!} $output] [regexp -line {^Error: measure\s+tidal\M} $output] \
        [catch {read_figures $output [figure_names]}]
} -result {1 1 1}

test compare-16 {an output too slow to settle between edges voids the run} -body {
    set output [standin_run slow [dict merge $standin_cells {tidal_rout 4e4}]]
    list [regexp -line {^Error: q_s3_l3 is at \S+ V at \S+ s, not settled$} $output] \
        [regexp -line {^Error: kit_q} $output] [catch {read_figures $output [figure_names]}]
} -result {1 0 1}

# the bench through signoff, against the kit's Liberty

test compare-17 {the bench at tt and 25 C prints every figure once, its worst ones agreeing with the rest} -body {
    set figures [bench_figures]
    headline_errors $figures [worst_location [bench_log]]
} -result {}

test compare-18 {the kit latch's leakage is within 20 % of the kit's Liberty in every state} -body {
    leakage_misses [bench_figures] [kit_cell]
} -result {}

test compare-19 {the leakage check misses every state at twice and half the leakage} -body {
    set figures [bench_figures]
    set cell [kit_cell]
    list [llength [leakage_misses [scaled $figures 2] $cell]] [llength [leakage_misses [scaled $figures 0.5] $cell]]
} -result {6 6}

test compare-20 {the kit latch's delays are within the kit's tables on every arc at every point} -body {
    delay_misses [bench_figures] [kit_cell]
} -result {}

test compare-21 {the delay check misses every point at twice and half the delay, and every arc with rise and fall swapped} -body {
    set figures [bench_figures]
    set cell [kit_cell]
    list [llength [delay_misses [scaled $figures 2] $cell]] [llength [delay_misses [scaled $figures 0.5] $cell]] \
        [missed_arcs [delay_misses [swapped $figures] $cell]]
} -result {36 36 {dq_fall dq_rise gq_fall gq_rise}}

# The kit latch's Q slews at 0.0186 ns and 0.3 pF read within 1 % of its
# tables at tt, where its rise is 35 % slower than its fall, so 10 % is held
# and a swapped edge misses both.
proc slew_misses {figures cell} {
    lassign [deck_points] slews loads
    set misses {}
    foreach edge {rise fall} {
        set table [kit_table $cell GATE rising_edge ${edge}_transition]
        set stated [expr {1000 * [table_entry $table [lindex $slews 0] [lindex $loads 2]]}]
        set bench [dict get $figures kit_q_${edge}_slew_ps]
        if {abs($bench / $stated - 1) > 0.1} {
            lappend misses [format "%s %.1f %.1f" $edge $bench $stated]
        }
    }
    return $misses
}

test compare-23 {the kit latch's Q slews at 0.3 pF are within its tables, and not with the edges swapped} -body {
    set figures [bench_figures]
    set cell [kit_cell]
    set swapped [dict merge $figures [dict create kit_q_rise_slew_ps [dict get $figures kit_q_fall_slew_ps] \
        kit_q_fall_slew_ps [dict get $figures kit_q_rise_slew_ps]]]
    list [slew_misses $figures $cell] [llength [slew_misses $swapped $cell]] \
        [llength [slew_misses [scaled $figures 2] $cell]] [llength [slew_misses [scaled $figures 0.5] $cell]]
} -result {{} 2 2 2}

# ngspice only warns of a nodeset on a net that the netlist lacks, so a net
# renamed in the schematic would leave its copies to the solver's own choice
test compare-24 {every nodeset of the bench names a net of the extracted netlists} -body {
    regexp -all -inline -line {^Warning : Nodeset on non-existent node.*$} [bench_log]
} -result {}

# the bench against leak, two decks written apart

test compare-22 {every state of both cells in the bench is within 1 % of leak at tt and 25 C} -body {
    set figures [bench_figures]
    set text [tidal::leak::compare tidal_dlhq_ll_1 [tidal::spice::corner tt] 25]
    set misses {}
    foreach line [lrange [split $text \n] 2 7] {
        lassign $line when cell kit
        set state [lindex $::whens [lsearch -exact $::whens $when]-1]
        foreach {name value} [list leak_${state}_pw $cell kit_leak_${state}_pw $kit] {
            if {abs([dict get $figures $name] / $value - 1) > 0.01} {
                lappend misses "$name [dict get $figures $name] against $value"
            }
        }
    }
    set misses
} -result {}

cleanupTests
