source [file join [file dirname [info script]] common.tcl]

set scratch [makeDirectory study]
set typical [tidal::spice::corner tt]

proc currents_of {name} {
    tidal::study::currents [tidal::read_file [case_file $name]] "tt 27 C"
}

proc within {value expected share} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

# deck

test study-1 {one operating point, every device or stack with its own four sources} -body {
    set deck [tidal::study::deck $typical 27]
    list [regexp -all -line {^x\S+ } $deck] [regexp -all -line {^v\S+ } $deck] \
        [llength [lsort -unique [regexp -all -inline -line {^v\S+} $deck]]] \
        [regexp -all -line {^op$} $deck] [regexp -all -line {^\.option gmin=1e-15 abstol=1e-16$} $deck] \
        [regexp -all -line {^\.param vdd=1.2$} $deck]
} -result {60 192 192 1 1 1}

test study-2 {a pMOS takes the other rail on every terminal} -body {
    set deck [tidal::study::deck $typical 27]
    list [regexp -all -inline -line {^v._pmos_off_300 .*$} $deck] \
        [regexp -all -inline -line {^xpmos_stack_130_\S+ .*$} $deck]
} -result {{{vd_pmos_off_300 d_pmos_off_300 0 0} {vg_pmos_off_300 g_pmos_off_300 0 {vdd}} {vs_pmos_off_300 s_pmos_off_300 0 {vdd}} {vb_pmos_off_300 b_pmos_off_300 0 {vdd}}} {{xpmos_stack_130_top d_pmos_stack_130 g_pmos_stack_130 m_pmos_stack_130 b_pmos_stack_130 sg13_lv_pmos w=1u l=0.13u ng=1 m=1} {xpmos_stack_130_bottom m_pmos_stack_130 g_pmos_stack_130 s_pmos_stack_130 b_pmos_stack_130 sg13_lv_pmos w=1u l=0.13u ng=1 m=1}}}

# reader

test study-3 {currents are read in pA from the high rail, the on gate per um2} -body {
    set currents [currents_of study_good.log]
    list [dict get $currents nmos off 0.13] [dict get $currents pmos stack 0.30] \
        [dict get $currents nmos gate_off 0.50] [within [dict get $currents pmos gate_on 0.13] [expr {15.75744 / 0.13}] 1e-9]
} -result {26.3763 4.339646 1.099015 1}

test study-4 {a value missing from the output fails} -body {
    fails {currents_of study_missing_value.log}
} -result {fails: tt 27 C: pmos_stack_300 is missing}

test study-5 {a value of nan fails} -body {
    fails {currents_of study_nan_value.log}
} -result {fails: tt 27 C: nmos_gate_on_250 is 'nan', not a number}

test study-6 {a current towards the high rail fails} -body {
    fails {currents_of study_wrong_way.log}
} -result {fails: tt 27 C: nmos_off_130 is 2.63763e-11 A, which flows towards the high rail}

test study-7 {an output with no values fails on the first} -body {
    fails {tidal::study::currents "Circuit: * device leakage at tt, 27 c\n" "tt 27 C"}
} -result {fails: tt 27 C: nmos_off_130 is missing}

# arguments

test study-8 {an unknown corner fails before ngspice starts} -body {
    fails {tidal::study::main {tt sf} {27}}
} -result {fails: corner 'sf' is not in signoff/central.limits.toml}

test study-9 {a temperature that is not a number fails} -body {
    fails {tidal::study::check_arguments {tt} {27 hot}}
} -result {fails: leak -devices: temperature 'hot' is not a number}

test study-10 {figures keep three significant digits, whole pA from 100 up} -body {
    lmap value {26.3763 0.185123 1.0 99.96 1587.2 13069.4} {tidal::study::figure $value}
} -result {26.4 0.185 1.00 100 1587 13069}

# second method

# The off current of the operating point against a sweep of the drain read
# at VDD, in a deck written here with both devices on one swept source.
test study-11 {off currents agree with a drain sweep within 2 %} -body {
    set dir [file join $scratch second]
    file mkdir $dir
    set study [tidal::study::run $typical 27 $dir]
    set vdd [dict get $typical vdd]
    set deck [file join $dir sweep.sp]
    tidal::write_file $deck [join [list "* off current by a drain sweep" [tidal::spice::header $typical 27] \
        ".option gmin=1e-15 abstol=1e-16" \
        "vsweep top 0 0" \
        "vn n_drain top 0" "xn n_drain 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1" \
        "vp p_drain 0 0" "xp p_drain top top top sg13_lv_pmos w=1u l=0.30u ng=1 m=1" \
        .control "dc vsweep 0 $vdd 0.05" \
        "meas dc nmos_drain find i(vn) at=$vdd" "meas dc pmos_drain find i(vp) at=$vdd" .endc .end] \n]\n
    set swept [tidal::spice::values [tidal::spice::batch $dir $deck] {nmos_drain pmos_drain} sweep]
    list [within [dict get $study nmos off 0.13] [expr {-1e12 * [dict get $swept nmos_drain]}] 0.02] \
        [within [dict get $study pmos off 0.30] [expr {1e12 * [dict get $swept pmos_drain]}] 0.02]
} -result {1 1}

# command

test study-12 {the command prints its name first and writes the same tables} -body {
    set copy [project_copy study_command]
    lassign [tool tclsh [file join $copy tidal.tcl] leak -devices -corner ss -temp 27] status output
    set written [tidal::read_file [file join $copy build leak devices tables.rst]]
    set lines [split $output \n]
    list $status [lindex $lines 0] [lindex $lines end] [string equal "[join [lrange $lines 0 end-1] \n]\n" $written] \
        [regexp -all {\.\. table::} $written]
} -cleanup {
    file delete -force $copy
} -result {0 {.. written by tclsh tidal.tcl leak -devices -corner ss -temp 27} {wrote build/leak/devices/tables.rst} 1 8}

test study-13 {an unknown corner stops the command} -body {
    tidal_run {} leak -devices -corner tt,sf
} -result {1 {tidal: corner 'sf' is not in signoff/central.limits.toml}}

cleanupTests
