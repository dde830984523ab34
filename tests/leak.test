source [file join [file dirname [info script]] common.tcl]

set recipe [tidal::char::recipe tidal_dlhq_ll_1]
set kit_order {!D&!GATE&!Q !D&!GATE&Q !D&GATE&!Q D&!GATE&!Q D&!GATE&Q D&GATE&Q}

proc recheck_case {name args} {
    set dir [makeDirectory leak_$name]
    return [fails {tidal::leak::recheck [case_file $name] 0 [case_file leak_cell.spice] [case_file leak_header.spice] $dir {*}$args}]
}

# states

test leak-1 {the latch has six states, in the kit Liberty's order} -body {
    lmap state [tidal::leak::states $recipe] {tidal::leak::when $recipe $state}
} -result $kit_order

test leak-2 {a when string reads back as its state, spaces allowed} -body {
    list [tidal::leak::parse_when $recipe "D & !GATE & Q"] [tidal::leak::parse_when $recipe "GATE&D&Q"]
} -result {{D 1 GATE 0 Q 1} {D 1 GATE 1 Q 1}}

test leak-3 {a when that is not a state of the cell fails} -body {
    lmap text {"!D&GATE&Q" "D&GATE" "D&D&GATE&Q" "D&GATE&Q&RESET_B" "D|GATE|Q" ""} {
        fails {tidal::leak::parse_when $recipe $text}
    }
} -result {{fails: when "!D&GATE&Q" is not a state of the cell} {fails: when "D&GATE" is not a state of the cell} {fails: when "D&D&GATE&Q" names D twice} {fails: when "D&GATE&Q&RESET_B" names 'RESET_B', which the cell does not have} {fails: when "D|GATE|Q" is not a product of pins} {fails: when "" is not a state of the cell}}

test leak-4 {a copy holds its inputs at the rails and its storage nets by nodeset} -body {
    set state [tidal::leak::parse_when $recipe "D&!GATE&!Q"]
    set copy [tidal::leak::instance s4 tidal_dlhq_ll_1 {D GATE Q VDD VSS} $recipe $state {s !Q sb Q} 1.2]
    list [lrange [dict get $copy lines] 1 4] [lindex [dict get $copy lines] end] [dict get $copy power]
} -result {{{xcell d gate q vdd 0 tidal_dlhq_ll_1} {vvdd vdd 0 1.2} {vd d 0 1.2} {vgate gate 0 0}} {.nodeset v(xs4.q)=0 v(xs4.xcell.s)=1.2 v(xs4.xcell.sb)=0} {1.2 * i(v.xs4.vvdd) + 1.2 * i(v.xs4.vd) + 0 * i(v.xs4.vgate)}}

test leak-5 {the kit cell's own port order and a port that no state sets} -body {
    set state [tidal::leak::parse_when $recipe "D&GATE&Q"]
    set copy [tidal::leak::instance k6 sg13g2_dlhq_1 {Q D GATE VDD VSS} $recipe $state {qint Q qint_b !Q} 1.08]
    list [lindex [dict get $copy lines] 1] [lindex [dict get $copy lines] end] \
        [fails {tidal::leak::instance k6 sg13g2_dlhq_1 {Q D GATE RESET_B VDD VSS} $recipe $state {} 1.08}]
} -result {{xcell q d gate vdd 0 sg13g2_dlhq_1} {.nodeset v(xk6.q)=1.08 v(xk6.xcell.qint)=1.08 v(xk6.xcell.qint_b)=0} {fails: sg13g2_dlhq_1 has the port RESET_B, which its state does not set}}

test leak-6 {a storage net set to no pin of the state fails} -body {
    set state [tidal::leak::parse_when $recipe "D&GATE&Q"]
    fails {tidal::leak::instance s6 tidal_dlhq_ll_1 {D GATE Q VDD VSS} $recipe $state {s !QN} 1.2}
} -result {fails: the node s of tidal_dlhq_ll_1 is set to '!QN', which is no pin of the state}

# worst and recheck verdicts

