source [file join [file dirname [info script]] common.tcl]

set files [tidal::block::liberty_files]
set kit_lib [dict get $files kit]
set cells [tidal::block::liberty $files]
set classes [tidal::block::classes $cells]

proc netlist {name} {
    tidal::block::census [case_file $name]
}

# yosys with the given script; returns the cells that `stat` then counts
proc yosys_stat {script} {
    lassign [tool yosys -q -p "$script; tee -o /dev/stdout stat"] status output
    if {$status != 0} {
        error "yosys failed: $output"
    }
    set cells {}
    foreach {- count cell} [regexp -all -inline -line {^\s+(\d+)\s+(\S+)$} $output] {
        if {$cell ni {wires wire ports port cells cell} && ![string match {*wire*} $cell] && ![string match {*port*} $cell]} {
            lappend cells $cell $count
        }
    }
    return [lsort -stride 2 $cells]
}

# yosys on a case with the given script after reading the kit's and the
# library's Liberty
proc yosys_cells {script} {
    yosys_stat "read_liberty -lib $::kit_lib; read_liberty -lib [tidal::path views lib tidalclock_tt.lib]; $script"
}

# The cells that Yosys's clockgate pass leaves in a register with an enable
# when it takes its clock gate from the given Liberty.
proc clock_gate_pick {liberty} {
    yosys_stat "read_liberty -lib $liberty; read_verilog [case_file block_enable_register.v]; synth -top enable_register; clockgate -liberty $liberty"
}

# The central block's RTL through Yosys as the flow's synthesis takes it,
# with the library's maps or, for the twin, the platform's and the define.
# block_clockgate.lib stands in for tidal_icg_ll_2's Liberty. Returns the
# instances of the netlist as the block's own reader gives them.
proc central_netlist {name} {
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
    if {$name eq "twin"} {
        set define -DOPENROAD_CLKGATE
        set clock_gate_map [file join $platform cells_clkgate.v]
        set latch_map [file join $platform cells_latch.v]
    } else {
        set define ""
        set clock_gate_map [tidal::path views flow cells_clkgate.v]
        set latch_map [tidal::path views flow cells_latch.v]
    }
    set netlist [file join [tcltest::temporaryDirectory] central_$name.v]
    file delete $netlist
    yosys_cells [join [list \
        "read_liberty -lib [case_file block_clockgate.lib]" \
        "read_verilog -defer -sv $define [tidal::path block central central.v]" \
        "read_verilog -defer $define $clock_gate_map" \
        "hierarchy -check -top central" \
        "synth -flatten -top central" \
        "techmap -map $latch_map" \
        "dfflibmap -liberty $::kit_lib" \
        "opt_clean -purge" \
        "write_verilog -noattr $netlist"] "; "]
    set instances [tidal::block::instances $netlist]
    file delete $netlist
    return $instances
}

# netlist

test block-1 {a routed netlist's instances are counted by cell, with escaped names, comments and attributes} -body {
    netlist block_netlist.v
} -result {tidal_dlhq_ll_1 2 sg13g2_buf_1 2 sg13g2_inv_1 1 sg13g2_dlhq_1 1}

test block-2 {a pin's net keeps its escaped name} -body {
    set first [lindex [tidal::block::instances [case_file block_netlist.v]] 0]
    list [lrange $first 0 1] [lindex $first 2]
} -result {{tidal_dlhq_ll_1 {\held[0]$_DLATCH_P_}} {D net1 GATE clk Q {\held[0]}}}

test block-3 {a truncated netlist fails} -body {
    fails {netlist block_netlist_truncated.v}
} -match glob -result {fails: *block_netlist_truncated.v: not one whole module}

test block-4 {an instance with no name fails} -body {
    fails {netlist block_netlist_unnamed.v}
} -match glob -result {fails: *block_netlist_unnamed.v: cannot read 'sg13g2_inv_1 (.A(_1_), .Y())'}

test block-5 {a netlist of two modules fails} -body {
    fails {netlist block_netlist_two_modules.v}
} -match glob -result {fails: *: not one whole module}

test block-6 {a missing netlist fails} -body {
    fails {netlist block_absent.v}
} -match glob -result {fails: *block_absent.v is missing}

# the row cells of a configuration in the block

