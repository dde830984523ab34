source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] compare.tcl]

# CLK to GCLK is the kit clock gate's one delay arc. Its Liberty gives the
# leakage of three states of CLK, GATE and GCLK, and !GATE&!GCLK covers both of
# the bench's states with E and GCLK low.
set gate {
    bench compare_icg_ll_2
    cells {tidal_icg_ll_2 sg13g2_lgcp_1}
    states {c0_e0_q0 c0_e1_q1 c1_e0_q0 c1_e0_q1 c1_e1_q0 c1_e1_q1}
    whens {
        c0_e0_q0 !GATE&!GCLK c1_e0_q0 !GATE&!GCLK
        c0_e1_q1 !CLK&GATE&!GCLK c1_e1_q1 CLK&GATE&GCLK
    }
    arcs {clk_gclk_rise clk_gclk_fall}
    arc_tables {
        clk_gclk_rise {CLK combinational cell_rise}
        clk_gclk_fall {CLK combinational cell_fall}
    }
    output gclk
    kit_output GCLK
    slew_arc {CLK combinational}
    standin compare_icg_standin.sp
}

# stand-in cells

set standin_cells {
    tidal_rint 1e3 tidal_rout 4e3 tidal_leak 100e-12 tidal_step -10e-12 tidal_re 1e15 tidal_rc 1e15 tidal_keep 1e-4 tidal_move 1
    kit_rint 1e3 kit_rout 1e3 kit_leak 200e-12 kit_step 20e-12 kit_re 1e11 kit_rc 1e11 kit_keep 1e-4 kit_move 1
}

# the states whose printed leakage is not the stand-in's own, in pW
proc standin_misses {figures params} {
    set misses {}
    foreach state [dict get $::gate states] {
        regexp {c(\d)_e(\d)_q(\d)} $state - c e q
        foreach cell {tidal kit} prefix {leak kit_leak} {
            set current [expr {[dict get $params ${cell}_leak] + [dict get $params ${cell}_step] * ($c + $e + $q)}]
            set inputs [expr {$e * 1.2 * 1.2 / [dict get $params ${cell}_re] + $c * 1.2 * 1.2 / [dict get $params ${cell}_rc]}]
            set expected [expr {1e12 * (1.2 * $current + $inputs)}]
            set printed [dict get $figures ${prefix}_${state}_pw]
            if {abs($printed / $expected - 1) > 1e-4} {
                lappend misses "${prefix}_$state $printed $expected"
            }
        }
    }
    return $misses
}

# A when of leak's table as the bench's state. The latched enable is GCLK
# while CLK is high and E while CLK is low, or IQ where the when names it.
proc when_state {when} {
    set levels [dict create]
    foreach term [split [string map {" " ""} $when] &] {
        if {![regexp {^(!?)(\w+)$} $term - negated pin] || [dict exists $levels $pin]} {
            error "the when \"$when\" is not a product of pins"
        }
        if {$pin ni {CLK E GCLK IQ}} {
            error "the when \"$when\" names $pin, which is no pin of the clock gate"
        }
        dict set levels $pin [expr {$negated eq "" ? 1 : 0}]
    }
    foreach pin {CLK E GCLK} {
        if {![dict exists $levels $pin]} {
            error "the when \"$when\" does not name $pin"
        }
    }
    dict with levels {}
    set q [expr {[info exists IQ] ? $IQ : ($CLK ? $GCLK : $E)}]
    if {$GCLK != ($CLK && $q) || (!$CLK && $q != $E)} {
        error "the when \"$when\" is no state of a clock gate"
    }
    return c${CLK}_e${E}_q$q
}

# the rows of leak's table, each a state and both cells' leakage
proc leak_rows {text} {
    set rows {}
    foreach line [lrange [split $text \n] 2 end] {
        if {[string match "worst state*" $line]} {
            return $rows
        }
        lassign $line when cell kit
        lappend rows [when_state $when] $cell $kit
    }
    error "leak's table has no worst state"
}

set good [tidal::read_file [case_file compare_icg_good.txt]]
set some {leak_pw kit_leak_pw leak_ratio delay_ratio}

# reading the log

