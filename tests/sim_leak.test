source [file join [file dirname [info script]] common.tcl]

set recipe [tidal::char::recipe tidal_dlhq_ll_1]
set tt [tidal::spice::corner tt]
set ss [tidal::spice::corner ss]
set kit_lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]

# Liberty leakage entries of one cell, when to pW
proc leakage_pw {file cell} {
    set top [tidal::liberty::parse [tidal::read_file $file] $file]
    set scale [tidal::leak::unit [tidal::liberty::attribute $top leakage_power_unit $file]]
    return [dict map {when value} [liberty_leakage [liberty_cell $top $cell $file]] {expr {$value * $scale}}]
}

# A state written by the inputs and then held to 10 ms: either GATE closing
# at 10 ns on D high and D falling at 20 ns (!D&!GATE&Q), or GATE held high
# and D rising at 10 ns (D&GATE&Q). Returns the power drawn at 1 ms and
# at 10 ms, in pW. Gear integration, because the trapezoidal rule rings by
# microamperes once the steps grow long.
proc settled_power {dir cell corner when} {
    set netlist [tidal::leak::extracted $cell]
    set vdd [dict get $corner vdd]
    set nodes {}
    foreach port [tidal::leak::ports $netlist $cell] {
        lappend nodes [dict get {D d GATE gate Q q VDD vdd VSS 0} $port]
    }
    switch -- $when {
        !D&!GATE&Q {set inputs [list "vd d 0 pwl(0 $vdd 19.9n $vdd 20n 0)" "vgate gate 0 pwl(0 $vdd 9.9n $vdd 10n 0)"]}
        D&GATE&Q {set inputs [list "vd d 0 pwl(0 0 9.9n 0 10n $vdd)" "vgate gate 0 $vdd"]}
    }
    set lines [list "* $cell settling" [tidal::spice::header $corner 27] ".include \"$netlist\"" \
        "$tidal::leak::options method=gear" \
        "xcell [join $nodes] $cell" "vvdd vdd 0 $vdd" {*}$inputs \
        ".control" "tran 10u 10m" \
        "let power = -(v(vdd) * i(vvdd) + v(d) * i(vd) + v(gate) * i(vgate)) * 1e12" \
        "meas tran early find power at=1m" "meas tran late find power at=10m" \
        "meas tran level find v(q) at=10m" "quit" ".endc" ".end"]
    set deck [file join $dir settle.sp]
    tidal::write_file $deck "[join $lines \n]\n"
    set values [tidal::spice::values [tidal::spice::batch $dir $deck] {early late level} $deck]
    if {abs([dict get $values level] - $vdd) > 0.1 * $vdd} {
        error "$cell did not hold Q high: [dict get $values level] V"
    }
    return [list [dict get $values early] [dict get $values late]]
}

# the operating point of the same state, from leak's own deck
proc point_power {dir cell nodes corner when} {
    set netlist [tidal::leak::extracted $cell]
    set vdd [dict get $corner vdd]
    set state [tidal::leak::parse_when $::recipe $when]
    set copy [tidal::leak::instance p $cell [tidal::leak::ports $netlist $cell] $::recipe $state $nodes $vdd]
    return [dict get [tidal::leak::solve $dir "$cell point" [tidal::spice::header $corner 27] [list $netlist] [list $copy] $vdd] p]
}

# operating point against a long transient, in a hold state with both
# inputs low and in a transparent state with both inputs high

foreach {number cell nodes corner when} {
    1 tidal_dlhq_ll_1 {s !Q sb Q} tt !D&!GATE&Q
    2 sg13g2_dlhq_1 {qint Q qint_b !Q} tt !D&!GATE&Q
    3 tidal_dlhq_ll_1 {s !Q sb Q} ss D&GATE&Q
    4 sg13g2_dlhq_1 {qint Q qint_b !Q} ss D&GATE&Q
} {
    test sim-leak-$number "$cell, $when at $corner 27 C: the operating point is within 2 % of a transient settled to 1 % over its last decade" -body {
        set dir [makeDirectory settle_${cell}_$corner]
        lassign [settled_power $dir $cell [set $corner] $when] early late
        set point [point_power $dir $cell $nodes [set $corner] $when]
        list [expr {abs($late / $early - 1) < 0.01}] [expr {abs($point / $late - 1) < 0.02}] \
            [format "%.4g %.4g %.4g" $early $late $point]
    } -match glob -result {1 1 *}
}

# the kit cell's leakage from leak against the kit's Liberty

