source [file join [file dirname [info script]] common.tcl]

set recipe [tidal::char::recipe tidal_icg_ll_2]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set labels {tidal_icg_ll_2 sg13g2_lgcp_1 "tt, 1.2 V, 27 C"}

# tables in the Liberty's form: rows by E slew, columns by CLK slew
proc tables {rise fall} {
    return [dict create rise $rise fall $fall]
}

# stand-ins for the transient, each given the searches' offsets of a round

proc threshold_trial {thresholds sessionName round offsets} {
    upvar 1 $sessionName session
    dict incr session transients
    return [dict map {name offset} $offsets {expr {$offset >= [dict get $thresholds $name]}}]
}

proc failing_trial {sessionName round offsets} {
    upvar 1 $sessionName session
    dict incr session transients
    return [dict map {name offset} $offsets {expr {$round eq "reference"}}]
}

proc passing_trial {sessionName round offsets} {
    upvar 1 $sessionName session
    dict incr session transients
    return [dict map {name offset} $offsets {expr {1}}]
}

# holds near the schematic-level clock gate at tt, with the largest excess
# planted at rise_d2_g1, off the diagonal, where E slew 2 and CLK slew 1
# differ from E slew 1 and CLK slew 2 in both cells
set thresholds {
    hold_rise_d1_g1 -0.07 hold_rise_d1_g2 -0.185 hold_rise_d2_g1 -0.2 hold_rise_d2_g2 -0.37
    hold_fall_d1_g1 -0.24 hold_fall_d1_g2 -0.89 hold_fall_d2_g1 -0.67 hold_fall_d2_g2 -1.25
    kit_hold_rise_d1_g1 -0.046 kit_hold_rise_d1_g2 -0.0044 kit_hold_rise_d2_g1 -0.36 kit_hold_rise_d2_g2 -0.26
    kit_hold_fall_d1_g1 -0.03 kit_hold_fall_d1_g2 0.19 kit_hold_fall_d2_g1 -0.25 kit_hold_fall_d2_g2 -0.0206
}

proc standin_run {recipe trial} {
    set session [dict create transients 0 seconds 0.0]
    return [tidal::hold::run session $recipe $::labels $trial hold/standin 1]
}

proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            if {[dict exists $found $name]} {
                error "$name is printed twice"
            }
            dict set found $name $value
        }
    }
    return $found
}

# the times at which PWL pairs cross a level, in ns
proc crossings {pairs level} {
    set found {}
    foreach {time value} $pairs {
        if {[info exists before] && ($before - $level) * ($value - $level) <= 0 && $value != $before} {
            lappend found [expr {1e9 * ($then + ($time - $then) * ($level - $before) / ($value - $before))}]
        }
        set then $time
        set before $value
    }
    return $found
}

# tidal.tcl of a project copy in which the clock gate counts as drawn
proc copy_run {copy args} {
    set script [file join $copy cells tidal_icg_ll_2 tidal_icg_ll_2.tcl]
    if {![file exists $script]} {
        tidal::write_file $script "# stands in for the layout script\n"
    }
    return [tool env PDK_ROOT=$::pdk tclsh [file join $copy tidal.tcl] {*}$args]
}

# cases

test hold-icg-1 {the clock gate's recipe gives eight cases of E against CLK and sixteen searches} -body {
    set cases [tidal::hold::cases $recipe]
    list [dict get $recipe kind] [dict keys $cases] [dict get $cases fall_d1_g2] \
        [llength [dict keys [tidal::hold::searches $cases]]] [tidal::leak::neighbour tidal_icg_ll_2 $recipe]
} -result {clock_gate {rise_d1_g1 rise_d1_g2 rise_d2_g1 rise_d2_g2 fall_d1_g1 fall_d1_g2 fall_d2_g1 fall_d2_g2} {edge 0 data_slew 0.0186 clock_slew 2.5074 far 6.210000000000001} 16 {cell sg13g2_lgcp_1 nodes {int_GATE IQ net1 !IQ CLKB !CLK CLKBB CLK net3 !GCLK} pins {E GATE}}}

# deck

