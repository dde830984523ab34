namespace eval tidal::check {
    variable configuration signoff/central.toml
    variable checks {drc abutment lvs pex lef original}
}

# The drawn checks are sign-off's. This command runs them and prints the
# cells' items, and its exit status is sign-off's own.
proc tidal::check::main {args} {
    variable configuration
    variable checks
    package require json

    cd $tidal::root
    file mkdir [tidal::path build]
    tidal::run [tidal::path build check_extract.log] signoff extract $configuration {*}$args
    set log [tidal::path build check_run.log]
    set status 0
    try {
        exec signoff run $configuration --only [join $checks ,] >& $log
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    } trap POSIX {message} {
        tidal::fail "signoff could not start: $message"
    }
    set verdict [lindex [split [string trim [tidal::read_file $log]] \n] end]

    set report [tidal::path build signoff [file rootname [file tail $configuration]] report.json]
    if {![file exists $report]} {
        tidal::fail "signoff wrote no report ($verdict), see $log"
    }
    print_items [json::json2dict [tidal::read_file $report]] $args
    puts $verdict
    set tidal::status $status
}

# the items of the named cells, and every abutment item
proc tidal::check::print_items {report cells} {
    variable checks
    foreach check $checks {
        if {![dict exists $report checks $check items]} {
            continue
        }
        foreach item [dict get $report checks $check items] {
            set name [dict get $item name]
            set mine [expr {$check eq "abutment"}]
            foreach cell $cells {
                if {$name eq $cell || [string match $cell/* $name]} {
                    set mine 1
                }
            }
            if {$mine} {
                set text [expr {[dict exists $item text] ? [dict get $item text] : ""}]
                puts [format "%-9s %-6s %-28s %s" $check [dict get $item status] $name $text]
            }
        }
    }
}