test sim-leak-5 {leak gives the kit latch's Liberty leakage at tt 25 C and ss 125 C within 15 %} -body {
    set found {}
    foreach {corner file} {tt sg13g2_stdcell_typ_1p20V_25C.lib ss sg13g2_stdcell_slow_1p08V_125C.lib} {
        set stated [leakage_pw [file join $kit_lib $file] sg13g2_dlhq_1]
        set corner [tidal::spice::corner $corner]
        set text [tidal::leak::compare tidal_dlhq_ll_1 $corner [dict get $corner temp]]
        foreach line [lrange [split $text \n] 2 7] {
            lassign $line when - kit
            lappend found [expr {abs($kit / [dict get $stated $when] - 1) < 0.15}]
        }
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# the recheck of the committed Liberty

set committed [file join $root views lib tidalclock_tt.lib]

# the committed Liberty with the entry D&!GATE&!Q, or with
# cell_leakage_power, set to a value
proc edited_library {name pattern value} {
    set dir [makeDirectory recheck_$name]
    set file [file join $dir tidalclock_tt.lib]
    set text [tidal::read_file $::committed]
    if {![regexp -indices $pattern $text - at]} {
        error "no match for $pattern in $::committed"
    }
    tidal::write_file $file [string replace $text {*}$at [format %.6g $value]]
    return $file
}

proc entry_library {name value} {
    edited_library $name {value : ([0-9.eE+-]+);\s+when : "D&!GATE&!Q";} $value
}

# the rerun of D&!GATE&!Q in a printed table
proc rerun_of {output} {
    if {![regexp -line {^tidal_dlhq_ll_1\s+D&!GATE&!Q\s+\S+\s+(\S+)\s} $output - rerun]} {
        error "no rerun of D&!GATE&!Q in\n$output"
    }
    return $rerun
}

test sim-leak-6 {the committed Liberty passes its recheck and prints the worst error} -body {
    lassign [tidal_run {} leak -check $committed] status output
    set ::rerun [rerun_of $output]
    list $status [regexp -line {^worst_error_pct = [0-9.]+$} $output]
} -result {0 1}

test sim-leak-7 {an entry 11 % above its rerun fails the recheck, 9 % above passes} -body {
    set high [tidal_run {} leak -check [entry_library high [expr {$::rerun * 1.11}]] -dir [makeDirectory recheck_run_high]]
    set low [tidal_run {} leak -check [entry_library low [expr {$::rerun * 1.09}]] -dir [makeDirectory recheck_run_low]]
    list [lindex $high 0] [regexp {D&!GATE&!Q is 11\.0 % from its rerun} [lindex $high 1]] [lindex $low 0]
} -result {1 1 0}

test sim-leak-8 {with -figure the recheck prints a halved entry's error and leaves the verdict to the row} -body {
    lassign [tidal_run {} leak -check [entry_library halved [expr {$::rerun * 0.5}]] -figure -dir [makeDirectory recheck_run_halved]] status output
    regexp -line {^worst_error_pct = ([0-9.]+)$} $output - worst
    list $status [expr {abs($worst - 50) < 0.5}]
} -result {0 1}

test sim-leak-9 {a halved cell_leakage_power fails as the mean row} -body {
    regexp {\n\s+cell_leakage_power : ([0-9.eE+-]+);} [tidal::read_file $::committed] - mean
    set file [edited_library mean {\n\s+cell_leakage_power : ([0-9.eE+-]+);} [expr {$mean / 2.0}]]
    lassign [tidal_run {} leak -check $file -dir [makeDirectory recheck_run_mean]] status output
    list $status [regexp {tidal_dlhq_ll_1 when mean is 50\.0 % from its rerun} $output]
} -result {1 1}

test sim-leak-10 {the recheck simulates: the latch with every device twice as wide fails it} -body {
    set dir [makeDirectory recheck_wide]
    set text [tidal::read_file [tidal::leak::extracted tidal_dlhq_ll_1]]
    set wide [regsub -all {(?n)( w=)([0-9.]+)u} $text {\1@@\2u}]
    set count [regsub -all {@@([0-9.]+)u} $wide {[expr {2 * \1}]u} wide]
    set netlist [file join $dir tidal_dlhq_ll_1.spice]
    tidal::write_file $netlist [subst -novariables -nobackslashes $wide]
    # the other cells of the Liberty keep their own netlists
    foreach cell [tidal::drawn_cells] {
        if {$cell ne "tidal_dlhq_ll_1"} {
            tidal::write_file $netlist "[tidal::read_file $netlist]\n[tidal::read_file [tidal::leak::extracted $cell]]"
        }
    }
    set header [file join $dir header.spice]
    tidal::write_file $header "[tidal::spice::header $tt 25]\n"
    lassign [tidal_run {} leak -check $committed -netlist $netlist -header $header -dir [file join $dir runs]] status output
    list [expr {$count > 10}] $status [regexp {is [0-9.]+ % from its rerun, past the 10 % limit} $output]
} -result {1 1 1}

cleanupTests
