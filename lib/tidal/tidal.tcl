namespace eval tidal {
    variable root ""
    variable kit ihp-sg13g2
    variable status 0
    # name {arguments proc options usage}: arguments are cells, none, words
    # (read by the command itself) or later; options map to 1 when they take a value
    variable commands {
        build    {cells tidal::build::main    {} "CELL ...   netlist and draw into build/"}
        views    {cells tidal::views::main    {} "CELL ...   copy the built LEF, Liberty and Verilog into views/"}
        check    {cells tidal::check::main    {} "CELL ...   signoff extract and the drawn checks"}
        cells    {none  tidal::list_cells     {-neighbours 0} "[-neighbours]  list the drawn cells, or their nearest kit cells"}
        template {none  tidal::template::main {-write 0} "[-write]  print the row template read from the kit"}
        char     {cells tidal::char::main     {-corner 1 -worker 0 -record 1} "-corner tt,ss CELL ...   Liberty and Verilog into build/"}
        leak     {words tidal::leak::main     {-corner 1 -temp 1 -check 1 -figure 0 -netlist 1 -header 1 -dir 1 -devices 0}
                  "-temp 27,125 CELL | -check LIB | -devices   leakage by state"}
        hold     {words tidal::hold::main     {-corner 1 -temp 1 -figure 0 -netlist 1 -header 1 -dir 1}
                  "-temp 27,125 CELL | -figure -netlist FILE -header FILE -dir DIR CELL   hold against the kit cell"}
        erclock  {later {} {} "-freq 200e6 tidal_erff_2   power-clock bench"}
        block    {words tidal::block::main    {-twin 0} "[-twin]   the central block through OpenROAD-flow-scripts, or its kit twin"}
    }
    # the kit's files that the commands read
    variable kit_files {
        libs.tech/xschem/xschemrc
        libs.tech/magic/ihp-sg13g2.magicrc
        libs.tech/ngspice/models
        libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    }
}

proc tidal::fail {message} {
    return -code error -errorcode TIDAL $message
}

proc tidal::usage {} {
    variable commands
    set text "usage: tclsh tidal.tcl \[-kit NAME\] COMMAND ...\n"
    dict for {name entry} $commands {
        append text [format "  %-9s %s\n" $name [lindex $entry 3]]
    }
    return $text
}

proc tidal::main {root argv} {
    variable commands
    set tidal::root $root
    try {
        # the machine's PDK variable may name another kit, so only -kit is read
        if {[lindex $argv 0] eq "-kit"} {
            if {[llength $argv] < 2 || [string match -* [lindex $argv 1]]} {
                fail "-kit needs the name of a kit"
            }
            set tidal::kit [lindex $argv 1]
            set argv [lrange $argv 2 end]
        }
        set command [lindex $argv 0]
        set args [lrange $argv 1 end]
        if {$command eq "" || $command in {help -h --help}} {
            puts -nonewline [usage]
            return [expr {$command eq "" ? 2 : 0}]
        }
        if {![dict exists $commands $command]} {
            fail "unknown command '$command'\n[usage]"
        }
        lassign [dict get $commands $command] kind proc options
        if {$kind eq "later"} {
            fail "'$command' is not built yet; its items are on signoff/pending"
        }
        check_options $command $options $args
        check_kit
        if {$kind eq "cells"} {
            set args [cell_arguments $options $args]
        } elseif {$kind eq "none"} {
            foreach word $args {
                if {![string match -* $word]} {
                    fail "$command takes no cell, not '$word'"
                }
            }
        }
        # a command that passes on another tool's verdict sets status
        variable status 0
        $proc {*}$args
        return $status
    } trap TIDAL {message} {
        puts stderr "tidal: $message"
        return 1
    } on error {message options} {
        puts stderr "tidal: internal error: [dict get $options -errorinfo]"
        return 1
    }
}

# PDK_ROOT and the kit are checked before any tool starts
proc tidal::check_kit {} {
    variable kit
    variable kit_files
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
    }
    if {$kit ne "ihp-sg13g2"} {
        fail "kit '$kit' is not supported; tidalclock is drawn for ihp-sg13g2 only"
    }
    if {![file isdirectory [pdk]]} {
        fail "PDK_ROOT=$::env(PDK_ROOT) has no $kit folder"
    }
    foreach file $kit_files {
        if {![file exists [pdk {*}[file split $file]]]} {
            fail "PDK_ROOT=$::env(PDK_ROOT) has an $kit folder without $file"
        }
    }
}

# every word that starts with a dash must be one of the command's options
proc tidal::check_options {command options arguments} {
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        if {![string match -* $word]} {
            continue
        }
        if {![dict exists $options $word]} {
            set known [dict keys $options]
            fail "$command has no option '$word'[expr {[llength $known] ? " (it takes [join $known {, }])" : ""}]"
        }
        if {[dict get $options $word]} {
            if {$i + 1 >= [llength $arguments] || [string match -* [lindex $arguments $i+1]]} {
                fail "$command: $word needs a value"
            }
            incr i
        }
    }
}