test block-7 {a row cell in the netlist passes, one absent fails unless pending lists it as library:block:CELL} -body {
    set counts [netlist block_netlist.v]
    list [tidal::block::absent {tidal_dlhq_ll_1} $counts {}] \
        [tidal::block::absent {tidal_dlhq_ll_1 tidal_icg_ll_2} $counts {}] \
        [tidal::block::absent {tidal_icg_ll_2} $counts {library:block:tidal_icg_ll_2 {not drawn yet}}] \
        [tidal::block::absent {tidal_icg_ll_2} $counts {library:cell:tidal_icg_ll_2 {not drawn yet}}]
} -result {{} {{tidal_icg_ll_2 is not in the routed netlist and has no pending row library:block:tidal_icg_ll_2}} {} {{tidal_icg_ll_2 is not in the routed netlist and has no pending row library:block:tidal_icg_ll_2}}}

test block-8 {a library:block row of a cell in the netlist is stale, one of a cell absent is not} -body {
    set counts [netlist block_netlist.v]
    list [tidal::block::stale {library:block:tidal_dlhq_ll_1 {not yet}} $counts] \
        [tidal::block::stale {library:block:tidal_icg_ll_2 {not yet} library:cell:tidal_dlhq_ll_1 {drawn}} $counts]
} -result {{{stale library:block:tidal_dlhq_ll_1: tidal_dlhq_ll_1 is in the routed netlist}} {}}

# sequential cells

test block-9 {the kit's latches and clock gates and the library's latch are read from the Liberty files} -body {
    list [dict get $classes sg13g2_dlhq_1] [dict get $classes sg13g2_dllrq_1] \
        [dict get $classes sg13g2_lgcp_1] [dict get $classes tidal_dlhq_ll_1] \
        [dict exists $classes sg13g2_dfrbpq_1] [dict exists $classes sg13g2_dlygate4sd1_1]
} -result {{kit latch} {kit latch} {kit gate} {library latch} 0 0}

test block-10 {a clock gate is a gate although it holds a latch group} -body {
    tidal::block::classes [tidal::block::liberty [dict create case [case_file block_leakage.lib]]]
} -result {costly {case latch} gate {case gate}}

