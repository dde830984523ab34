namespace eval tidal::views {}

# The committed views are copied from build/ only by this command, so that
# CI's rebuilt check compares them with what CI has just built.
proc tidal::views::main {args} {
    set copies {}
    foreach cell $args {
        lappend copies [list lef $cell.lef] [list verilog $cell.v]
    }
    # the Liberty files hold every characterised cell
    foreach file [lsort [glob -nocomplain -directory [tidal::path build lib] tidalclock_*.lib]] {
        lappend copies [list lib [file tail $file]]
    }
    if {[llength [lsearch -all -index 0 $copies lib]] == 0} {
        tidal::fail "build/lib holds no Liberty; run 'tclsh tidal.tcl char' first"
    }
    foreach copy $copies {
        lassign $copy kind name
        if {![file exists [tidal::path build $kind $name]]} {
            tidal::fail "build/$kind/$name is missing; build and characterise the cell first"
        }
    }
    foreach copy $copies {
        lassign $copy kind name
        file mkdir [tidal::path views $kind]
        file copy -force [tidal::path build $kind $name] [tidal::path views $kind $name]
        puts "views/$kind/$name"
    }
}
