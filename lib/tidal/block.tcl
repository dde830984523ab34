namespace eval tidal::block {
    # the flow's steps, in order
    variable steps {synth floorplan place cts route finish}
    # name: flow configuration and work folder
    variable blocks {
        central {block/central/config.mk build/block/central}
        twin    {block/central/twin.mk   build/block/twin}
    }
    variable design central
    # the Liberty files that the flow reads at tt, less the library's
    variable kit_lib platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    variable library_lib views/lib/tidalclock_tt.lib
    # kit cells that buffer a net, for the count of buffered outputs
    variable buffers {sg13g2_buf_* sg13g2_dlygate*}
}

# `block` runs OpenROAD-flow-scripts on the central block and writes its
# figures, which tests/routed.test then judges; `block -twin` runs the twin
# and fails unless its counts of kit latches and clock gates equal the
# block's counts of the library's.
proc tidal::block::main {args} {
    variable blocks
    set options [tidal::read_options block $args]
    if {[dict get $options words] ne ""} {
        tidal::fail "block takes no cell, not '[lindex [dict get $options words] 0]'"
    }
    set name [expr {[dict get $options twin] ? "twin" : "central"}]
    lassign [dict get $blocks $name] config work
    if {$name eq "twin"} {
        # the block's counts are read first, so a twin is never run alone
        set block [file join [results [lindex [dict get $blocks central] 1]] 6_final.v]
        if {![file exists $block]} {
            tidal::fail "$block is missing: the twin is compared with the block, so `tclsh tidal.tcl block` runs first"
        }
        set own [census $block]
    }
    flow $config $work
    set instances [instances [file join [results $work] 6_final.v]]
    set counts [tally $instances]
    set cells [liberty [liberty_files]]
    set classes [classes $cells]
    set report [report $name $work $instances $counts $cells $classes]
    tidal::write_file [tidal::path $work report.txt] $report
    puts -nonewline $report
    if {$name eq "twin"} {
        set problems [twin_mismatch $own $counts $classes]
        if {$problems ne ""} {
            tidal::fail "the twin does not match the block:\n  [join $problems "\n  "]"
        }
    }
}

proc tidal::block::results {work} {
    variable design
    return [tidal::path $work results ihp-sg13g2 $design base]
}

# $FLOW_HOME, which must hold the flow's Makefile
proc tidal::block::flow_home {} {
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        tidal::fail "FLOW_HOME is not set; it must name OpenROAD-flow-scripts' flow folder"
    }
    if {![file exists [file join $::env(FLOW_HOME) Makefile]]} {
        tidal::fail "FLOW_HOME=$::env(FLOW_HOME) has no Makefile"
    }
    return $::env(FLOW_HOME)
}

# The flow from a clean work folder, one make call a step, each timed.
proc tidal::block::flow {config work} {
    variable steps
    set home [flow_home]
    set dir [tidal::path $work]
    file delete -force $dir
    file mkdir $dir
    set started [clock seconds]
    foreach step $steps {
        set begin [clock seconds]
        tidal::run [file join $dir $step.log] make -C $home \
            DESIGN_CONFIG=[tidal::path $config] WORK_HOME=$dir $step
        puts "block step $step: [expr {[clock seconds] - $begin}] s"
    }
    puts "block flow: [expr {[clock seconds] - $started}] s"
}

# instance counts by cell
proc tidal::block::tally {instances} {
    set counts [dict create]
    foreach instance $instances {
        dict incr counts [lindex $instance 0]
    }
    return $counts
}

proc tidal::block::census {file} {
    return [tally [instances $file]]
}

