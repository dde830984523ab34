source [file join [file dirname [info script]] common.tcl]

set recipe [tidal::char::recipe tidal_dlhq_ll_1]
set tt [tidal::spice::corner tt]
set ss [tidal::spice::corner ss]
set kit_lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]

# Liberty leakage entries of one cell, when to pW
proc liberty_leakage {file cell} {
    set top [tidal::liberty::parse [tidal::read_file $file] $file]
    set scale [tidal::leak::unit [tidal::liberty::attribute $top leakage_power_unit $file]]
    foreach group [tidal::liberty::groups $top cell] {
        if {[lindex [dict get $group args] 0] eq $cell} {
            set entries [dict create]
            foreach entry [tidal::liberty::groups $group leakage_power] {
                dict set entries [tidal::liberty::attribute $entry when $cell] \
                    [expr {[tidal::liberty::attribute $entry value $cell] * $scale}]
            }
            return $entries
        }
    }
    error "$file has no cell $cell"
}

# The state !D&!GATE&Q written by the inputs, GATE closing at 10 ns and D
# falling at 20 ns, then held to 1 ms. Returns the power drawn at 100 us
# and at 1 ms, in pW. Gear integration, because the trapezoidal rule rings
# by microamperes once the steps grow long.
proc settled_power {dir cell corner} {
    set netlist [tidal::leak::extracted $cell]
    set vdd [dict get $corner vdd]
    set nodes {}
    foreach port [tidal::leak::ports $netlist $cell] {
        lappend nodes [dict get {D d GATE gate Q q VDD vdd VSS 0} $port]
    }
    set lines [list "* $cell settling" [tidal::spice::header $corner 27] ".include \"$netlist\"" \
        "$tidal::leak::options method=gear" \
        "xcell [join $nodes] $cell" "vvdd vdd 0 $vdd" \
        "vd d 0 pwl(0 $vdd 19.9n $vdd 20n 0)" "vgate gate 0 pwl(0 $vdd 9.9n $vdd 10n 0)" \
        ".control" "tran 1u 1m" \
        "let power = -(v(vdd) * i(vvdd) + v(d) * i(vd) + v(gate) * i(vgate)) * 1e12" \
        "meas tran early find power at=100u" "meas tran late find power at=1m" \
        "meas tran level find v(q) at=1m" "quit" ".endc" ".end"]
    set deck [file join $dir settle.sp]
    tidal::write_file $deck "[join $lines \n]\n"
    set values [tidal::spice::values [tidal::spice::batch $dir $deck] {early late level} $deck]
    if {abs([dict get $values level] - $vdd) > 0.1 * $vdd} {
        error "$cell did not hold Q high: [dict get $values level] V"
    }
    return [list [dict get $values early] [dict get $values late]]
}

# the operating point of the same state, from leak's own deck
proc point_power {dir cell nodes corner} {
    set netlist [tidal::leak::extracted $cell]
    set vdd [dict get $corner vdd]
    set state [tidal::leak::parse_when $::recipe !D&!GATE&Q]
    set copy [tidal::leak::instance p $cell [tidal::leak::ports $netlist $cell] $::recipe $state $nodes $vdd]
    return [dict get [tidal::leak::solve $dir "$cell point" [tidal::spice::header $corner 27] [list $netlist] [list $copy] $vdd] p]
}

# operating point against a long transient

foreach {number cell nodes} {
    1 tidal_dlhq_ll_1 {s !Q sb Q}
    2 sg13g2_dlhq_1 {qint Q qint_b !Q}
} {
    test sim-leak-$number "$cell: the operating point is within 2 % of a transient settled to 1 % over its last decade" -body {
        set dir [makeDirectory settle_$cell]
        lassign [settled_power $dir $cell $tt] early late
        set point [point_power $dir $cell $nodes $tt]
        list [expr {abs($late / $early - 1) < 0.01}] [expr {abs($point / $late - 1) < 0.02}] \
            [format "%.4g %.4g %.4g" $early $late $point]
    } -match glob -result {1 1 *}
}

# the kit cell's leakage from leak against the kit's Liberty

test sim-leak-3 {leak gives the kit latch's Liberty leakage at tt 25 C and ss 125 C within 15 %} -body {
    set found {}
    foreach {corner file} {tt sg13g2_stdcell_typ_1p20V_25C.lib ss sg13g2_stdcell_slow_1p08V_125C.lib} {
        set stated [liberty_leakage [file join $kit_lib $file] sg13g2_dlhq_1]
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

proc scaled_library {name factor} {
    set dir [makeDirectory recheck_$name]
    set file [file join $dir tidalclock_tt.lib]
    set text [tidal::read_file [file join $::root views lib tidalclock_tt.lib]]
    if {![regexp -indices {value : ([0-9.eE+-]+);\s+when : "D&!GATE&!Q";} $text - at]} {
        error "no entry D&!GATE&!Q in views/lib/tidalclock_tt.lib"
    }
    set value [string range $text {*}$at]
    tidal::write_file $file [string replace $text {*}$at [format %.6g [expr {$value * $factor}]]]
    return $file
}

test sim-leak-4 {the committed Liberty passes its recheck and prints the worst error} -body {
    lassign [tidal_run {} leak -check [file join $root views lib tidalclock_tt.lib]] status output
    list $status [regexp -line {^worst_error_pct = [0-9.]+$} $output]
} -result {0 1}

test sim-leak-5 {an entry 11 % high fails the recheck, 9 % high passes} -body {
    set high [tidal_run {} leak -check [scaled_library high 1.11] -dir [makeDirectory recheck_run_high]]
    set low [tidal_run {} leak -check [scaled_library low 1.09] -dir [makeDirectory recheck_run_low]]
    list [lindex $high 0] [regexp {D&!GATE&!Q is 1[01]\.[0-9] % from its rerun} [lindex $high 1]] [lindex $low 0]
} -result {1 1 0}

test sim-leak-6 {with -figure the recheck prints a halved entry's error and leaves the verdict to the row} -body {
    lassign [tidal_run {} leak -check [scaled_library halved 0.5] -figure -dir [makeDirectory recheck_run_halved]] status output
    regexp -line {^worst_error_pct = ([0-9.]+)$} $output - worst
    list $status [expr {$worst > 45 && $worst < 55}]
} -result {0 1}

cleanupTests