test hold-icg-2 {each copy follows its own port order, the kit's GATE takes the copy's E source and the case's CLK is shared} -body {
    set file [case_file hold_icg_cells.spice]
    set ports [dict create cell [tidal::leak::ports $file tidal_icg_ll_2] kit [tidal::leak::ports $file sg13g2_lgcp_1]]
    set cells {cell tidal_icg_ll_2 kit sg13g2_lgcp_1}
    set text [tidal::hold::deck title "" [list $file] $cells $ports {E GATE} $recipe [tidal::hold::cases $recipe]]
    list [regexp -all -inline -line {^xcell_rise_d1_g2 .*$|^xkit_rise_d1_g2 .*$|^v\S+_rise_d1_g2\S* .*$} $text] \
        [llength [regexp -all -inline -line {^x} $text]] [llength [regexp -all -inline -line {^ve_} $text]] \
        [llength [regexp -all -inline -line {^vclk_} $text]] [llength [regexp -all -inline -line {^c\S+ gclk_\S+ 0 \{load\}$} $text]]
} -result {{{vclk_rise_d1_g2 clk_rise_d1_g2 0 pwl(0 0 1 0)} {xcell_rise_d1_g2 clk_rise_d1_g2 e_rise_d1_g2_cell gclk_rise_d1_g2_cell vdd 0 tidal_icg_ll_2} {ve_rise_d1_g2_cell e_rise_d1_g2_cell 0 pwl(0 0 1 0)} {xkit_rise_d1_g2 gclk_rise_d1_g2_kit clk_rise_d1_g2 e_rise_d1_g2_kit vdd 0 sg13g2_lgcp_1} {ve_rise_d1_g2_kit e_rise_d1_g2_kit 0 pwl(0 0 1 0)}} 16 16 8 16}

test hold-icg-3 {a kit cell without the pin names of the recipe, or with a port the bench does not drive, fails} -body {
    set cells {cell tidal_icg_ll_2 kit sg13g2_lgcp_1}
    set cases [tidal::hold::cases $recipe]
    list [fails {tidal::hold::deck title "" {} $cells {cell {CLK E GCLK VDD VSS} kit {GCLK CLK GATE VDD VSS}} {} $recipe $cases}] \
        [fails {tidal::hold::deck title "" {} $cells {cell {CLK E GCLK VDD VSS} kit {GCLK CLK GATE SCE VDD VSS}} {E GATE} $recipe $cases}] \
        [fails {tidal::hold::deck title "" {} $cells {cell {CLK E GCLK TE VDD VSS} kit {GCLK CLK GATE VDD VSS}} {E GATE} $recipe $cases}]
} -result {{fails: sg13g2_lgcp_1 has the port GATE, which the hold bench does not drive} {fails: sg13g2_lgcp_1 has the port SCE, which the hold bench does not drive} {fails: tidal_icg_ll_2 has the port TE, which the hold bench does not drive}}

# waveforms and measurements

test hold-icg-4 {CLK rises once and stays high, E crosses half the swing the offset after it, and every ramp starts after time zero} -body {
    set cases [tidal::hold::cases $recipe]
    set offsets [dict create]
    foreach name [dict keys [tidal::hold::searches $cases]] {
        dict set offsets $name 0.05
    }
    dict set offsets kit_hold_rise_d2_g1 -0.4
    dict set offsets hold_fall_d1_g2 -0.9
    lassign [tidal::hold::sequence $recipe $cases $offsets 1.2] sources measures stop levels optional
    set found {}
    foreach {source name} {ve_rise_d2_g1_kit kit_hold_rise_d2_g1 ve_fall_d1_g2_cell hold_fall_d1_g2} {
        regexp {^ve_(\w+)_(cell|kit)$} $source - case side
        set clock [dict get $sources vclk_$case]
        set e [dict get $sources $source]
        lappend found [format %.4f [expr {[lindex [crossings $e 0.6] 0] - [lindex [crossings $clock 0.6] 0]}]] \
            [lindex $e 1] [lindex $e end] [lindex $clock 1] [lindex $clock end] [llength [crossings $clock 0.6]] \
            [dict get $levels $name]
    }
    set first [tcl::mathfunc::min {*}[lmap {source pairs} $sources {lindex $pairs 2}]]
    lappend found [expr {$first >= 0.1e-9 - 1e-15}] [expr {$stop < 12e-9}]
} -result {-0.4000 0 1.2 0 1.2 1 0 -0.9000 1.2 0 0 1.2 1 1 1 1}

test hold-icg-5 {a full pulse is timed from CLK and watched once near VDD, no pulse is watched from time zero} -body {
    set cases [tidal::hold::cases $recipe]
    set offsets [dict map {name where} [tidal::hold::searches $cases] {expr {0.05}}]
    lassign [tidal::hold::sequence $recipe $cases $offsets 1.2] sources measures stop levels optional
    set commands [dict create]
    foreach measure $measures {
        dict set commands [lindex $measure 0] [regsub -all {=[0-9.]+e[-+]\d+} [lindex $measure 1] {=T}]
    }
    list [dict filter $commands key *_kit_hold_fall_d2_g1] [dict filter $commands key *_kit_hold_rise_d2_g1] \
        [lsort [lsearch -all -inline $optional *kit_hold_fall_d2_g1]] [llength $optional]
} -result {{end_kit_hold_fall_d2_g1 {find v(gclk_fall_d2_g1_kit) at=T} delay_kit_hold_fall_d2_g1 {trig v(clk_fall_d2_g1) val=0.6 td=T rise=1 targ v(gclk_fall_d2_g1_kit) val=0.6 td=T rise=1} near_kit_hold_fall_d2_g1 {when v(gclk_fall_d2_g1_kit)=1.14 td=0 rise=1} dip_kit_hold_fall_d2_g1 {min v(gclk_fall_d2_g1_kit) from=$&near_kit_hold_fall_d2_g1 to=T}} {end_kit_hold_rise_d2_g1 {find v(gclk_rise_d2_g1_kit) at=T} peak_kit_hold_rise_d2_g1 {max v(gclk_rise_d2_g1_kit) from=T to=T}} {delay_kit_hold_fall_d2_g1 near_kit_hold_fall_d2_g1} 16}

