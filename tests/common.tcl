package require tcltest 2.5
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require tidal
set tidal::root $root

# tidal.tcl in a child process: returns the exit status and what it printed
proc tidal_run {environment args} {
    set saved [array get ::env]
    foreach {name value} $environment {
        if {$value eq "-unset"} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    try {
        return [tool tclsh [file join $::root tidal.tcl] {*}$args]
    } finally {
        # unsetting the whole env array would cut its link to the process
        foreach name [array names ::env] {
            if {![dict exists $saved $name]} {
                unset ::env($name)
            }
        }
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }
}

# a program's exit status and what it printed
proc tool {args} {
    set status 0
    try {
        set output [exec {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc case_file {name} {
    return [file join $::root tests cases $name]
}

# A copy of the project's sources under the test folder, for commands that
# must be run on bad inputs away from the work tree.
proc project_copy {name} {
    set copy [file join [tcltest::temporaryDirectory] $name]
    file delete -force $copy
    file mkdir $copy
    foreach entry {cells lib magic signoff views tidal.tcl Makefile} {
        file copy [file join $::root $entry] $copy
    }
    return $copy
}

# replaces the first occurrence of a string in a file
proc edit_file {file from to} {
    set text [tidal::read_file $file]
    set at [string first $from $text]
    if {$at < 0} {
        error "$file holds no '$from'"
    }
    tidal::write_file $file [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}

# what a call returned, or the message of the TIDAL error that stopped it
proc fails {script} {
    try {
        uplevel 1 $script
        return ok
    } trap TIDAL {message} {
        return "fails: $message"
    }
}

# the group of one cell in a parsed Liberty
proc liberty_cell {top cell where} {
    foreach group [tidal::liberty::groups $top cell] {
        if {[lindex [dict get $group args] 0] eq $cell} {
            return $group
        }
    }
    error "$where has no cell $cell"
}

# a cell group's leakage entries, when to value in the library's unit
proc liberty_leakage {group} {
    set cell [lindex [dict get $group args] 0]
    set entries [dict create]
    foreach entry [tidal::liberty::groups $group leakage_power] {
        dict set entries [tidal::liberty::attribute $entry when $cell] [tidal::liberty::attribute $entry value $cell]
    }
    return $entries
}
