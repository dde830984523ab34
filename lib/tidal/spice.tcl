namespace eval tidal::spice {
    # corners of the studies that the locked limits do not name
    variable extra_corners {
        ff {name ff process ff vdd 1.32 temp 27}
    }
}

# a corner of the locked limits, or one of the study's own
proc tidal::spice::corner {name} {
    variable extra_corners
    if {[dict exists $extra_corners $name]} {
        return [dict get $extra_corners $name]
    }
    return [tidal::char::corner $name]
}

# models, temperature and supply of a corner, as the lines of a deck
proc tidal::spice::header {corner temp} {
    set lines [tidal::char::models $corner]
    lappend lines ".temp $temp" ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]
}

# One batch run of ngspice in its own folder with one thread. Returns what
# it printed. A run that exits non-zero or prints a solver error stops the
# command with the log named.
proc tidal::spice::batch {dir deck} {
    tidal::write_file [file join $dir .spiceinit] [tidal::char::spiceinit]
    set log [file join $dir [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $dir
    try {
        set output [tidal::run $log ngspice -b [file tail $deck]]
    } finally {
        cd $here
    }
    if {[set line [tidal::char::solver_error $output]] ne ""} {
        tidal::fail "ngspice says '$line' (see $log)"
    }
    # ngspice only warns of a nodeset on a net that the netlist lacks
    if {[regexp -line {Nodeset on non-existent node - (\S+),} $output - node]} {
        tidal::fail "the nodeset names $node, which the netlist lacks (see $log)"
    }
    # the fallback leaves floating nodes where they happen to stop
    if {[string match "*Transient op finished*" $output]} {
        tidal::fail "the operating point converged only through a transient, so a node may be unsettled (see $log)"
    }
    return $output
}

# Values printed as 'name = number', each exactly once and a number.
proc tidal::spice::values {output names where} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line - name value]} {
            if {$name in $names} {
                if {[dict exists $values $name]} {
                    tidal::fail "$where: $name is printed twice"
                }
                dict set values $name $value
            }
        }
    }
    numbers $values $names $where
    return $values
}

# every name has a value, and each is a plain number, not NaN or Inf
proc tidal::spice::numbers {values names where} {
    foreach name $names {
        if {![dict exists $values $name]} {
            tidal::fail "$where: $name is missing"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            tidal::fail "$where: $name is '$value', not a number"
        }
    }
}