# The options of a command that reads its own words, as a dict keyed by the
# option's name without its dash (a flag is 0 or 1, a value "" when not given),
# and the other words under the key words. check_options has vetted them.
proc tidal::read_options {command arguments} {
    variable commands
    set spec [lindex [dict get $commands $command] 2]
    set values [dict create words {}]
    dict for {name takes} $spec {
        dict set values [string range $name 1 end] [expr {$takes ? "" : 0}]
    }
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        if {![dict exists $spec $word]} {
            dict lappend values words $word
        } elseif {[dict get $spec $word]} {
            dict set values [string range $word 1 end] [lindex $arguments [incr i]]
        } else {
            dict set values [string range $word 1 end] 1
        }
    }
    return $values
}

# -temp takes a list of numbers
proc tidal::temperatures {command text} {
    set temps [split $text ,]
    foreach temp $temps {
        if {![string is double -strict $temp]} {
            fail "$command: -temp takes numbers, not '$temp'"
        }
    }
    return $temps
}

proc tidal::pdk {args} {
    return [file join $::env(PDK_ROOT) $tidal::kit {*}$args]
}

proc tidal::path {args} {
    return [file join $tidal::root {*}$args]
}

# 'all' means every cell that has a layout script
proc tidal::cell_arguments {options arguments} {
    set cells {}
    set value 0
    set named 0
    foreach name $arguments {
        # options pass through, with the value of those that take one
        if {$value} {
            lappend cells $name
            set value 0
            continue
        }
        if {[string match -* $name]} {
            lappend cells $name
            set value [dict get $options $name]
            continue
        }
        incr named
        if {$name eq "all"} {
            lappend cells {*}[drawn_cells]
            continue
        }
        if {![library::is_cell $name]} {
            fail "'$name' is not a cell of the tidalclock library"
        }
        if {$name ni [drawn_cells]} {
            fail "$name is in the library but not drawn yet (cells/$name is missing)"
        }
        lappend cells $name
    }
    if {$named == 0} {
        fail "no cell given"
    }
    return $cells
}

proc tidal::list_cells {args} {
    if {$args eq "-neighbours"} {
        set kits {}
        foreach cell [drawn_cells] {
            set kit [dict get [library::cell $cell] kit]
            if {$kit ni $kits} {
                lappend kits $kit
            }
        }
        puts [join $kits \n]
        return
    }
    puts [join [drawn_cells] \n]
}

proc tidal::drawn_cells {} {
    set cells {}
    foreach name [library::cells] {
        if {[file exists [path cells $name $name.tcl]]} {
            lappend cells $name
        }
    }
    return $cells
}

# a fresh folder for one worker and one step
proc tidal::workdir {args} {
    set dir [path build {*}$args]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Runs a tool with its output in a log. An exit status not in the list
# given by -ok (default 0) stops the command.
proc tidal::run {log args} {
    set ok 0
    if {[lindex $args 0] eq "-ok"} {
        set ok [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set status 0
    try {
        exec {*}$args >& $log
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {- options} {
        set status killed
    } trap POSIX {message} {
        fail "[lindex $args 0] could not start: $message"
    }
    if {$status ni $ok} {
        fail "[file tail [lindex $args 0]] failed ($status), see $log\n[tail $log 15]"
    }
    return [read_file $log]
}

proc tidal::tail {file count} {
    set lines [split [string trimright [read_file $file]] \n]
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

proc tidal::read_file {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc tidal::write_file {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Magic in batch mode with the kit's rc file. The wrapper prints a marker
# once the script has run, because Magic exits 0 after a Tcl error. The
# first file and line in the error's trace is where the script stopped.
proc tidal::magic {dir script args} {
    set wrapper [file join $dir run_magic.tcl]
    write_file $wrapper [string map [list @SCRIPT@ [list $script] @ARGS@ [list $args]] {
set argv @ARGS@
if {[catch {source @SCRIPT@} message]} {
    set where ""
    regexp {\(file "([^"]+)" line ([0-9]+)\)} $::errorInfo - file line
    if {[info exists file]} {
        set where "$file:$line"
    }
    puts "tidal-magic-error: [list $where $message]"
    puts $::errorInfo
} else {
    puts "tidal-magic-done"
}
quit -noprompt
}]
    set log [file join $dir magic.log]
    set rc [pdk libs.tech magic ihp-sg13g2.magicrc]
    set output [run $log magic -dnull -noconsole -rcfile $rc $wrapper]
    if {[regexp -line {^tidal-magic-error: (.*)$} $output - error]} {
        lassign $error where message
        set root [file normalize [path]]/
        if {[string first $root $where] == 0} {
            set where [string range $where [string length $root] end]
        }
        if {$where eq ""} {
            set where [file tail $script]
        }
        fail "$where: $message (magic stopped, see $log)"
    }
    if {![regexp -line {^tidal-magic-done$} $output]} {
        fail "magic did not finish [file tail $script] (see $log)"
    }
    return $output
}