test compare_icg-1 {a whole log gives every figure once, and the worst arc} -body {
    set figures [read_figures $good [figure_names $gate]]
    list [dict size $figures] [dict get $figures leak_ratio] [worst_location $good]
} -result {58 3.3956004470e-01 clk_gclk_fall_s1_l3}

test compare_icg-2 {a missing figure fails} -body {
    read_figures [variant $good "kit_leak_c1_e0_q1_pw = " "kit_leak_c1_e0_q1 = "] [figure_names $gate]
} -returnCodes error -result {kit_leak_c1_e0_q1_pw is missing}

test compare_icg-3 {a garbled figure fails} -body {
    read_figures [variant $good "leak_ratio = 3.3956004470e-01" "leak_ratio = 3.3956004470e-0l"] $some
} -returnCodes error -result {leak_ratio is '3.3956004470e-0l', not a number}

test compare_icg-4 {a figure that is not a number fails} -body {
    set found {}
    foreach value {nan -inf "" 0x1F} {
        lappend found [catch {read_figures [variant $good "delay_ratio = 1.2234011390e+00" "delay_ratio = $value"] $some} message] $message
    }
    set found
} -result {1 {delay_ratio is 'nan', not a number} 1 {delay_ratio is '-inf', not a number} 1 {delay_ratio is '', not a number} 1 {delay_ratio is '0x1F', not a number}}

test compare_icg-5 {a figure printed twice fails} -body {
    read_figures [variant $good "Note: Simulation executed" "kit_clk_gclk_rise_s2_l2_ps = 3.0e+02\nNote: Simulation executed"] [figure_names $gate]
} -returnCodes error -result {kit_clk_gclk_rise_s2_l2_ps is printed twice}

test compare_icg-6 {a log with a failed measure fails} -body {
    read_figures [variant $good "delay_ratio = " "Error: measure  kit  trig(TARG) : out of interval\ndelay_ratio = "] $some
} -returnCodes error -result {the log holds 'Error: measure  kit  trig(TARG) : out of interval'}

test compare_icg-7 {a log cut off in a figure fails} -body {
    set at [string first "kit_clk_gclk_fall_s3_l2_ps = 5.33" $good]
    read_figures [string range $good 0 [expr {$at + 30}]] $some
} -returnCodes error -result {the log ends before its control section does}

test compare_icg-8 {a log without the worst arc, or with it twice, fails} -body {
    set line "worst delay ratio at clk_gclk_fall_s1_l3\n"
    list [catch {worst_location [variant $good $line ""]} message] $message \
        [catch {worst_location [variant $good $line $line$line]} message] $message
} -result {1 {the log names the worst delay ratio 0 times} 1 {the log names the worst delay ratio 2 times}}

test compare_icg-9 {signoff's output gives the run log, and a run voided for want of the layout fails} -body {
    set log [signoff_log [tidal::read_file [case_file compare_icg_signoff_good.txt]] compare_icg_ll_2 "tt temp=25.0"]
    list [string range $log [string length $root] end] \
        [catch {signoff_log [tidal::read_file [case_file compare_icg_signoff_void.txt]] compare_icg_ll_2 "tt temp=25.0"} message] $message \
        [catch {signoff_log [tidal::read_file [case_file compare_icg_signoff_good.txt]] compare_icg_ll_2 "tt temp=125.0"} message] $message
} -result {/build/signoff/central.sim.compare_icg_ll_2/spec/compare_icg_ll_2/tt_temp_25.0/run.log 1 {signoff voided the run at tt temp=25.0: layout of tidal_icg_ll_2: there is no file build/gds/tidal_icg_ll_2.gds} 1 {signoff printed 0 lines for compare_icg_ll_2 tt temp=125.0}}