# The instances of a structural Verilog netlist as {cell name connections},
# connections a dict of pin and net. A statement that is neither a
# declaration nor an instance with named pins stops the parse.
proc tidal::block::instances {file} {
    if {![file readable $file]} {
        tidal::fail "$file is missing"
    }
    set text [regsub -all {/\*.*?\*/} [tidal::read_file $file] ""]
    set text [regsub -all -line {//.*$} $text ""]
    set text [regsub -all {\(\*.*?\*\)} $text ""]
    set modules [regexp -all {(^|\s)module\s} $text]
    if {$modules != 1 || ![regexp {\sendmodule\s*$} $text]} {
        tidal::fail "$file: not one whole module"
    }
    set text [regsub {\sendmodule\s*$} $text ";"]
    set instances {}
    foreach statement [lrange [split $text ";"] 1 end] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq "" || [regexp {^(input|output|inout|wire|assign|supply[01])\s} $statement]} {
            continue
        }
        if {![regexp {^([A-Za-z_]\w*) (\\\S+|[A-Za-z_]\w*) ?\((.*)\)$} $statement - cell name body]} {
            tidal::fail "$file: cannot read '[string range $statement 0 79]'"
        }
        set connections [dict create]
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $body] {
            dict set connections $pin $net
        }
        if {[dict size $connections] == 0 && [string trim $body] ne ""} {
            tidal::fail "$file: instance $name has no named pins"
        }
        lappend instances [list $cell $name $connections]
    }
    return $instances
}

# the Liberty files that the flow reads at tt, by owner
proc tidal::block::liberty_files {} {
    variable kit_lib
    variable library_lib
    return [dict create kit [file join [flow_home] $kit_lib] library [tidal::path $library_lib]]
}