test hold-icg-6 {the latch keeps its own waveforms and measurements: GATE falls, and Q is watched from time zero with nothing optional} -body {
    set latch [tidal::char::recipe tidal_dlhq_ll_1]
    set cases [tidal::hold::cases $latch]
    set offsets [dict map {name where} [tidal::hold::searches $cases] {expr {0.05}}]
    lassign [tidal::hold::sequence $latch $cases $offsets 1.2] sources measures stop levels optional
    list [lindex [dict get $sources vgate_fall_d1_g1] 1] [lindex [dict get $sources vgate_fall_d1_g1] end] \
        [lsort -unique [lmap measure $measures {lindex [split [lindex $measure 0] _] 0}]] $optional
} -result {1.2 0 {end peak} {}}

# the criterion on planted values

# one search's values: a pulse {end delay near dip} or none {end peak}, in V and s
proc planted {entries} {
    set levels [dict create]
    set values {}
    dict for {name entry} $entries {
        if {[llength $entry] == 4} {
            lassign $entry end delay near dip
            dict set levels $name 1
            lappend values end_$name $end delay_$name $delay near_$name $near dip_$name $dip
        } else {
            lassign $entry end peak
            dict set levels $name 0
            lappend values end_$name $end peak_$name $peak
        }
    }
    return [list $levels $values]
}

test hold-icg-7 {a pulse works up to 10 % pushout and 10 % dip and fails just past either, no pulse works up to a 10 % glitch} -body {
    set session [dict create transients 0 seconds 0.0]
    set pulse {1.2 100e-12 1e-9 1.19}
    lassign [planted [dict create slow $pulse fast $pulse dipped $pulse kept $pulse low $pulse ended $pulse \
        quiet {0 0.001} glitched {0 0.001}]] levels values
    set reference [tidal::hold::verdicts session $recipe $levels $values 1.2 hold/planted reference]
    lassign [planted [dict create slow {1.2 110.5e-12 1e-9 1.19} fast {1.2 109.5e-12 1e-9 1.19} \
        dipped {1.2 100e-12 1e-9 1.074} kept {1.2 100e-12 1e-9 1.086} low {1.068 -1 -1 -0.01} \
        ended {1.092 100e-12 1e-9 1.09} quiet {0.01 0.114} glitched {0.01 0.126}]] levels values
    list $reference [tidal::hold::verdicts session $recipe $levels $values 1.2 hold/planted 1] [dict get $session settled slow]
} -result {{slow 1 fast 1 dipped 1 kept 1 low 1 ended 1 quiet 1 glitched 1} {slow 0 fast 1 dipped 0 kept 1 low 0 ended 1 quiet 1 glitched 0} 100e-12}

test hold-icg-8 {a pulse with no reference round, or one that ends high with no delay, fails} -body {
    set session [dict create transients 0 seconds 0.0]
    lassign [planted {late {1.2 100e-12 1e-9 1.19}}] levels values
    set first [fails {tidal::hold::verdicts session $recipe $levels $values 1.2 hold/planted 1}]
    lassign [planted {late {1.2 -1 1e-9 1.19}}] levels values
    list $first [fails {tidal::hold::verdicts session $recipe $levels $values 1.2 hold/planted reference}]
} -result {{fails: point hold/planted: late has no settled delay} {fails: point hold/planted/reference: Q ends at the new value but its delay was not measured}}

# the largest excess