test compare_icg-10 {the worst state and the worst arc are found first and last} -body {
    set figures [read_figures $good [figure_names $gate]]
    list [worst_state $gate [dict replace $figures leak_c0_e0_q0_pw 500.0] leak] \
        [worst_state $gate [dict replace $figures leak_c1_e1_q1_pw 500.0] leak] \
        [worst_state $gate [dict replace $figures kit_leak_c0_e0_q0_pw 500.0] kit_leak] \
        [worst_state $gate [dict replace $figures kit_leak_c1_e1_q1_pw 500.0] kit_leak] \
        [headline_errors $gate [dict replace $figures kit_clk_gclk_rise_s1_l1_ps 10.0] clk_gclk_fall_s1_l3] \
        [headline_errors $gate [dict replace $figures kit_clk_gclk_fall_s3_l3_ps 100.0] clk_gclk_fall_s1_l3]
} -result {c0_e0_q0 c1_e1_q1 c0_e0_q0 c1_e1_q1 {{the largest ratio is at clk_gclk_rise_s1_l1, not at clk_gclk_fall_s1_l3} {delay_ratio is not the ratio at clk_gclk_rise_s1_l1} {delay_ps is not the delay at clk_gclk_rise_s1_l1} {kit_delay_ps is not the delay at clk_gclk_rise_s1_l1}} {{the largest ratio is at clk_gclk_fall_s3_l3, not at clk_gclk_fall_s1_l3} {delay_ratio is not the ratio at clk_gclk_fall_s3_l3} {delay_ps is not the delay at clk_gclk_fall_s3_l3} {kit_delay_ps is not the delay at clk_gclk_fall_s3_l3}}}

test compare_icg-11 {printed worst figures that disagree with the figures by state and arc are caught} -body {
    set figures [read_figures $good [figure_names $gate]]
    list [headline_errors $gate $figures clk_gclk_fall_s1_l3] \
        [headline_errors $gate [dict replace $figures leak_pw 1.0 kit_leak_c1_e0_q0_pw 1000.0] clk_gclk_fall_s1_l3] \
        [headline_errors $gate [dict replace $figures delay_ps 990.0 kit_delay_ps 903.1] clk_gclk_fall_s1_l3] \
        [headline_errors $gate $figures clk_gclk_rise_s1_l3]
} -result {{} {{leak_pw is not the state c0_e1_q1} {kit_leak_pw is not the state c1_e0_q0} {leak_ratio is not leak_pw / kit_leak_pw}} {{delay_ps is not the delay at clk_gclk_fall_s1_l3} {kit_delay_ps is not the delay at clk_gclk_fall_s1_l3}} {{the largest ratio is at clk_gclk_fall_s1_l3, not at clk_gclk_rise_s1_l3}}}

# the bench's own control block on stand-in cells

test compare_icg-12 {stand-ins with the cell's worst state first and its worst ratio at 0.3 pF} -body {
    set output [standin_run $gate first $standin_cells]
    set figures [read_figures $output [figure_names $gate]]
    set location [worst_location $output]
    list [standin_misses $figures $standin_cells] [headline_errors $gate $figures $location] \
        [worst_state $gate $figures leak] [worst_state $gate $figures kit_leak] [string match *_l3 $location]
} -result {{} {} c0_e0_q0 c1_e1_q1 1}

test compare_icg-13 {stand-ins with the cell's worst state last and its worst ratio at 0.001 pF} -body {
    set params [dict merge $standin_cells {
        tidal_rint 2e4 tidal_rout 1e3 tidal_leak 50e-12 tidal_step 10e-12 tidal_re 1e11 tidal_rc 1e11
        kit_rout 2e3 kit_leak 260e-12 kit_step -20e-12 kit_re 1e15 kit_rc 1e15
    }]
    set output [standin_run $gate last $params]
    set figures [read_figures $output [figure_names $gate]]
    set location [worst_location $output]
    list [standin_misses $figures $params] [headline_errors $gate $figures $location] \
        [worst_state $gate $figures leak] [worst_state $gate $figures kit_leak] [string match *_l1 $location]
} -result {{} {} c1_e1_q1 c0_e0_q0 1}