# Each cell of the files as {owner class leakage clock}: class latch, gate,
# flop or empty, leakage its cell_leakage_power or empty, and clock the pin
# of a flip-flop's clock or of a clock gate's gated clock, empty when the
# Liberty names none in a form read here.
proc tidal::block::liberty {files} {
    set cells [dict create]
    dict for {owner file} $files {
        if {![file readable $file]} {
            tidal::fail "$file is missing"
        }
        set top [tidal::liberty::parse [tidal::read_file $file] $file]
        foreach cell [tidal::liberty::groups $top cell] {
            set name [lindex [dict get $cell args] 0]
            set attributes [dict get $cell attributes]
            set class ""
            set clock ""
            if {[dict exists $attributes clock_gating_integrated_cell]} {
                set class gate
                foreach pin [tidal::liberty::groups $cell pin] {
                    set pin_attributes [dict get $pin attributes]
                    if {[dict exists $pin_attributes clock_gate_out_pin]
                            && [dict get $pin_attributes clock_gate_out_pin] eq "true"} {
                        set clock [lindex [dict get $pin args] 0]
                    }
                }
            } elseif {[tidal::liberty::groups $cell latch] ne ""} {
                set class latch
            } elseif {[set flops [tidal::liberty::groups $cell ff]] ne ""} {
                set class flop
                set flop_attributes [dict get [lindex $flops 0] attributes]
                if {[dict exists $flop_attributes clocked_on]} {
                    regexp {^!?([A-Za-z_]\w*)'?$} [dict get $flop_attributes clocked_on] - clock
                }
            }
            set leakage ""
            if {[dict exists $attributes cell_leakage_power]} {
                set leakage [dict get $attributes cell_leakage_power]
                tidal::liberty::numeric "$file: cell_leakage_power of $name" $leakage
            }
            dict set cells $name [list $owner $class $leakage $clock]
        }
    }
    return $cells
}

# the latches and clock gates as {owner latch|gate}
proc tidal::block::classes {cells} {
    set classes [dict create]
    dict for {name cell} $cells {
        lassign $cell owner class
        if {$class in {latch gate}} {
            dict set classes $name [list $owner $class]
        }
    }
    return $classes
}

# The row cells of a configuration that are neither in the block nor listed
# on the pending list as library:block:CELL.
proc tidal::block::absent {cells counts pending} {
    set problems {}
    foreach cell $cells {
        if {![dict exists $counts $cell] && ![dict exists $pending library:block:$cell]} {
            lappend problems "$cell is not in the routed netlist and has no pending row library:block:$cell"
        }
    }
    return $problems
}

# A kit latch or clock gate in the block means that a map file was lost.
proc tidal::block::kit_sequentials {counts classes} {
    set problems {}
    dict for {cell count} $counts {
        if {[dict exists $classes $cell] && [lindex [dict get $classes $cell] 0] eq "kit"} {
            lappend problems "$count of the kit's $cell: a map file of the library was not used"
        }
    }
    return $problems
}

# {latch N gate N} of one owner's sequential cells in a census
proc tidal::block::sequential_counts {counts classes owner} {
    set totals [dict create latch 0 gate 0]
    dict for {cell count} $counts {
        if {[dict exists $classes $cell]} {
            lassign [dict get $classes $cell] who class
            if {$who eq $owner} {
                dict incr totals $class $count
            }
        }
    }
    return $totals
}

# The twin must hold as many kit latches and clock gates as the block holds
# of the library's.
proc tidal::block::twin_mismatch {block twin classes} {
    set own [sequential_counts $block $classes library]
    set kit [sequential_counts $twin $classes kit]
    set problems {}
    foreach {class label} {latch latches gate "clock gates"} {
        if {[dict get $own $class] != [dict get $kit $class]} {
            lappend problems "the twin has [dict get $kit $class] kit $label, the block [dict get $own $class] of the library's"
        }
    }
    return $problems
}

# How many of the given cells drive a net that a kit buffer loads.
proc tidal::block::buffered {instances cells} {
    variable buffers
    set loads [dict create]
    foreach instance $instances {
        lassign $instance cell name connections
        foreach pattern $buffers {
            if {[string match $pattern $cell] && [dict exists $connections A]} {
                dict set loads [dict get $connections A] 1
            }
        }
    }
    set count 0
    foreach instance $instances {
        lassign $instance cell name connections
        if {$cell ni $cells} {
            continue
        }
        foreach pin {Q Q_N GCLK X Y} {
            if {[dict exists $connections $pin] && [dict exists $loads [dict get $connections $pin]]} {
                incr count
                break
            }
        }
    }
    return $count
}

# The flip-flops whose clock pin is on a clock gate's output net, directly
# or through the kit buffers of the clock tree. A clock gate or flip-flop in
# the netlist whose pin the Liberty does not give stops the count.
proc tidal::block::gated_flip_flops {instances cells} {
    variable buffers
    set gated [dict create]
    set fanout [dict create]
    foreach instance $instances {
        lassign $instance cell name connections
        foreach pattern $buffers {
            if {[string match $pattern $cell] && [dict exists $connections A] && [dict exists $connections X]} {
                dict lappend fanout [dict get $connections A] [dict get $connections X]
            }
        }
        if {[dict exists $cells $cell] && [lindex [dict get $cells $cell] 1] eq "gate"} {
            set pin [lindex [dict get $cells $cell] 3]
            if {$pin eq ""} {
                tidal::fail "the Liberty gives $cell no clock_gate_out_pin"
            }
            if {[dict exists $connections $pin] && [dict get $connections $pin] ne ""} {
                dict set gated [dict get $connections $pin] 1
            }
        }
    }

    # the clock tree below each gate
    set queue [dict keys $gated]
    while {[llength $queue] > 0} {
        set queue [lassign $queue net]
        if {![dict exists $fanout $net]} {
            continue
        }
        foreach next [dict get $fanout $net] {
            if {$next ne "" && ![dict exists $gated $next]} {
                dict set gated $next 1
                lappend queue $next
            }
        }
    }

    set count 0
    foreach instance $instances {
        lassign $instance cell name connections
        if {![dict exists $cells $cell] || [lindex [dict get $cells $cell] 1] ne "flop"} {
            continue
        }
        set pin [lindex [dict get $cells $cell] 3]
        if {$pin eq ""} {
            tidal::fail "the Liberty gives $cell no clock pin that can be read"
        }
        if {[dict exists $connections $pin] && [dict exists $gated [dict get $connections $pin]]} {
            incr count
        }
    }
    return $count
}

# The latches and clock gates of each owner and the flip-flops behind the
# gates, as the block report gives them.
proc tidal::block::sequentials {instances cells classes} {
    set counts [tally $instances]
    set figures [dict create]
    foreach owner {library kit} {
        set sequential [sequential_counts $counts $classes $owner]
        dict set figures $owner\_latches [dict get $sequential latch]
        dict set figures $owner\_clock_gates [dict get $sequential gate]
    }
    dict set figures gated_flip_flops [gated_flip_flops $instances $cells]
    return $figures
}

# The sum of cell_leakage_power over a census, in the Liberty files' unit
# (both are in pW). A cell with no entry stops the sum.
proc tidal::block::leakage_sum {counts cells} {
    set sum 0.0
    dict for {name count} $counts {
        if {![dict exists $cells $name] || [lindex [dict get $cells $name] 2] eq ""} {
            tidal::fail "no cell_leakage_power for $name"
        }
        set sum [expr {$sum + $count * [lindex [dict get $cells $name] 2]}]
    }
    return $sum
}

# OpenSTA on the routed netlist with the flow's parasitics at tt: the
# block's power and its worst slacks.
proc tidal::block::sta {work} {
    variable design
    set results [results $work]
    set files [liberty_files]
    set script [file join [tidal::path $work] report.sta]
    tidal::write_file $script [string map [list \
        @KIT@ [dict get $files kit] @LIBRARY@ [dict get $files library] \
        @RESULTS@ $results @DESIGN@ $design] {
read_liberty @KIT@
read_liberty @LIBRARY@
read_verilog @RESULTS@/6_final.v
link_design @DESIGN@
read_sdc @RESULTS@/6_final.sdc
read_spef @RESULTS@/6_final.spef
set_propagated_clock [all_clocks]
report_power -digits 6
puts "setup:"
report_worst_slack -max -digits 4
puts "hold:"
report_worst_slack -min -digits 4
puts "outputs:"
report_checks -path_delay max -to [all_outputs] -digits 4
exit
}]
    set output [tidal::run [file join [tidal::path $work] report.sta.log] sta -no_init -no_splash $script]
    return [sta_figures $output]
}

# leakage_uw, total_uw, setup_ns and hold_ns from OpenSTA's output
proc tidal::block::sta_figures {output} {
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $output - internal switching leakage total]} {
        tidal::fail "OpenSTA printed no Total line of report_power"
    }
    if {![regexp {\nsetup:\s*\nworst slack (?:max )?(\S+)} $output - setup]
            || ![regexp {\nhold:\s*\nworst slack (?:min )?(\S+)} $output - hold]} {
        tidal::fail "OpenSTA printed no worst slack"
    }
    if {![regexp {\noutputs:\s*\n.*?\n\s*(\S+)\s+slack \((?:MET|VIOLATED)\)} $output - outputs]} {
        tidal::fail "OpenSTA printed no path to an output"
    }
    foreach value [list $leakage $total $setup $hold $outputs] {
        tidal::liberty::numeric "OpenSTA's output" $value
    }
    return [dict create leakage_uw [expr {$leakage * 1e6}] total_uw [expr {$total * 1e6}] \
                setup_ns $setup hold_ns $hold output_setup_ns $outputs]
}

