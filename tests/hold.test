source [file join [file dirname [info script]] common.tcl]

set recipe [tidal::char::recipe tidal_dlhq_ll_1]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set labels {tidal_dlhq_ll_1 sg13g2_dlhq_1 "tt, 1.2 V, 27 C"}

# tables in the Liberty's form: rows by D slew, columns by GATE slew
proc tables {rise fall} {
    return [dict create rise $rise fall $fall]
}

# stand-ins for the transient, each given the searches' offsets of a round

# each search works from its own threshold on
proc threshold_trial {thresholds sessionName round offsets} {
    upvar 1 $sessionName session
    dict incr session transients
    return [dict map {name offset} $offsets {expr {$offset >= [dict get $thresholds $name]}}]
}

# every search fails, though every case works at the reference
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

# holds near today's cell at tt, with D slew 1 and GATE slew 2 unlike D
# slew 2 and GATE slew 1 in both cells
set thresholds {
    hold_rise_d1_g1 0.2 hold_rise_d1_g2 0.95 hold_rise_d2_g1 -0.135 hold_rise_d2_g2 0.71
    hold_fall_d1_g1 -0.031 hold_fall_d1_g2 0.45 hold_fall_d2_g1 -0.24 hold_fall_d2_g2 0.25
    kit_hold_rise_d1_g1 -0.09 kit_hold_rise_d1_g2 0.009 kit_hold_rise_d2_g1 -0.37 kit_hold_rise_d2_g2 -0.26
    kit_hold_fall_d1_g1 -0.029 kit_hold_fall_d1_g2 0.27 kit_hold_fall_d2_g1 -0.27 kit_hold_fall_d2_g2 0.05
}

proc standin_run {recipe trial} {
    set session [dict create transients 0 seconds 0.0]
    return [tidal::hold::run session $recipe $::labels $trial hold/standin 1]
}

# the figures of a run's text, each printed once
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

# the time at which PWL pairs cross a level, in ns
proc crossing {pairs level} {
    foreach {time value} $pairs {
        if {[info exists before] && ($before - $level) * ($value - $level) <= 0 && $value != $before} {
            return [expr {1e9 * ($then + ($time - $then) * ($level - $before) / ($value - $before))}]
        }
        set then $time
        set before $value
    }
    error "no crossing of $level"
}

# cases

test hold-1 {eight cases at the first and last constraint slews, slew index 1 the first} -body {
    set cases [tidal::hold::cases $recipe]
    list [dict keys $cases] [dict get $cases rise_d1_g2] [dict get $cases fall_d2_g1 edge]
} -result {{rise_d1_g1 rise_d1_g2 rise_d2_g1 rise_d2_g2 fall_d1_g1 fall_d1_g2 fall_d2_g1 fall_d2_g2} {edge 1 data_slew 0.0186 clock_slew 2.5074 far 6.210000000000001} 0}

# the largest excess

test hold-2 {the largest excess is found off the diagonal, where swapped slew axes would give another} -body {
    set cell [tables {{0.2 0.9} {0.1 0.5}} {{0.0 0.4} {-0.2 0.2}}]
    set kit [tables {{-0.1 0.0} {-0.4 -0.3}} {{0.0 0.3} {-0.3 0.1}}]
    lrange [tidal::hold::excess $cell $kit] 0 1
} -result {rise_d1_g2 0.9}

test hold-3 {the largest excess is found first and last, from either cell's table} -body {
    set flat {{0.0 0.0} {0.0 0.0}}
    list [lrange [tidal::hold::excess [tables {{0.5 0.1} {0.2 0.3}} $flat] [tables $flat $flat]] 0 1] \
        [lrange [tidal::hold::excess [tables $flat {{0.2 0.1} {0.3 0.5}}] [tables $flat $flat]] 0 1] \
        [lrange [tidal::hold::excess [tables $flat $flat] [tables {{-0.5 -0.1} {-0.2 -0.3}} $flat]] 0 1] \
        [lrange [tidal::hold::excess [tables $flat $flat] [tables $flat {{-0.2 -0.1} {-0.3 -0.5}}]] 0 1]
} -result {{rise_d1_g1 0.5} {fall_d2_g2 0.5} {rise_d1_g1 0.5} {fall_d2_g2 0.5}}

test hold-4 {an excess negative everywhere gives the largest, the least negative} -body {
    set cell [tables {{-0.3 -0.2} {-0.5 -0.4}} {{-0.3 -0.2} {-0.5 -0.4}}]
    set kit [tables {{0.1 0.1} {0.1 0.1}} {{0.1 0.0} {0.1 0.1}}]
    lrange [tidal::hold::excess $cell $kit] 0 1
} -result {fall_d1_g2 -0.2}

