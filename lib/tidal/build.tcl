namespace eval tidal::build {
    # symbol types that draw no device
    variable wiring_types {
        ipin opin iopin label noconn logo launcher probe show_label annotator
        architecture netlist_commands netlist_options scope timescale
        verilog_preprocessor bus_tap
    }
}

proc tidal::build::main {args} {
    foreach cell $args {
        clean $cell
        netlist $cell
        layout $cell
        puts "built $cell: build/cdl/$cell.cdl build/gds/$cell.gds build/lef/$cell.lef"
    }
}

# A build that fails must leave none of the cell's old outputs behind, and
# the extraction of the old layout goes with them.
proc tidal::build::clean {cell} {
    foreach {dir name} [list cdl $cell.cdl gds $cell.gds lef $cell.lef mag $cell.mag extracted $cell.spice] {
        file delete -force [tidal::path build $dir $name]
    }
}

# the symbol's pins, in the order they are drawn, are the port order
proc tidal::build::symbol_pins {file} {
    set pins {}
    foreach line [split [tidal::read_file $file] \n] {
        if {[regexp {^B 5 .*\{.*\mname=(\S+)} $line - name]} {
            lappend pins [string trimright $name \}]
        }
    }
    if {[llength $pins] == 0} {
        tidal::fail "[file tail $file] has no pins"
    }
    return $pins
}

# The kit's xschemrc writes to $PWD/simulations and comments out the top
# cell's .subckt line unless top_is_subckt is set. Both settings go in one
# --tcl option, because xschem keeps only the last one given.
proc tidal::build::netlist {cell} {
    set source [tidal::path cells $cell $cell.sch]
    set symbol [tidal::path cells $cell $cell.sym]
    foreach file [list $source $symbol] {
        if {![file exists $file]} {
            tidal::fail "$cell has no [file tail $file]"
        }
    }
    set devices [devices $source]
    set work [tidal::workdir xschem $cell]
    set home [file join $work home]
    file mkdir [file join $home .xschem]
    set output [tidal::path build cdl]
    file mkdir $output
    set log [file join $work xschem.log]

    # the kit's xschemrc reads PDK, which on this machine may name another kit
    set saved [dict create]
    foreach name {HOME PDK} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    set ::env(HOME) $home
    set ::env(PDK) $tidal::kit
    try {
        tidal::run $log xschem -n -s -q -x \
            --rcfile [tidal::pdk libs.tech xschem xschemrc] \
            --tcl {set top_is_subckt 1; set undo_type memory} \
            -o $output -N $cell.cdl $source
    } trap TIDAL {message} {
        set printed [string trim [tidal::read_file $log]]
        if {$printed eq ""} {
            set printed "xschem printed nothing"
        }
        tidal::fail "xschem could not netlist cells/$cell/$cell.sch: [lindex [split $message \n] 0]\n$printed"
    } finally {
        foreach name {HOME PDK} {
            unset -nocomplain ::env($name)
        }
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }
    set file [file join $output $cell.cdl]
    check_netlist $cell $file [symbol_pins $symbol]
    check_devices $cell $file $devices
}

# The device instances of a schematic, as {name symbol} pairs. xschem leaves
# out an instance whose symbol it cannot find and says nothing, so every
# symbol is looked up here first, on the kit's xschemrc library path.
proc tidal::build::devices {file} {
    variable wiring_types
    set text [tidal::read_file $file]
    if {[string trim $text] eq ""} {
        tidal::fail "[file tail $file] is empty"
    }
    if {![string match "v \{xschem version=*" $text]} {
        tidal::fail "[file tail $file] is not an xschem schematic (it must begin with 'v \{xschem version=')"
    }
    set devices {}
    foreach {- symbol attributes} [regexp -all -inline -line {^C \{([^\}]+)\}\s+\S+\s+\S+\s+\S+\s+\S+\s+\{(.*)$} $text] {
        if {![regexp {(?:^|\s)name=(\S+)} $attributes - name]} {
            tidal::fail "[file tail $file]: an instance of $symbol has no name"
        }
        set path [find_symbol $symbol [file dirname $file]]
        if {$path eq ""} {
            tidal::fail "[file tail $file]: the symbol $symbol of $name is not in the kit's or xschem's libraries"
        }
        set type ""
        regexp {\mtype=(\S+)} [tidal::read_file $path] - type
        if {$type ni $wiring_types} {
            lappend devices [list $name $symbol]
        }
    }
    return $devices
}

proc tidal::build::find_symbol {symbol here} {
    set program [auto_execok xschem]
    if {$program eq ""} {
        tidal::fail "xschem is not on PATH"
    }
    set share [file join [file dirname [file dirname [file normalize $program]]] share xschem]
    foreach dir [list $here [file join $share xschem_library devices] [file join $share xschem_library] \
            [tidal::pdk libs.tech xschem]] {
        if {[file isfile [file join $dir $symbol]]} {
            return [file join $dir $symbol]
        }
    }
    return ""
}