test hold-icg-9 {the largest excess of the clock gate's tables is found first, last and off the diagonal} -body {
    set cell [tables {{-0.0725 -0.185} {-0.41 -0.37}} {{-0.24 -0.89} {-0.67 -1.25}}]
    set kit [tables {{-0.0462 -0.0044} {-0.36 -0.26}} {{-0.03 0.19} {-0.25 -0.0206}}]
    set last [tables {{-0.0725 -0.185} {-0.41 -0.37}} {{-0.24 -0.89} {-0.67 0.1}}]
    set corner [tables {{-0.0725 -0.185} {-0.1 -0.37}} {{-0.24 -0.89} {-0.67 -1.25}}]
    lmap {first second} [list $cell $kit $last $kit $corner $kit $kit $corner] {
        lassign [tidal::hold::excess $first $second] worst largest
        list $worst [format %.4f $largest]
    }
} -result {{rise_d1_g1 -0.0263} {fall_d2_g2 0.1206} {rise_d2_g1 0.2600} {fall_d2_g2 1.2294}}

test hold-icg-10 {a missing search, a missing edge and a value that is not a number fail} -body {
    set found [dict map {name value} $thresholds {set value}]
    set good {{0.1 0.2} {0.3 0.4}}
    list [fails {tidal::hold::tables [dict remove $found hold_rise_d1_g2] cell}] \
        [fails {tidal::hold::excess [dict create fall $good] [tables $good $good]}] \
        [fails {tidal::hold::excess [tables $good $good] [tables $good {{0.1 -} {0.3 0.4}}]}] \
        [fails {tidal::hold::excess [tables $good {{0.1 0.2} {inf 0.4}}] [tables $good $good]}]
} -result {{fails: no hold for hold_rise_d1_g2} {fails: the cell table has no rise constraint} {fails: the kit fall table holds '-', not a number} {fails: the cell fall table holds 'inf', not a number}}

# the searches on stand-ins

test hold-icg-11 {searches land within their resolution of each threshold, and the table names E and CLK} -body {
    set text [standin_run $recipe [list threshold_trial $thresholds]]
    set figures [figures $text]
    set misses {}
    dict for {name threshold} $thresholds {
        set value [dict get $figures ${name}_ns]
        if {$value < $threshold - 0.0001 || $value > $threshold + max(0.0002, 0.05 * abs($value)) + 0.0001} {
            lappend misses "$name $value $threshold"
        }
    }
    set excess [dict get $figures hold_excess_ns]
    set worst [expr {[dict get $figures hold_rise_d2_g1_ns] - [dict get $figures kit_hold_rise_d2_g1_ns]}]
    list $misses [dict size $figures] [expr {abs($excess - $worst) < 0.0002}] [expr {abs($excess - 0.16) < 0.011}] \
        [lindex [split $text \n] 1] [regexp -line {^largest excess \S+ ns at rise_d2_g1$} $text] \
        [regexp -line {^1[0-6] transients in 0.0 s$} $text]
} -result {{} 17 1 1 {case           E slew   CLK slew   tidal_icg_ll_2    sg13g2_lgcp_1   excess} 1 1}

test hold-icg-12 {a search that never passes, or always passes, stops the bench with its case named and no figure} -body {
    catch {puts [standin_run $recipe failing_trial]} never
    catch {puts [standin_run $recipe passing_trial]} always
    list $never $always
} -output {} -result {{point hold/standin: hold_rise_d1_g1 found no bracket within 2.062 ns of the CLK edge} {point hold/standin: hold_rise_d1_g1 found no bracket within 2.062 ns of the CLK edge}}

test hold-icg-13 {searches that do not converge within the recipe's steps stop the bench with no figure} -body {
    set short $recipe
    dict set short search most_steps 5
    catch {puts [standin_run $short [list threshold_trial $thresholds]]} message
    set message
} -output {} -match glob -result {point hold/standin: *hold_fall_d2_g2* did not converge in 5 steps}

test hold-icg-14 {a case that fails with E far after the CLK edge stops the bench with no figure} -body {
    set late [dict replace $thresholds kit_hold_fall_d2_g2 20.0]
    catch {puts [standin_run $recipe [list threshold_trial $late]]} message
    set message
} -output {} -result {point hold/standin: kit_hold_fall_d2_g2 fails even with E 10.358 ns after the CLK edge}

# the command's sign-off form

test hold-icg-15 {a header without a temperature, and a netlist without the kit clock gate, fail before ngspice} -body {
    set copy [project_copy hold_icg_words]
    set dir [makeDirectory hold_icg_words_run]
    set outputs {}
    foreach {netlist header} [list [case_file hold_icg_cells.spice] [case_file hold_header_no_temp.spice] \
            [case_file hold_icg_no_kit.spice] [case_file leak_header.spice]] {
        lassign [copy_run $copy hold -figure -netlist $netlist -header $header -dir $dir tidal_icg_ll_2] status output
        lappend outputs $status [regsub -all {\S+/} $output {}]
    }
    set outputs
} -cleanup {file delete -force $copy} -result {1 {tidal: hold_header_no_temp.spice sets no single .temp} 1 {tidal: hold_icg_no_kit.spice holds no .subckt sg13g2_lgcp_1}}

cleanupTests