test leak-7 {an entry 11 % off fails and one 9 % off passes} -body {
    set high [list tidal_dlhq_ll_1 D&GATE&Q 111.0 100.0 [tidal::leak::error_pct 111.0 100.0]]
    set low [list tidal_dlhq_ll_1 D&GATE&Q 91.0 100.0 [tidal::leak::error_pct 91.0 100.0]]
    list [fails {tidal::leak::within $high 10}] [fails {tidal::leak::within $low 10}] \
        [fails {tidal::leak::within [list c w 89.0 100.0 [tidal::leak::error_pct 89.0 100.0]] 10}]
} -result {{fails: tidal_dlhq_ll_1 when D&GATE&Q is 11.0 % from its rerun, past the 10 % limit} ok {fails: c when w is 11.0 % from its rerun, past the 10 % limit}}

test leak-8 {the worst entry is found in either order} -body {
    set rows {{c a 1 1 2.0} {c b 1 1 7.5} {c d 1 1 0.5}}
    list [tidal::leak::worst_row $rows] [tidal::leak::worst_row [lreverse $rows]] [fails {tidal::leak::worst_row {}}]
} -result {{c b 1 1 7.5} {c b 1 1 7.5} {fails: no leakage entry to recheck}}

test leak-9 {each cell's worst state is its own, in either order} -body {
    set rows {{s1 10.0 300.0} {s2 40.0 200.0} {s3 20.0 400.0}}
    list [tidal::leak::worst_states $rows] [tidal::leak::worst_states [lreverse $rows]]
} -result {{s2 40.0 s3 400.0 0.1} {s2 40.0 s3 400.0 0.1}}

test leak-10 {a rerun with no leakage fails} -body {
    fails {tidal::leak::error_pct 10.0 0.0}
} -result {fails: a rerun gave 0.0 pW, which is no leakage}

test leak-11 {the recheck limit is the specification's} -body {
    tidal::leak::limit
} -result 10

# inputs of the recheck

test leak-12 {leakage units} -body {
    list [tidal::leak::unit 1pW] [tidal::leak::unit 1nW] [fails {tidal::leak::unit pW}] [fails {tidal::leak::unit 1fJ}]
} -result {1.0 1000.0 {fails: leakage_power_unit 'pW' is not a power} {fails: leakage_power_unit '1fJ' is not a power}}

test leak-13 {a header needs one .temp and a .param vdd} -body {
    list [tidal::leak::header_conditions ".lib x mos_tt\n.temp 125\n.param vdd=1.08\n" h] \
        [fails {tidal::leak::header_conditions ".param vdd=1.2\n" h}] \
        [fails {tidal::leak::header_conditions ".temp 25\n.temp 27\n.param vdd=1.2\n" h}] \
        [fails {tidal::leak::header_conditions ".temp 25\n" h}] \
        [fails {tidal::leak::header_conditions ".temp hot\n.param vdd=1.2\n" h}]
} -result {{125 1.08} {fails: h sets no single .temp} {fails: h sets no single .temp} {fails: h sets no .param vdd} {fails: h has 'hot' where a number belongs}}

test leak-14 {a Liberty entry without its when fails} -body {
    recheck_case leak_no_when.lib
} -match glob -result {fails: tidal_dlhq_ll_1 leakage_power 2 in */leak_no_when.lib has no when}

test leak-15 {a garbled Liberty fails} -body {
    recheck_case leak_garbled.lib
} -match glob -result {fails: */leak_garbled.lib:11: attribute 'value' is not closed by ';'}

test leak-16 {a when that names no state of the cell fails} -body {
    recheck_case leak_bad_when.lib
} -result {fails: when "!D&GATE&Q" is not a state of the cell}

test leak-17 {a missing Liberty and one at another corner's supply fail} -body {
    set dir [makeDirectory leak_corner]
    set other [file join $dir tidalclock_ss.lib]
    tidal::write_file $other [string map {tidalclock_tt tidalclock_ss} [tidal::read_file [case_file leak_no_when.lib]]]
    list [recheck_case leak_missing.lib] \
        [fails {tidal::leak::recheck $other 0 [case_file leak_cell.spice] [case_file leak_header.spice] $dir}]
} -match glob -result {{fails: */leak_missing.lib is missing} {fails: */tidalclock_ss.lib is at 1.2 V, its corner ss at 1.08 V}}

test leak-18 {a header at another temperature than the Liberty fails} -body {
    set dir [makeDirectory leak_temp]
    set hot [file join $dir header.spice]
    tidal::write_file $hot ".temp 125\n.param vdd=1.2\n"
    fails {tidal::leak::recheck [case_file leak_no_when.lib] 0 [case_file leak_cell.spice] $hot $dir}
} -match glob -result {fails: */header.spice is at 125 C and 1.2 V, */leak_no_when.lib at 25 C and 1.2 V}

