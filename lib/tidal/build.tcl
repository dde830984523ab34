namespace eval tidal::build {}

proc tidal::build::main {args} {
    foreach cell $args {
        netlist $cell
        layout $cell
        puts "built $cell: build/cdl/$cell.cdl build/gds/$cell.gds views/lef/$cell.lef"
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
    set work [tidal::workdir xschem $cell]
    set home [file join $work home]
    file mkdir [file join $home .xschem]
    set output [tidal::path build cdl]
    file mkdir $output
    file delete -force [file join $output $cell.cdl]

    set saved [array get ::env HOME]
    set ::env(HOME) $home
    try {
        tidal::run [file join $work xschem.log] xschem -n -s -q -x \
            --rcfile [tidal::pdk libs.tech xschem xschemrc] \
            --tcl {set top_is_subckt 1; set undo_type memory} \
            -o $output -N $cell.cdl $source
    } finally {
        unset ::env(HOME)
        array set ::env $saved
    }
    check_netlist $cell [file join $output $cell.cdl] [symbol_pins $symbol]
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

proc tidal::build::layout {cell} {
    set script [tidal::path cells $cell $cell.tcl]
    set work [tidal::workdir layout $cell]
    tidal::magic $work [tidal::path magic build.tcl] [tidal::path] $script [tidal::path build]
    file mkdir [tidal::path build lef]
    set text [lef_text $cell [tidal::read_file [tidal::path build lef $cell.lef]]]
    tidal::write_file [tidal::path build lef $cell.lef] $text
    tidal::write_file [tidal::path views lef $cell.lef] $text
}

# Magic writes every layer a pin or obstruction touches. The views keep the
# metal alone, and pins on Metal1, as the kit's LEF does.
proc tidal::build::lef_text {cell text} {
    set output [list "# written by tclsh tidal.tcl build $cell"]
    set section ""
    set keep 1
    foreach line [split [string trimright $text] \n] {
        set words [string trim $line]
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
    }
    return "[join $output \n]\n"
}