test compare_icg-14 {copies that lose their state while CLK is high void the run} -body {
    set output [standin_run $gate unkept [dict merge $standin_cells {tidal_keep 0 kit_keep 0}]]
    list [lsort [regexp -all -inline -line {^Error: x\w+ lost its (?:state|latched enable)} $output]] \
        [catch {read_figures $output [figure_names $gate]}]
} -result {{{Error: xkit_c1_e0_q0 lost its latched enable} {Error: xkit_c1_e0_q0 lost its state} {Error: xkit_c1_e0_q1 lost its latched enable} {Error: xkit_c1_e0_q1 lost its state} {Error: xkit_c1_e1_q0 lost its latched enable} {Error: xkit_c1_e1_q0 lost its state} {Error: xkit_c1_e1_q1 lost its latched enable} {Error: xkit_c1_e1_q1 lost its state} {Error: xleak_c1_e0_q0 lost its latched enable} {Error: xleak_c1_e0_q0 lost its state} {Error: xleak_c1_e0_q1 lost its latched enable} {Error: xleak_c1_e0_q1 lost its state} {Error: xleak_c1_e1_q0 lost its latched enable} {Error: xleak_c1_e1_q0 lost its state} {Error: xleak_c1_e1_q1 lost its latched enable} {Error: xleak_c1_e1_q1 lost its state}} 1}

test compare_icg-15 {an output that never moves fails its measure, never reading 0} -body {
    set output [standin_run $gate stuck [dict merge $standin_cells {tidal_move 0}]]
    list [regexp -line {^\s*meas tran tidal .* failed!} $output] [regexp -line {^Error: measure\s+tidal\M} $output] \
        [catch {read_figures $output [figure_names $gate]}]
} -result {1 1 1}

test compare_icg-16 {an output too slow to settle between edges voids the run} -body {
    set output [standin_run $gate slow [dict merge $standin_cells {tidal_rout 4e4}]]
    list [regexp -line {^Error: gclk_s3_l3 is at \S+ V at \S+ s, not settled$} $output] \
        [regexp -line {^Error: kit_gclk} $output] [catch {read_figures $output [figure_names $gate]}]
} -result {1 0 1}

# The bench through signoff on the schematics needs tidal_icg_ll_2 among the
# cells of signoff/central.toml and its netlist in build/cdl. The kit cell's
# schematic reads within 7 % of its Liberty, closer than its extracted netlist.

test compare_icg-17 {the bench at tt and 25 C on the schematics prints every figure once, its worst ones agreeing with the rest} -body {
    headline_errors $gate [bench_figures $gate --schematic] [worst_location [bench_log $gate --schematic]]
} -result {}

test compare_icg-18 {the kit clock gate's leakage on its schematic is within 20 % of its Liberty in every state} -body {
    leakage_misses $gate [bench_figures $gate --schematic] [kit_cell $gate]
} -result {}

test compare_icg-19 {the leakage check misses every state at twice and half the leakage} -body {
    set figures [bench_figures $gate --schematic]
    set cell [kit_cell $gate]
    list [llength [leakage_misses $gate [scaled $figures 2] $cell]] [llength [leakage_misses $gate [scaled $figures 0.5] $cell]]
} -result {4 4}

test compare_icg-20 {the kit clock gate's delays on its schematic are within its tables at every point} -body {
    delay_misses $gate [bench_figures $gate --schematic] [kit_cell $gate]
} -result {}

test compare_icg-21 {the delay check misses every point at twice and half the delay, and both arcs with rise and fall swapped} -body {
    set figures [bench_figures $gate --schematic]
    set cell [kit_cell $gate]
    list [llength [delay_misses $gate [scaled $figures 2] $cell]] [llength [delay_misses $gate [scaled $figures 0.5] $cell]] \
        [missed_arcs [delay_misses $gate [swapped $figures] $cell]]
} -result {18 18 {clk_gclk_fall clk_gclk_rise}}

test compare_icg-22 {the kit clock gate's GCLK slews at 0.3 pF are within its tables, and not with the edges swapped} -body {
    set figures [bench_figures $gate --schematic]
    set cell [kit_cell $gate]
    set swapped [dict merge $figures [dict create kit_gclk_rise_slew_ps [dict get $figures kit_gclk_fall_slew_ps] \
        kit_gclk_fall_slew_ps [dict get $figures kit_gclk_rise_slew_ps]]]
    list [slew_misses $gate $figures $cell] [llength [slew_misses $gate $swapped $cell]] \
        [llength [slew_misses $gate [scaled $figures 2] $cell]] [llength [slew_misses $gate [scaled $figures 0.5] $cell]]
} -result {{} 2 2 2}

