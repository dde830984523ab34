source [file join [file dirname [info script]] common.tcl]

proc item {name status {pending ""}} {
    set item [dict create name $name status $status text "planted"]
    if {$pending ne ""} {
        dict set item pending $pending
    }
    return $item
}

proc report {args} {
    set checks {}
    foreach {check items} $args {
        dict set checks $check items $items
    }
    return [dict create checks $checks]
}

proc failed {report} {
    tidal::check::report_items $report {tidal_dlhq_ll_1} {drc abutment lvs}
}

set good [list drc [list [item tidal_dlhq_ll_1 pass]] \
    abutment [list [item rows_3.78um pass]] \
    lvs [list [item tidal_dlhq_ll_1 pass] [item tidal_dlhq_ll_1/port_order pass] [item other_cell fail]]]

test check-1 {a report whose items of the cell pass counts no failure} -body {
    failed [report {*}$good]
} -result 0 -output {*} -match glob

test check-2 {a failing item of the cell counts} -body {
    set report [report {*}$good]
    dict set report checks lvs items [list [item tidal_dlhq_ll_1 fail] [item tidal_dlhq_ll_1/port_order pass]]
    failed $report
} -result 1 -output {*} -match glob

test check-3 {a failing item on the pending list does not count} -body {
    set report [report {*}$good]
    dict set report checks lvs items [list [item tidal_dlhq_ll_1 fail "a planted reason here"]]
    failed $report
} -result 0 -output {*} -match glob

test check-4 {a check missing from the report counts as failed} -body {
    set report [report {*}$good]
    dict unset report checks drc
    failed $report
} -result 1 -output {*not in the report*} -match glob

test check-5 {a check with no item for the cell counts as failed} -body {
    set report [report {*}$good]
    dict set report checks drc items [list [item other_cell pass]]
    failed $report
} -result 1 -output {*no item for the cell*} -match glob

test check-6 {an abutment check with no item counts as failed} -body {
    set report [report {*}$good]
    dict set report checks abutment items {}
    failed $report
} -result 1 -output {*no item for the cell*} -match glob

cleanupTests