test leak-20 {a state left out or given twice fails before any run} -body {
    list [recheck_case leak_state_missing.lib] [recheck_case leak_state_twice.lib]
} -match glob -result {{fails: tidal_dlhq_ll_1 in */leak_state_missing.lib has no entry for the state D&!GATE&Q} {fails: tidal_dlhq_ll_1 in */leak_state_twice.lib has two entries for the state D&GATE&Q}}

test leak-21 {a Liberty cell that the netlist lacks fails, never skips} -body {
    recheck_case leak_two_cells.lib
} -match glob -result {fails: */tests/cases/leak_cell.spice holds no .subckt tidal_icg_ll_2}

# the power of a copy against a hand calculation: resistors of 1, 2 and
# 4 TOhm from D, GATE and VDD to VSS draw V^2/R each at 1.2 V

test leak-22 {the power drawn from VDD and from each input, on resistors} -body {
    set dir [makeDirectory leak_resistors]
    set netlist [case_file leak_resistors.spice]
    set ports [tidal::leak::ports $netlist tidal_dlhq_ll_1]
    set copies {}
    foreach {name when} {high D&GATE&Q low !D&!GATE&Q} {
        set state [tidal::leak::parse_when $recipe $when]
        lappend copies [tidal::leak::instance $name tidal_dlhq_ll_1 $ports $recipe $state {} 1.2]
    }
    set found [tidal::leak::solve $dir resistors [tidal::spice::header [tidal::spice::corner tt] 25] [list $netlist] $copies 1.2]
    list [expr {abs([dict get $found high] / 2.52 - 1) < 0.005}] [expr {abs([dict get $found low] / 0.36 - 1) < 0.005}]
} -result {1 1}

test leak-23 {a copy whose output leaves its level has lost its state} -body {
    set dir [makeDirectory leak_lost]
    set netlist [case_file leak_resistors.spice]
    set state [tidal::leak::parse_when $recipe !D&!GATE&!Q]
    set copy [tidal::leak::instance lost tidal_dlhq_ll_1 [tidal::leak::ports $netlist tidal_dlhq_ll_1] $recipe $state {} 1.2]
    fails {tidal::leak::solve $dir resistors [tidal::spice::header [tidal::spice::corner tt] 25] [list $netlist] [list $copy] 1.2}
} -match glob -result {fails: lost lost its state: q is at 1.2* V (see */leak.sp)}

test leak-24 {a nodeset on a net that the netlist lacks stops the solve, where ngspice only warns} -body {
    set dir [makeDirectory leak_missing_net]
    set netlist [case_file leak_resistors.spice]
    set state [tidal::leak::parse_when $recipe !D&!GATE&Q]
    set copy [tidal::leak::instance missing tidal_dlhq_ll_1 [tidal::leak::ports $netlist tidal_dlhq_ll_1] $recipe $state {dn !D} 1.2]
    fails {tidal::leak::solve $dir resistors [tidal::spice::header [tidal::spice::corner tt] 25] [list $netlist] [list $copy] 1.2}
} -match glob -result {fails: the nodeset names xmissing.xcell.dn, which the netlist lacks (see */leak.log)}

# the command's words

test leak-19 {options that belong to -check, and a cell with -check, fail} -body {
    set pdk $::env(PDK_ROOT)
    list [tidal_run [list PDK_ROOT $pdk] leak -figure tidal_dlhq_ll_1] \
        [tidal_run [list PDK_ROOT $pdk] leak -check x.lib tidal_dlhq_ll_1] \
        [tidal_run [list PDK_ROOT $pdk] leak -check x.lib -netlist y.spice] \
        [tidal_run [list PDK_ROOT $pdk] leak -temp hot tidal_dlhq_ll_1] \
        [tidal_run [list PDK_ROOT $pdk] leak -temp 27]
} -result {{1 {tidal: leak: -figure, -netlist, -header and -dir go with -check}} {1 {tidal: leak -check takes a Liberty file alone; its corner and temperature are the file's}} {1 {tidal: leak -check: -netlist and -header go together}} {1 {tidal: leak: -temp takes numbers, not 'hot'}} {1 {tidal: no cell given}}}

cleanupTests
