source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] compare.tcl]

set latch {
    bench compare_dlhq_ll_1
    cells {tidal_dlhq_ll_1 sg13g2_dlhq_1}
    states {d0_g0_q0 d0_g0_q1 d0_g1_q0 d1_g0_q0 d1_g0_q1 d1_g1_q1}
    whens {
        d0_g0_q0 !D&!GATE&!Q d0_g0_q1 !D&!GATE&Q d0_g1_q0 !D&GATE&!Q
        d1_g0_q0 D&!GATE&!Q d1_g0_q1 D&!GATE&Q d1_g1_q1 D&GATE&Q
    }
    arcs {dq_rise dq_fall gq_rise gq_fall}
    arc_tables {
        dq_rise {D combinational cell_rise}
        dq_fall {D combinational cell_fall}
        gq_rise {GATE rising_edge cell_rise}
        gq_fall {GATE rising_edge cell_fall}
    }
    output q
    kit_output Q
    slew_arc {GATE rising_edge}
    standin compare_standin.sp
}

# stand-in cells

set standin_cells {
    tidal_rint 1e3 tidal_rout 4e3 tidal_leak 100e-12 tidal_step -10e-12 tidal_rd 1e15 tidal_keep 1e-4 tidal_move 1
    kit_rint 1e3 kit_rout 1e3 kit_leak 200e-12 kit_step 20e-12 kit_rd 1e11 kit_keep 1e-4 kit_move 1
}

