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
    # signoff exits 1 when an item fails; its report is read either way
    set output [tidal::run [tidal::path build check_run.log] -ok {0 1} \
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

# Prints the items of the given cells, and the abutment items, which are
# about every cell, and returns how many failed and are not pending. A check
# that is missing from the report, or that has no item for a cell, counts as
# failed.
proc tidal::check::report_items {report cells checks} {
    set failed 0
    foreach check $checks {
        if {![dict exists $report checks $check items]} {
            puts [format "%-9s %-6s %s" $check missing "not in the report"]
            incr failed
            continue
        }
        set seen {}
        foreach item [dict get $report checks $check items] {
            set item_name [dict get $item name]
            set mine [expr {$check eq "abutment"}]
            foreach cell $cells {
                if {$item_name eq $cell || [string match $cell/* $item_name]} {
                    set mine 1
                    lappend seen $cell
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
        if {$check eq "abutment"} {
            set cells_judged [expr {[llength [dict get $report checks $check items]] ? $cells : {}}]
        } else {
            set cells_judged $seen
        }
        foreach cell $cells {
            if {$cell ni $cells_judged} {
                puts [format "%-9s %-6s %-28s %s" $check missing $cell "no item for the cell"]
                incr failed
            }
        }
    }
    return $failed
}