test hold-5 {a missing edge, a missing case or a value that is not a number fails} -body {
    set good {{0.1 0.2} {0.3 0.4}}
    list [fails {tidal::hold::excess [dict create rise $good] [tables $good $good]}] \
        [fails {tidal::hold::excess [tables $good {{0.1 0.2} {0.3}}] [tables $good $good]}] \
        [fails {tidal::hold::excess [tables $good $good] [tables $good {{0.1 0.2}}]}] \
        [fails {tidal::hold::excess [tables $good $good] [tables {{0.1 x} {0.3 0.4}} $good]}] \
        [fails {tidal::hold::excess [tables {{0.1 nan} {0.3 0.4}} $good] [tables $good $good]}]
} -result {{fails: the cell table has no fall constraint} {fails: the cell fall table is not 2 by 2: {0.1 0.2} {0.3}} {fails: the kit fall table is not 2 by 2: {0.1 0.2}} {fails: the kit rise table holds 'x', not a number} {fails: the cell rise table holds 'nan', not a number}}

test hold-6 {search results become tables by D slew and GATE slew, and a missing one fails} -body {
    set found [dict map {name value} $thresholds {set value}]
    list [dict get [tidal::hold::tables $found cell] rise] [dict get [tidal::hold::tables $found kit] fall] \
        [fails {tidal::hold::tables [dict remove $found kit_hold_fall_d2_g1] kit}]
} -result {{{0.2 0.95} {-0.135 0.71}} {{-0.029 0.27} {-0.27 0.05}} {fails: no hold for kit_hold_fall_d2_g1}}

# deck and waveforms

test hold-7 {each copy follows its own cell's port order and has its own D source} -body {
    set file [case_file hold_cells.spice]
    set ports [dict create cell [tidal::leak::ports $file tidal_dlhq_ll_1] kit [tidal::leak::ports $file sg13g2_dlhq_1]]
    set cells {cell tidal_dlhq_ll_1 kit sg13g2_dlhq_1}
    set text [tidal::hold::deck title "" [list $file] $cells $ports {} $recipe [tidal::hold::cases $recipe]]
    list [regexp -all -inline -line {^xcell_rise_d1_g2 .*$|^xkit_rise_d1_g2 .*$|^v\S+_rise_d1_g2\S* .*$} $text] \
        [llength [regexp -all -inline -line {^x} $text]] [llength [regexp -all -inline -line {^vd_} $text]]
} -result {{{vgate_rise_d1_g2 gate_rise_d1_g2 0 pwl(0 0 1 0)} {xcell_rise_d1_g2 d_rise_d1_g2_cell gate_rise_d1_g2 q_rise_d1_g2_cell vdd 0 tidal_dlhq_ll_1} {vd_rise_d1_g2_cell d_rise_d1_g2_cell 0 pwl(0 0 1 0)} {xkit_rise_d1_g2 q_rise_d1_g2_kit d_rise_d1_g2_kit gate_rise_d1_g2 vdd 0 sg13g2_dlhq_1} {vd_rise_d1_g2_kit d_rise_d1_g2_kit 0 pwl(0 0 1 0)}} 16 16}

test hold-8 {a port that the bench does not drive fails} -body {
    set ports {cell {D GATE Q VDD VSS} kit {Q D GATE RESET_B VDD VSS}}
    fails {tidal::hold::deck title "" {} {cell tidal_dlhq_ll_1 kit sg13g2_dlhq_1} $ports {} $recipe [tidal::hold::cases $recipe]}
} -result {fails: sg13g2_dlhq_1 has the port RESET_B, which the hold bench does not drive}

test hold-9 {D crosses half the swing the offset after GATE does, on its own edge, with every ramp after time zero} -body {
    set cases [tidal::hold::cases $recipe]
    set offsets [dict create]
    foreach name [dict keys [tidal::hold::searches $cases]] {
        dict set offsets $name 0.05
    }
    dict set offsets kit_hold_rise_d2_g1 -0.4
    dict set offsets hold_fall_d1_g2 0.3
    lassign [tidal::hold::sequence $recipe $cases $offsets 1.2] sources measures stop levels
    set found {}
    foreach {source name} {vd_rise_d2_g1_kit kit_hold_rise_d2_g1 vd_fall_d1_g2_cell hold_fall_d1_g2} {
        regexp {^vd_(\w+)_(cell|kit)$} $source - case side
        set gate [dict get $sources vgate_$case]
        set d [dict get $sources $source]
        lappend found [format %.4f [expr {[crossing $d 0.6] - [crossing $gate 0.6]}]] \
            [lindex $d 1] [lindex $d end] [lindex $gate 1] [lindex $gate end] [dict get $levels $name]
    }
    set first [tcl::mathfunc::min {*}[lmap {source pairs} $sources {lindex $pairs 2}]]
    lappend found [expr {$first >= 0.1e-9 - 1e-15}] [expr {$stop < 12e-9}]
} -result {-0.4000 0 1.2 1.2 0 0 0.3000 1.2 0 1.2 0 1 1 1}