# the states whose printed leakage is not the stand-in's own, in pW
proc standin_misses {figures params} {
    set misses {}
    foreach state [dict get $::latch states] {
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

set good [tidal::read_file [case_file compare_good.log]]
set some {leak_pw kit_leak_pw leak_ratio delay_ratio}

# reading the log

test compare-1 {a whole log gives every figure once, and the worst arc} -body {
    set figures [read_figures $good [figure_names $latch]]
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
    set figures [read_figures $good [figure_names $latch]]
    list [headline_errors $latch $figures gq_rise_s1_l3] \
        [headline_errors $latch [dict replace $figures leak_pw 1.0 kit_leak_d0_g0_q0_pw 1000.0] gq_rise_s1_l3] \
        [headline_errors $latch [dict replace $figures kit_dq_fall_s2_l1_ps 1.0] gq_rise_s1_l3]
} -result {{} {{leak_pw is not the state d0_g1_q0} {kit_leak_pw is not the state d0_g0_q0} {leak_ratio is not leak_pw / kit_leak_pw}} {{the largest ratio is at dq_fall_s2_l1, not at gq_rise_s1_l3} {delay_ratio is not the ratio at dq_fall_s2_l1} {delay_ps is not the delay at dq_fall_s2_l1} {kit_delay_ps is not the delay at dq_fall_s2_l1}}}

# the bench's own control block on stand-in cells

test compare-12 {stand-ins with the cell's worst state first and its worst ratio at 0.3 pF} -body {
    set output [standin_run $latch first $standin_cells]
    set figures [read_figures $output [figure_names $latch]]
    set location [worst_location $output]
    list [standin_misses $figures $standin_cells] [headline_errors $latch $figures $location] \
        [worst_state $latch $figures leak] [worst_state $latch $figures kit_leak] [string match *_l3 $location]
} -result {{} {} d0_g0_q0 d1_g1_q1 1}

test compare-13 {stand-ins with the cell's worst state last and its worst ratio at 0.001 pF} -body {
    set params [dict merge $standin_cells {
        tidal_rint 2e4 tidal_rout 1e3 tidal_leak 50e-12 tidal_step 10e-12 tidal_rd 1e11
        kit_rout 2e3 kit_leak 260e-12 kit_step -20e-12 kit_rd 1e15
    }]
    set output [standin_run $latch last $params]
    set figures [read_figures $output [figure_names $latch]]
    set location [worst_location $output]
    list [standin_misses $figures $params] [headline_errors $latch $figures $location] \
        [worst_state $latch $figures leak] [worst_state $latch $figures kit_leak] [string match *_l1 $location]
} -result {{} {} d1_g1_q1 d0_g0_q0 1}

test compare-14 {copies that lose their state while GATE is low void the run} -body {
    set output [standin_run $latch unkept [dict merge $standin_cells {tidal_keep 0 kit_keep 0}]]
    list [lsort [regexp -all -inline -line {^Error: x\w+ lost its state} $output]] \
        [catch {read_figures $output [figure_names $latch]}]
} -result {{{Error: xkit_d0_g0_q0 lost its state} {Error: xkit_d0_g0_q1 lost its state} {Error: xkit_d1_g0_q0 lost its state} {Error: xkit_d1_g0_q1 lost its state} {Error: xleak_d0_g0_q0 lost its state} {Error: xleak_d0_g0_q1 lost its state} {Error: xleak_d1_g0_q0 lost its state} {Error: xleak_d1_g0_q1 lost its state}} 1}

test compare-15 {an output that never moves fails its measure, never reading 0} -body {
    set output [standin_run $latch stuck [dict merge $standin_cells {tidal_move 0}]]
    list [regexp -line {^\s*meas tran tidal .* failed!} $output] [regexp -line {^Error: measure\s+tidal\M} $output] \
        [catch {read_figures $output [figure_names $latch]}]
} -result {1 1 1}

test compare-16 {an output too slow to settle between edges voids the run} -body {
    set output [standin_run $latch slow [dict merge $standin_cells {tidal_rout 4e4}]]
    list [regexp -line {^Error: q_s3_l3 is at \S+ V at \S+ s, not settled$} $output] \
        [regexp -line {^Error: kit_q} $output] [catch {read_figures $output [figure_names $latch]}]
} -result {1 0 1}

# the bench through signoff, against the kit's Liberty

test compare-17 {the bench at tt and 25 C prints every figure once, its worst ones agreeing with the rest} -body {
    set figures [bench_figures $latch]
    headline_errors $latch $figures [worst_location [bench_log $latch]]
} -result {}

test compare-18 {the kit latch's leakage is within 20 % of the kit's Liberty in every state} -body {
    leakage_misses $latch [bench_figures $latch] [kit_cell $latch]
} -result {}

test compare-19 {the leakage check misses every state at twice and half the leakage} -body {
    set figures [bench_figures $latch]
    set cell [kit_cell $latch]
    list [llength [leakage_misses $latch [scaled $figures 2] $cell]] [llength [leakage_misses $latch [scaled $figures 0.5] $cell]]
} -result {6 6}

test compare-20 {the kit latch's delays are within the kit's tables on every arc at every point} -body {
    delay_misses $latch [bench_figures $latch] [kit_cell $latch]
} -result {}

test compare-21 {the delay check misses every point at twice and half the delay, and every arc with rise and fall swapped} -body {
    set figures [bench_figures $latch]
    set cell [kit_cell $latch]
    list [llength [delay_misses $latch [scaled $figures 2] $cell]] [llength [delay_misses $latch [scaled $figures 0.5] $cell]] \
        [missed_arcs [delay_misses $latch [swapped $figures] $cell]]
} -result {36 36 {dq_fall dq_rise gq_fall gq_rise}}

test compare-23 {the kit latch's Q slews at 0.3 pF are within its tables, and not with the edges swapped} -body {
    set figures [bench_figures $latch]
    set cell [kit_cell $latch]
    set swapped [dict merge $figures [dict create kit_q_rise_slew_ps [dict get $figures kit_q_fall_slew_ps] \
        kit_q_fall_slew_ps [dict get $figures kit_q_rise_slew_ps]]]
    list [slew_misses $latch $figures $cell] [llength [slew_misses $latch $swapped $cell]] \
        [llength [slew_misses $latch [scaled $figures 2] $cell]] [llength [slew_misses $latch [scaled $figures 0.5] $cell]]
} -result {{} 2 2 2}

# ngspice only warns of a nodeset on a net that the netlist lacks, so a net
# renamed in the schematic would leave its copies to the solver's own choice
test compare-24 {every nodeset of the bench names a net of the extracted netlists} -body {
    regexp -all -inline -line {^Warning : Nodeset on non-existent node.*$} [bench_log $latch]
} -result {}

# the bench against leak, two decks written apart

test compare-22 {every state of both cells in the bench is within 1 % of leak at tt and 25 C} -body {
    set figures [bench_figures $latch]
    set text [tidal::leak::compare tidal_dlhq_ll_1 [tidal::spice::corner tt] 25]
    set misses {}
    foreach line [lrange [split $text \n] 2 7] {
        lassign $line when cell kit
        set state [lindex [dict get $latch whens] [lsearch -exact [dict get $latch whens] $when]-1]
        foreach {name value} [list leak_${state}_pw $cell kit_leak_${state}_pw $kit] {
            if {abs([dict get $figures $name] / $value - 1) > 0.01} {
                lappend misses "$name [dict get $figures $name] against $value"
            }
        }
    }
    set misses
} -result {}

cleanupTests