test block-11 {a kit latch in the block is a lost map file} -body {
    list [tidal::block::kit_sequentials [netlist block_netlist.v] $classes] \
        [tidal::block::kit_sequentials {tidal_dlhq_ll_1 2 sg13g2_buf_1 2} $classes]
} -result {{{1 of the kit's sg13g2_dlhq_1: a map file of the library was not used}} {}}

test block-12 {the twin matches with equal counts and fails with one more or one less, latches and gates} -body {
    set planted {tidal_dlhq_ll_1 {library latch} tidal_icg_ll_2 {library gate}
                 sg13g2_dlhq_1 {kit latch} sg13g2_dllrq_1 {kit latch} sg13g2_lgcp_1 {kit gate}}
    set block {tidal_dlhq_ll_1 44 tidal_icg_ll_2 1 sg13g2_inv_1 30}
    list [tidal::block::twin_mismatch $block {sg13g2_dlhq_1 28 sg13g2_dllrq_1 16 sg13g2_lgcp_1 1} $planted] \
        [tidal::block::twin_mismatch $block {sg13g2_dlhq_1 29 sg13g2_dllrq_1 16 sg13g2_lgcp_1 1} $planted] \
        [tidal::block::twin_mismatch $block {sg13g2_dlhq_1 27 sg13g2_dllrq_1 16 sg13g2_lgcp_1 1} $planted] \
        [tidal::block::twin_mismatch $block {sg13g2_dlhq_1 28 sg13g2_dllrq_1 16} $planted] \
        [tidal::block::twin_mismatch {tidal_dlhq_ll_1 44} {sg13g2_dlhq_1 28 sg13g2_dllrq_1 16 sg13g2_lgcp_1 1} $planted]
} -result {{} {{the twin has 45 kit latches, the block 44 of the library's}} {{the twin has 43 kit latches, the block 44 of the library's}} {{the twin has 0 kit clock gates, the block 1 of the library's}} {{the twin has 1 kit clock gates, the block 0 of the library's}}}

test block-13 {a latch output counts once when a kit buffer loads it} -body {
    tidal::block::buffered [tidal::block::instances [case_file block_netlist.v]] {tidal_dlhq_ll_1}
} -result 1

# clock gates and the flip-flops behind them

set gated_cells [dict merge $cells [tidal::block::liberty [dict create library [case_file block_clockgate.lib]]]]
set gated_classes [tidal::block::classes $gated_cells]

test block-31 {a flip-flop's clock pin and a clock gate's output are read from the Liberty, and a compound or missing clocked_on gives none} -body {
    set flops [tidal::block::liberty [dict create case [case_file block_flops.lib]]]
    list [lrange [dict get $gated_cells sg13g2_dfrbpq_1] 1 1] [lindex [dict get $gated_cells sg13g2_dfrbpq_1] 3] \
        [lrange [dict get $gated_cells sg13g2_lgcp_1] 1 1] [lindex [dict get $gated_cells sg13g2_lgcp_1] 3] \
        [lrange [dict get $gated_cells tidal_icg_ll_2] 1 1] [lindex [dict get $gated_cells tidal_icg_ll_2] 3] \
        [dict map {name cell} $flops {lreplace $cell 2 2}] [tidal::block::classes $flops]
} -result {flop CLK gate GCLK gate GCLK {rising {case flop CLK} falling {case flop CLK_N} compound {case flop {}} unclocked {case flop {}}} {}}

test block-32 {latches and clock gates of both owners, and the flip-flops behind the gates through the clock tree's buffers} -body {
    tidal::block::sequentials [tidal::block::instances [case_file block_netlist_clkgate.v]] $gated_cells $gated_classes
} -result {library_latches 1 library_clock_gates 1 kit_latches 1 kit_clock_gates 1 gated_flip_flops 4}

test block-33 {a netlist with a clock-tree buffer connected by position, a missing netlist and a garbled clock gate Liberty fail} -body {
    list [fails {tidal::block::sequentials [tidal::block::instances [case_file block_netlist_clkgate_positional.v]] $gated_cells $gated_classes}] \
        [fails {tidal::block::sequentials [tidal::block::instances [case_file block_absent.v]] $gated_cells $gated_classes}] \
        [fails {tidal::block::liberty [dict create library [case_file block_clockgate_garbled.lib]]}]
} -match glob -result {{fails: *block_netlist_clkgate_positional.v: instance clkbuf_1_1__f_clk_gated has no named pins} {fails: *block_absent.v is missing} {fails: *block_clockgate_garbled.lib:19: group 'pin' is not closed}}

test block-34 {a clock gate with no clock_gate_out_pin or a flip-flop with no clock pin read stops the count, and none in the netlist does not} -body {
    set odd [tidal::block::liberty [dict create case [case_file block_leakage.lib] other [case_file block_flops.lib]]]
    list [fails {tidal::block::gated_flip_flops {{gate g {CLK clk GCLK gated}}} $odd}] \
        [fails {tidal::block::gated_flip_flops {{compound f {CLK clk EN en D d}}} $odd}] \
        [fails {tidal::block::gated_flip_flops {{unclocked f {CLK clk D d}}} $odd}] \
        [tidal::block::gated_flip_flops {{rising f {CLK clk D d}} {falling g {CLK_N clk D d}}} $odd]
} -result {{fails: the Liberty gives gate no clock_gate_out_pin} {fails: the Liberty gives compound no clock pin that can be read} {fails: the Liberty gives unclocked no clock pin that can be read} 0}

# figures

test block-14 {the Liberty leakage is the count-weighted sum of cell_leakage_power} -body {
    tidal::block::leakage_sum {cheap 3 costly 2} [tidal::block::liberty [dict create case [case_file block_leakage.lib]]]
} -result 431.5

test block-15 {a cell with no leakage entry fails, and a Liberty file with a garbled one or a NaN stops the reader} -body {
    list [fails {tidal::block::leakage_sum {cheap 1 other 1} [tidal::block::liberty [dict create case [case_file block_leakage.lib]]]}] \
        [fails {tidal::block::liberty [dict create case [case_file block_leakage_garbled.lib]]}] \
        [fails {tidal::block::liberty [dict create case [case_file block_leakage_nan.lib]]}]
} -match glob -result {{fails: no cell_leakage_power for other} {fails: *block_leakage_garbled.lib:9: cannot read '/a;'} {fails: *block_leakage_nan.lib: cell_leakage_power of costly has 'nan', which is not a number}}

test block-16 {OpenSTA's power in uW and its worst slacks are read} -body {
    set figures [tidal::block::sta_figures [tidal::read_file [case_file block_sta.txt]]]
    list [format %.5f [dict get $figures leakage_uw]] [format %.2f [dict get $figures total_uw]] \
        [dict get $figures setup_ns] [dict get $figures hold_ns] [dict get $figures output_setup_ns]
} -result {0.09549 1097.65 0.0312 -0.5155 0.8791}

test block-17 {OpenSTA output with no Total line, no hold slack, no output path or a garbled figure fails} -body {
    lmap name {block_sta_no_total.txt block_sta_no_hold.txt block_sta_no_output.txt block_sta_garbled.txt} {
        fails {tidal::block::sta_figures [tidal::read_file [case_file $name]]}
    }
} -result {{fails: OpenSTA printed no Total line of report_power} {fails: OpenSTA printed no worst slack} {fails: OpenSTA printed no path to an output} {fails: OpenSTA's output has 'nan', which is not a number}}

test block-18 {the die's and the core's area from the floorplan log, and a log with neither fails} -body {
    set areas [tidal::block::floorplan_areas [tidal::read_file [case_file block_floorplan.txt]]]
    list [format %.1f [dict get $areas die_um2]] [dict get $areas core_um2] \
        [fails {tidal::block::floorplan_areas [tidal::read_file [case_file block_sta.txt]]}]
} -result {32118.0 20072.707 {fails: the floorplan log gives no die box or core area}}

test block-19 {fewer library latches than the floor fail, kit latches do not count} -body {
    set planted {tidal_dlhq_ll_1 {library latch} sg13g2_dlhq_1 {kit latch}}
    list [tidal::block::too_few_latches {tidal_dlhq_ll_1 32} $planted 32] \
        [tidal::block::too_few_latches {tidal_dlhq_ll_1 31} $planted 32] \
        [tidal::block::too_few_latches {tidal_dlhq_ll_1 31 sg13g2_dlhq_1 40} $planted 32]
} -result {{} {{31 of the library's latches, fewer than 32}} {{31 of the library's latches, fewer than 32}}}

test block-20 {OpenSTA's leakage just inside 5 % of the Liberty sum passes, just past it fails, above and below} -body {
    list [tidal::block::leakage_mismatch 104.9 100 0.05] [tidal::block::leakage_mismatch 105.1 100 0.05] \
        [tidal::block::leakage_mismatch 95.1 100 0.05] [tidal::block::leakage_mismatch 94.9 100 0.05]
} -result {{} {{OpenSTA's leakage 105.1 uW is 5.1 % from the Liberty sum 100 uW}} {} {{OpenSTA's leakage 94.9 uW is -5.1 % from the Liberty sum 100 uW}}}

test block-21 {a leakage figure that is no number fails, and a sum of 0 cannot be compared} -body {
    list [fails {tidal::block::leakage_mismatch nan 100 0.05}] [tidal::block::leakage_mismatch 0.1 0 0.05]
} -result {{fails: OpenSTA's leakage has 'nan', which is not a number} {{a Liberty sum of 0 cannot be compared}}}

# the flow configuration

test block-22 {the central block's configuration and its twin's keep the platform's traps} -body {
    list [tidal::block::config_faults [tidal::path block central config.mk]] \
        [tidal::block::config_faults [tidal::path block central twin.mk]]
} -result {{} {}}

test block-23 {ADDITIONAL_LIBS, or a map file assigned without override, fails; a comment does not} -body {
    lmap name {block_config_additional_libs.mk block_config_plain_map.mk block_config_plain_clkgate.mk} {
        lmap problem [tidal::block::config_faults [case_file $name]] {file tail $problem}
    }
} -result {{{block_config_additional_libs.mk:3: ADDITIONAL_LIBS is ignored by the platform; use ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS}} {{block_config_plain_map.mk:4: LATCH_MAP_FILE is assigned without override, so the platform's map replaces it}} {{block_config_plain_clkgate.mk:5: CLKGATE_MAP_FILE is assigned without override, so the platform's map replaces it}}}

test block-24 {a missing configuration fails} -body {
    fails {tidal::block::config_faults [case_file block_absent.mk]}
} -match glob -result {fails: *block_absent.mk is missing}

test block-25 {the central block's configuration takes the library's views and maps} -body {
    set text [tidal::read_file [tidal::path block central config.mk]]
    lmap pattern {
        {^override export LATCH_MAP_FILE = \$\(TIDAL_ROOT\)/views/flow/cells_latch.v$}
        {^override export CLKGATE_MAP_FILE = \$\(TIDAL_ROOT\)/views/flow/cells_clkgate.v$}
        {^export ADDITIONAL_TYP_LIBS = \$\(TIDAL_ROOT\)/views/lib/tidalclock_tt.lib$}
        {^export ADDITIONAL_SLOW_LIBS = \$\(TIDAL_ROOT\)/views/lib/tidalclock_ss.lib$}
        {^export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2$}
        {^export NUM_CORES = \d+$}
    } {regexp -line $pattern $text}
} -result {1 1 1 1 1 1}

# the map files

test block-26 {the library's latch map gives tidal_dlhq_ll_1 for both latches and no kit latch} -body {
    yosys_cells "read_verilog [case_file block_latches.v]; synth -top latches -flatten; techmap -map [tidal::path views flow cells_latch.v]; hierarchy -check"
} -result {sg13g2_inv_1 1 tidal_dlhq_ll_1 2}

test block-27 {the platform's latch map gives the kit's latches, the trap that the override avoids} -body {
    yosys_cells "read_verilog [case_file block_latches.v]; synth -top latches -flatten; techmap -map [file join $::env(FLOW_HOME) platforms ihp-sg13g2 cells_latch.v]; hierarchy -check"
} -result {sg13g2_dlhq_1 1 sg13g2_dllrq_1 1}

test block-28 {the library's clock-gate map gives tidal_icg_ll_2 with no define} -body {
    yosys_cells "read_verilog [case_file block_clkgate.v] [tidal::path views flow cells_clkgate.v]; synth -top gated -flatten"
} -result {{$_DFF_P_} 1 {$scopeinfo} 1 tidal_icg_ll_2 1}

test block-29 {the platform's clock-gate map is a wire unless OPENROAD_CLKGATE is defined} -body {
    set map [file join $::env(FLOW_HOME) platforms ihp-sg13g2 cells_clkgate.v]
    list [yosys_cells "read_verilog [case_file block_clkgate.v] $map; synth -top gated -flatten"] \
        [yosys_cells "read_verilog -DOPENROAD_CLKGATE [case_file block_clkgate.v] $map; synth -top gated -flatten"]
} -result {{{$_DFF_P_} 1 {$scopeinfo} 1} {{$_DFF_P_} 1 {$scopeinfo} 1 sg13g2_lgcp_1 1}}

test block-35 {the central RTL through Yosys with the library's maps: 44 tidal_dlhq_ll_1 and one tidal_icg_ll_2 that clocks the four sg13g2_dfrbpq_1} -body {
    set instances [central_netlist block]
    set counts [tidal::block::tally $instances]
    list [lsort -stride 2 [dict filter $counts script {cell count} {expr {[dict exists $gated_classes $cell] || $cell eq "sg13g2_dfrbpq_1"}}]] \
        [tidal::block::sequentials $instances $gated_cells $gated_classes]
} -result {{sg13g2_dfrbpq_1 4 tidal_dlhq_ll_1 44 tidal_icg_ll_2 1} {library_latches 44 library_clock_gates 1 kit_latches 0 kit_clock_gates 0 gated_flip_flops 4}}

test block-36 {the central RTL through Yosys as the twin: the kit's latches and one sg13g2_lgcp_1 that clocks the four flip-flops, and the twin's count check passes} -body {
    set instances [central_netlist twin]
    set counts [tidal::block::tally $instances]
    set block [tidal::block::tally [central_netlist block]]
    list [lsort -stride 2 [dict filter $counts script {cell count} {expr {[dict exists $gated_classes $cell] || $cell eq "sg13g2_dfrbpq_1"}}]] \
        [tidal::block::sequentials $instances $gated_cells $gated_classes] \
        [tidal::block::twin_mismatch $block $counts $gated_classes]
} -result {{sg13g2_dfrbpq_1 4 sg13g2_dlhq_1 28 sg13g2_dllrq_1 16 sg13g2_lgcp_1 1} {library_latches 0 library_clock_gates 0 kit_latches 44 kit_clock_gates 1 gated_flip_flops 4} {}}

# Yosys's own clock gating with the library

test block-37 {Yosys's clockgate pass takes tidal_icg_ll_2 from the library's tt Liberty for a register with an enable} -body {
    clock_gate_pick [tidal::path views lib tidalclock_tt.lib]
} -result {{$_DFF_P_} 4 tidal_icg_ll_2 1}

test block-38 {the pass takes the clock gate of a Liberty that holds one in the form of sg13g2_lgcp_1's entry} -body {
    clock_gate_pick [case_file block_clockgate.lib]
} -result {{$_DFF_P_} 4 tidal_icg_ll_2 1}

test block-39 {a garbled or missing Liberty stops the pass} -body {
    lmap name {block_clockgate_garbled.lib block_absent.lib} {
        list [catch {clock_gate_pick [case_file $name]} message] [regexp {^yosys failed: .*ERROR: } $message]
    }
} -result {{1 1} {1 1}}

# the command

test block-30 {block takes no cell and stops without FLOW_HOME} -body {
    list [tidal_run {} block tidal_dlhq_ll_1] [tidal_run {FLOW_HOME -unset} block] \
        [tidal_run {FLOW_HOME /nonexistent/flow} block]
} -result {{1 {tidal: block takes no cell, not 'tidal_dlhq_ll_1'}} {1 {tidal: FLOW_HOME is not set; it must name OpenROAD-flow-scripts' flow folder}} {1 {tidal: FLOW_HOME=/nonexistent/flow has no Makefile}}}

cleanupTests