# every device instance must be in the netlist, by name
proc tidal::build::check_devices {cell file devices} {
    set lines [regexp -all -inline -line {^[A-Za-z]\S*} [tidal::read_file $file]]
    set missing {}
    foreach device $devices {
        lassign $device name symbol
        if {[lsearch -exact -nocase $lines $name] < 0 && [lsearch -exact -nocase $lines X$name] < 0} {
            lappend missing "$name ($symbol)"
        }
    }
    if {[llength $missing]} {
        tidal::fail "[file tail $file] lacks [join $missing {, }] of the schematic's [llength $devices] devices"
    }
}

proc tidal::build::check_netlist {cell file pins} {
    if {![file exists $file]} {
        tidal::fail "xschem wrote no netlist for $cell"
    }
    set text [tidal::read_file $file]
    set expected ".subckt $cell [join $pins]"
    set found [regexp -inline -line -nocase "^\\.subckt\\s+$cell\\M.*$" $text]
    if {[llength $found] == 0} {
        tidal::fail "[file tail $file] holds no .subckt $cell line"
    }
    set line [join [lindex $found 0]]
    if {$line ne $expected} {
        tidal::fail "[file tail $file] has '$line', the symbol's port order is '$expected'"
    }
    if {![regexp -line -nocase {^\.ends} $text]} {
        tidal::fail "[file tail $file] has no .ends"
    }
}

# Magic writes into the work folder, and only a GDS, LEF and mag of the cell
# named are moved into build/, so a script that draws another cell changes
# nothing outside its work folder.
proc tidal::build::layout {cell} {
    set script [tidal::path cells $cell $cell.tcl]
    set work [tidal::workdir layout $cell]
    set output [file join $work out]
    tidal::magic $work [tidal::path magic build.tcl] [tidal::path] $script $output $cell
    foreach dir {gds lef mag} {
        set file [file join $output $dir $cell.$dir]
        if {![file exists $file]} {
            set found [lmap name [glob -nocomplain -tails -directory [file join $output $dir] *] {file rootname $name}]
            tidal::fail "cells/$cell/$cell.tcl wrote no $dir for $cell[expr {[llength $found] ? " (it drew [join $found {, }])" : ""}]"
        }
    }
    set lef [tidal::read_file [file join $output lef $cell.lef]]
    check_tops $cell [file join $output gds $cell.gds] $lef
    foreach dir {gds mag} {
        file mkdir [tidal::path build $dir]
        file rename -force [file join $output $dir $cell.$dir] [tidal::path build $dir $cell.$dir]
    }
    tidal::write_file [tidal::path build lef $cell.lef] [lef_text $cell $lef]
}

proc tidal::build::check_tops {cell gds lef} {
    set top [gds_top_cells $gds]
    if {$top ne [list $cell]} {
        tidal::fail "the GDS of $cell has the top cell(s) '[join $top {, }]', not $cell"
    }
    set macros [regexp -all -inline -line {^MACRO\s+\S+} $lef]
    if {$macros ne [list "MACRO $cell"]} {
        tidal::fail "the LEF of $cell holds '[join $macros {, }]', not MACRO $cell alone"
    }
}

# The structures of a GDS stream that no other structure places. A record
# is a 16-bit length, a type byte and a data type byte.
proc tidal::build::gds_top_cells {file} {
    set channel [open $file rb]
    set data [read $channel]
    close $channel
    set names {}
    set placed {}
    set at 0
    set ended 0
    while {$at + 4 <= [string length $data]} {
        binary scan $data @${at}Sucu length type
        if {$length < 4} {
            break
        }
        set body [string trimright [string range $data $at+4 [expr {$at + $length - 1}]] \0]
        switch $type {
            6 {lappend names $body}
            18 {lappend placed $body}
            4 {set ended 1; break}
        }
        incr at $length
    }
    if {!$ended} {
        tidal::fail "[file tail $file] is not a whole GDS stream"
    }
    return [lmap name $names {expr {$name in $placed ? [continue] : $name}}]
}

# Magic writes every layer a pin or obstruction touches. The views keep the
# metal alone, and pins on Metal1, as the kit's LEF does, and the power pins
# carry SHAPE ABUTMENT as the kit's do.
proc tidal::build::lef_text {cell text} {
    set output [list "# written by tclsh tidal.tcl build $cell"]
    set section ""
    set keep 1
    foreach line [split [string trimright $text] \n] {
        set words [string trim $line]
        if {[regexp {^NOWIREEXTENSIONATPIN\s} $words] || [regexp {^SHAPE\s} $words]} {
            continue
        }
        if {[regexp {^PIN\s} $words]} {
            set section pin
        } elseif {$words eq "OBS"} {
            set section obs
        } elseif {[regexp {^END\s+\S+$} $words] && $section eq "pin"} {
            set section ""
        } elseif {$words eq "END" && $section eq "obs"} {
            set section ""
        }
        if {[regexp {^LAYER\s+(\S+)\s*;} $words - layer]} {
            switch $section {
                pin {set keep [expr {$layer eq "Metal1"}]}
                obs {set keep [string match Metal* $layer]}
                default {set keep 1}
            }
        } elseif {![regexp {^(RECT|POLYGON)\s} $words]} {
            set keep 1
        }
        if {$keep} {
            lappend output $line
        }
        if {$section eq "pin" && [regexp {^USE\s+(POWER|GROUND)\s*;} $words]} {
            lappend output "[regsub {USE.*} $line {}]SHAPE ABUTMENT ;"
        }
    }
    return "[join $output \n]\n"
}