# die_um2 and core_um2 from the flow's floorplan log
proc tidal::block::floorplan_areas {text} {
    set number {([-0-9.]+)}
    if {![regexp -line "Die BBox:\\s+\\(\\s*$number\\s+$number\\s*\\)\\s+\\(\\s*$number\\s+$number\\s*\\) um" \
                $text - x0 y0 x1 y1]
            || ![regexp -line {Core area:\s+(\S+) um\^2} $text - core]} {
        tidal::fail "the floorplan log gives no die box or core area"
    }
    foreach value [list $x0 $y0 $x1 $y1 $core] {
        tidal::liberty::numeric "the floorplan log" $value
    }
    return [dict create die_um2 [expr {($x1 - $x0) * ($y1 - $y0)}] core_um2 $core]
}

# The block's figures, one a line.
proc tidal::block::report {name work instances counts cells classes} {
    variable design
    set owner [expr {$name eq "twin" ? "kit" : "library"}]
    set own [dict keys [dict filter $classes script {cell class} {expr {[lindex $class 0] eq $owner}}]]
    set figures [sta $work]
    set logs [tidal::path $work logs ihp-sg13g2 $design base]
    if {![regexp -line {^Design area (\S+) um\^2 (\S+)% utilization} \
            [tidal::read_file [file join $logs 5_2_route.log]] - area utilisation]} {
        tidal::fail "the flow's 5_2_route.log gives no design area"
    }
    set areas [floorplan_areas [tidal::read_file [file join $logs 2_1_floorplan.log]]]
    set text ""
    append text "block $name\n"
    append text [format "die_area_um2 %.1f\n" [dict get $areas die_um2]]
    append text [format "core_area_um2 %.1f\n" [dict get $areas core_um2]]
    append text "cell_area_um2 $area\nutilisation_pct $utilisation\n"
    append text "instances [tcl::mathop::+ 0 {*}[dict values $counts]]\n"
    dict for {key value} [sequentials $instances $cells $classes] {
        append text "$key $value\n"
    }
    append text "buffered_latch_outputs [buffered $instances $own]\n"
    dict for {key value} $figures {
        append text [format "%s %.4g\n" $key $value]
    }
    append text [format "liberty_leakage_uw %.4g\n" [expr {[leakage_sum $counts $cells] * 1e-6}]]
    foreach cell [lsort [dict keys $counts]] {
        append text "cell $cell [dict get $counts $cell]\n"
    }
    return $text
}