# ngspice only warns of a nodeset on a net that the netlist lacks, so a net
# renamed in the schematic would leave its copies to the solver's own choice
test compare_icg-23 {every nodeset of the bench names a net of the schematics} -body {
    regexp -all -inline -line {^Warning : Nodeset on non-existent node.*$} [bench_log $gate --schematic]
} -result {}

# The bench through signoff on the extracted netlists needs tidal_icg_ll_2's
# layout as well, which signoff extracts.

test compare_icg-24 {with the extracted tidal_icg_ll_2, the bench at tt and 25 C on the extracted netlists prints every figure once, its worst ones agreeing with the rest} -body {
    headline_errors $gate [bench_figures $gate] [worst_location [bench_log $gate]]
} -result {}

test compare_icg-25 {with the extracted tidal_icg_ll_2, the extracted kit clock gate's leakage, delays and GCLK slews are within its Liberty} -body {
    set figures [bench_figures $gate]
    set cell [kit_cell $gate]
    list [leakage_misses $gate $figures $cell] [delay_misses $gate $figures $cell] [slew_misses $gate $figures $cell]
} -result {{} {} {}}

test compare_icg-26 {with the extracted tidal_icg_ll_2, every nodeset of the bench names a net of the extracted netlists} -body {
    regexp -all -inline -line {^Warning : Nodeset on non-existent node.*$} [bench_log $gate]
} -result {}

# the bench against leak, two decks written apart, on the extracted netlists

test compare_icg-27 {with the extracted tidal_icg_ll_2 and leak's states of a clock gate, every state of both cells in the bench is within 1 % of leak at tt and 25 C} -body {
    set figures [bench_figures $gate]
    set rows [leak_rows [tidal::leak::compare tidal_icg_ll_2 [tidal::spice::corner tt] 25]]
    set misses {}
    set seen {}
    foreach {state cell kit} $rows {
        lappend seen $state
        foreach {name value} [list leak_${state}_pw $cell kit_leak_${state}_pw $kit] {
            if {abs([dict get $figures $name] / $value - 1) > 0.01} {
                lappend misses "$name [dict get $figures $name] against $value"
            }
        }
    }
    list [lsort $seen] $misses
} -result {{c0_e0_q0 c0_e1_q1 c1_e0_q0 c1_e0_q1 c1_e1_q0 c1_e1_q1} {}}

test compare_icg-28 {a when of leak's table gives the bench's state, and one that is no state fails} -body {
    set found [lmap when {!CLK&!E&!GCLK !CLK&E&!GCLK CLK&!E&GCLK CLK&E&!GCLK CLK&E&IQ&GCLK} {when_state $when}]
    foreach when {!CLK&E&GCLK CLK&!E&!IQ&GCLK !CLK&GCLK CLK&CLK&E&GCLK CLK&GATE&GCLK} {
        lappend found [catch {when_state $when} message] $message
    }
    set found
} -result {c0_e0_q0 c0_e1_q1 c1_e0_q1 c1_e1_q0 c1_e1_q1 1 {the when "!CLK&E&GCLK" is no state of a clock gate} 1 {the when "CLK&!E&!IQ&GCLK" is no state of a clock gate} 1 {the when "!CLK&GCLK" does not name E} 1 {the when "CLK&CLK&E&GCLK" is not a product of pins} 1 {the when "CLK&GATE&GCLK" names GATE, which is no pin of the clock gate}}

test compare_icg-29 {leak's table gives a state and both leakages a row, and a table cut before its worst state fails} -body {
    set rows {{!CLK&!E&!GCLK 120.5 340.25} {CLK&!E&GCLK 99.0 410.0}}
    set text [tidal::leak::table tidal_icg_ll_2 sg13g2_lgcp_1 tt 1.2 25 $rows]
    list [leak_rows $text] [catch {leak_rows [join [lrange [split $text \n] 0 3] \n]} message] $message
} -result {{c0_e0_q0 120.5 340.2 c1_e0_q1 99 410} 1 {leak's table has no worst state}}

cleanupTests