# the searches on stand-ins

test hold-10 {searches on a stand-in land within their resolution of each threshold, under the figures' names} -body {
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
    set worst [expr {[dict get $figures hold_rise_d2_g2_ns] - [dict get $figures kit_hold_rise_d2_g2_ns]}]
    list $misses [dict size $figures] [expr {abs($excess - $worst) < 0.0002}] \
        [regexp -line {^largest excess \S+ ns at rise_d2_g2$} $text] [regexp -line {^1[0-6] transients in 0.0 s$} $text]
} -result {{} 17 1 1 1}

test hold-11 {a search that never passes stops the bench with its case named and no figure} -body {
    catch {puts [standin_run $recipe failing_trial]} message
    set message
} -output {} -result {point hold/standin: hold_rise_d1_g1 found no bracket within 2.062 ns of the GATE edge}

test hold-12 {a search that always passes stops the bench with its case named and no figure} -body {
    catch {puts [standin_run $recipe passing_trial]} message
    set message
} -output {} -result {point hold/standin: hold_rise_d1_g1 found no bracket within 2.062 ns of the GATE edge}

test hold-13 {searches that do not converge within the recipe's steps stop the bench with no figure} -body {
    set short $recipe
    dict set short search most_steps 5
    catch {puts [standin_run $short [list threshold_trial $thresholds]]} message
    set message
} -output {} -match glob -result {point hold/standin: *hold_rise_d1_g2, *kit_hold_fall_d2_g2 did not converge in 5 steps}

test hold-14 {a case that fails with D far after the GATE edge stops the bench} -body {
    set late [dict replace $thresholds kit_hold_fall_d2_g2 20.0]
    catch {puts [standin_run $recipe [list threshold_trial $late]]} message
    set message
} -output {} -result {point hold/standin: kit_hold_fall_d2_g2 fails even with D 10.358 ns after the GATE edge}

# the command's words

test hold-15 {sign-off options without the netlist and header, and a header without a netlist, fail} -body {
    list [tidal_run [list PDK_ROOT $pdk] hold -figure tidal_dlhq_ll_1] \
        [tidal_run [list PDK_ROOT $pdk] hold -header [case_file hold_header_no_vdd.spice] tidal_dlhq_ll_1] \
        [tidal_run [list PDK_ROOT $pdk] hold -netlist [case_file hold_cells.spice] -header [case_file hold_header_no_vdd.spice] -corner tt tidal_dlhq_ll_1] \
        [tidal_run [list PDK_ROOT $pdk] hold -temp hot tidal_dlhq_ll_1] \
        [tidal_run [list PDK_ROOT $pdk] hold -temp 27]
} -result {{1 {tidal: hold: -figure and -dir go with -netlist and -header}} {1 {tidal: hold: -netlist and -header go together}} {1 {tidal: hold: with -header the corner and temperature are the header's}} {1 {tidal: hold: -temp takes numbers, not 'hot'}} {1 {tidal: no cell given}}}

test hold-16 {a header without a temperature or a supply, and a netlist without the kit cell, fail before ngspice} -body {
    set dir [makeDirectory hold_words]
    set cells [case_file hold_cells.spice]
    set outputs {}
    foreach {netlist header} [list $cells [case_file hold_header_no_temp.spice] $cells [case_file hold_header_no_vdd.spice] \
            [case_file leak_cell.spice] [case_file leak_header.spice]] {
        lassign [tidal_run [list PDK_ROOT $pdk] hold -figure -netlist $netlist -header $header -dir $dir tidal_dlhq_ll_1] status output
        lappend outputs $status [regsub -all {\S+/} $output {}]
    }
    set outputs
} -result {1 {tidal: hold_header_no_temp.spice sets no single .temp} 1 {tidal: hold_header_no_vdd.spice sets no .param vdd} 1 {tidal: leak_cell.spice holds no .subckt sg13g2_dlhq_1}}

cleanupTests
