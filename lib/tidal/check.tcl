namespace eval tidal::check {
    variable configuration signoff/central.toml
    variable checks {drc abutment lvs pex lef original}
}

proc tidal::check::main {args} {
    variable configuration
    variable checks
    package require json

    set log [tidal::path build check.log]
    file mkdir [file dirname $log]
    cd $tidal::root
    tidal::run $log signoff extract $configuration {*}$args
    set output [run_signoff [tidal::path build check_run.log] \
        signoff run $configuration --only [join $checks ,]]
    set verdict [lindex [split [string trim $output] \n] end]

    set name [file rootname [file tail $configuration]]
    set report [tidal::path build signoff $name report.json]
    if {![file exists $report]} {
        tidal::fail "signoff wrote no report ($verdict)"
    }
    set failed [report_items [json::json2dict [tidal::read_file $report]] $args $checks]
    puts $verdict
    if {$failed > 0} {
        tidal::fail "$failed item(s) of [join $args {, }] failed"
    }
}

# signoff exits 1 when an item fails; its report is read either way
proc tidal::check::run_signoff {log args} {
    try {
        exec {*}$args >& $log
    } trap CHILDSTATUS {- options} {
        if {[lindex [dict get $options -errorcode] 2] != 1} {
            tidal::fail "signoff stopped, see $log\n[tidal::tail $log 10]"
        }
    }
    return [tidal::read_file $log]
}

# Prints the items of the given cells, and the abutment items, which are
# about every cell, and returns how many failed and are not pending.
proc tidal::check::report_items {report cells checks} {
    set failed 0
    foreach check $checks {
        if {![dict exists $report checks $check]} {
            puts [format "%-9s %-6s %s" $check missing "not in the report"]
            incr failed
            continue
        }
        foreach item [dict get $report checks $check items] {
            set item_name [dict get $item name]
            set mine [expr {$check eq "abutment"}]
            foreach cell $cells {
                if {$item_name eq $cell || [string match $cell/* $item_name]} {
                    set mine 1
                }
            }
            if {!$mine} {
                continue
            }
            set status [dict get $item status]
            set text [expr {[dict exists $item text] ? [dict get $item text] : ""}]
            puts [format "%-9s %-6s %-28s %s" $check $status $item_name $text]
            if {$status ne "pass" && ![dict exists $item pending]} {
                incr failed
            }
        }
    }
    return $failed
}