# What a flow configuration gets wrong of the platform's traps: the platform
# reads no ADDITIONAL_LIBS, and it assigns its own map files after the
# design's configuration, so a map file set without override is lost.
proc tidal::block::config_faults {file} {
    if {![file readable $file]} {
        tidal::fail "$file is missing"
    }
    set problems {}
    set number 0
    foreach line [split [tidal::read_file $file] \n] {
        incr number
        set line [regsub {#.*$} $line ""]
        if {[regexp {^\s*(?:override\s+)?(?:export\s+)?ADDITIONAL_LIBS\s*[:+?!]?=} $line]} {
            lappend problems "$file:$number: ADDITIONAL_LIBS is ignored by the platform; use ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS"
        }
        if {[regexp {^\s*(override\s+)?(?:export\s+)?(LATCH_MAP_FILE|CLKGATE_MAP_FILE)\s*[:+?!]?=} $line - override name]
                && $override eq ""} {
            lappend problems "$file:$number: $name is assigned without override, so the platform's map replaces it"
        }
    }
    return $problems
}

# library:block rows of cells that the block holds
proc tidal::block::stale {pending counts} {
    set problems {}
    dict for {key reason} $pending {
        if {[regexp {^library:block:(.+)$} $key - cell] && [dict exists $counts $cell]} {
            lappend problems "stale $key: $cell is in the routed netlist"
        }
    }
    return $problems
}

# The block's latch part must be large enough for a real placement.
proc tidal::block::too_few_latches {counts classes floor} {
    set count [dict get [sequential_counts $counts $classes library] latch]
    if {$count < $floor} {
        return [list "$count of the library's latches, fewer than $floor"]
    }
    return {}
}

# OpenSTA's leakage against the Liberty sum, both in uW, within a share of
# the sum
proc tidal::block::leakage_mismatch {sta sum share} {
    tidal::liberty::numeric "OpenSTA's leakage" $sta
    tidal::liberty::numeric "the Liberty sum" $sum
    if {$sum <= 0} {
        return [list "a Liberty sum of $sum cannot be compared"]
    }
    if {abs($sta - $sum) > $share * $sum} {
        return [list [format "OpenSTA's leakage %.4g uW is %.1f %% from the Liberty sum %.4g uW" \
            $sta [expr {100.0 * ($sta - $sum) / $sum}] $sum]]
    }
    return {}
}
