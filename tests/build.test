source [file join [file dirname [info script]] common.tcl]

set cell tidal_dlhq_ll_1

proc build_in {copy args} {
    tool tclsh [file join $copy tidal.tcl] build {*}$args
}

proc outputs {copy cell} {
    lmap dir {cdl gds lef mag} {file exists [file join $copy build $dir $cell.$dir]}
}

test build-1 {build writes build/ and leaves a planted committed LEF as it was} -body {
    set copy [project_copy build1]
    tidal::write_file [file join $copy views lef $cell.lef] "planted view\n"
    set result [build_in $copy $cell]
    list [lindex $result 0] [tidal::read_file [file join $copy views lef $cell.lef]] [outputs $copy $cell]
} -cleanup {file delete -force $copy} -result [list 0 "planted view\n" {1 1 1 1}]

test build-2 {a layout script that draws another cell fails and leaves that cell's outputs alone} -body {
    set copy [project_copy build2]
    set other tidal_ckmux2_4
    file mkdir [file join $copy cells $other]
    foreach extension {sch sym tcl} {
        file copy [file join $copy cells $cell $cell.$extension] [file join $copy cells $other $other.$extension]
    }
    foreach dir {cdl gds lef mag} {
        tidal::write_file [file join $copy build $dir $cell.$dir] "planted $dir\n"
    }
    set result [build_in $copy $other]
    list {*}$result [lmap dir {cdl gds lef mag} {tidal::read_file [file join $copy build $dir $cell.$dir]}] \
        [outputs $copy $other]
} -cleanup {file delete -force $copy} -match glob -result [list 1 "tidal: cells/tidal_ckmux2_4/tidal_ckmux2_4.tcl:*: the script begins $cell, but it is the layout script of tidal_ckmux2_4*" \
    [lmap dir {cdl gds lef mag} {string cat "planted $dir\n"}] {1 0 0 0}]

test build-3 {a failed layout leaves no GDS or LEF of the cell and names the script's line} -body {
    set copy [project_copy build3]
    set script [file join $copy cells $cell $cell.tcl]
    set result [build_in $copy $cell]
    edit_file $script "cell::begin $cell" "cell::begin $cell\nplanted_error_command"
    set line [expr {[lsearch [split [tidal::read_file $script] \n] planted_error_command] + 1}]
    lappend result {*}[build_in $copy $cell] [outputs $copy $cell]
    list [lindex $result 0] [lindex $result 2] [string match "tidal: cells/$cell/$cell.tcl:$line: *planted_error_command*" [lindex $result 3]] \
        [lindex $result 4]
} -cleanup {file delete -force $copy} -result {0 1 1 {1 0 0 0}}

test build-4 {a misspelt device symbol fails the build with its name} -body {
    set copy [project_copy build4]
    edit_file [file join $copy cells $cell $cell.sch] sg13_lv_nmos.sym sg13_lv_nmoz.sym
    build_in $copy $cell
} -cleanup {file delete -force $copy} -result [list 1 "tidal: $cell.sch: the symbol sg13g2_pr/sg13_lv_nmoz.sym of MN1 is not in the kit's or xschem's libraries"]

test build-5 {a garbled schematic is named before xschem runs} -body {
    set copy [project_copy build5]
    tidal::write_file [file join $copy cells $cell $cell.sch] "garbage \{\{\{ here\n"
    build_in $copy $cell
} -cleanup {file delete -force $copy} -result [list 1 "tidal: $cell.sch is not an xschem schematic (it must begin with 'v \{xschem version=')"]

test build-6 {an empty schematic is named} -body {
    set copy [project_copy build6]
    tidal::write_file [file join $copy cells $cell $cell.sch] ""
    build_in $copy $cell
} -cleanup {file delete -force $copy} -result [list 1 "tidal: $cell.sch is empty"]

test build-7 {a netlist short of a device names it} -body {
    set copy [project_copy build7]
    build_in $copy $cell
    set devices [tidal::build::devices [file join $root cells $cell $cell.sch]]
    tidal::build::check_devices $cell [file join $copy build cdl $cell.cdl] [linsert $devices end {MX9 sg13g2_pr/sg13_lv_nmos.sym}]
} -cleanup {file delete -force $copy} -returnCodes error -result "$cell.cdl lacks MX9 (sg13g2_pr/sg13_lv_nmos.sym) of the schematic's 21 devices"

test build-8 {every one of the latch's 20 devices is in its netlist} -body {
    set copy [project_copy build8]
    build_in $copy $cell
    set devices [tidal::build::devices [file join $root cells $cell $cell.sch]]
    tidal::build::check_devices $cell [file join $copy build cdl $cell.cdl] $devices
    llength $devices
} -cleanup {file delete -force $copy} -result 20

test build-9 {views copies the built LEF over the committed one} -body {
    set copy [project_copy build9]
    tidal::write_file [file join $copy views lef $cell.lef] "planted view\n"
    file mkdir [file join $copy build lib] [file join $copy build verilog]
    foreach corner {tt ss} {
        file copy [file join $copy views lib tidalclock_$corner.lib] [file join $copy build lib]
    }
    file copy [file join $copy views verilog $cell.v] [file join $copy build verilog]
    build_in $copy $cell
    set result [tool tclsh [file join $copy tidal.tcl] views $cell]
    list [lindex $result 0] [expr {[tidal::read_file [file join $copy views lef $cell.lef]] eq
        [tidal::read_file [file join $copy build lef $cell.lef]]}]
} -cleanup {file delete -force $copy} -result {0 1}

test build-10 {views fails when the cell has no Verilog in build/} -body {
    set copy [project_copy build10]
    file mkdir [file join $copy build lib]
    file copy [file join $copy views lib tidalclock_tt.lib] [file join $copy build lib]
    build_in $copy $cell
    tool tclsh [file join $copy tidal.tcl] views $cell
} -cleanup {file delete -force $copy} -result [list 1 "tidal: build/verilog/$cell.v is missing; build and characterise the cell first"]

test build-11 {the GDS reader finds the latch as the one top cell} -body {
    set copy [project_copy build11]
    build_in $copy $cell
    tidal::build::gds_top_cells [file join $copy build gds $cell.gds]
} -cleanup {file delete -force $copy} -result $cell

test build-12 {a cut GDS stream fails} -body {
    set copy [project_copy build12]
    build_in $copy $cell
    set channel [open [file join $copy build gds $cell.gds] rb]
    set data [read $channel 2000]
    close $channel
    set cut [file join $copy cut.gds]
    set channel [open $cut wb]
    puts -nonewline $channel $data
    close $channel
    tidal::build::gds_top_cells $cut
} -cleanup {file delete -force $copy} -returnCodes error -result {cut.gds is not a whole GDS stream}

# a GDS stream of the given records, each {type data-type text}
proc gds_stream {file records} {
    set data ""
    foreach record $records {
        lassign $record type kind text
        if {[string length $text] % 2} {
            append text \0
        }
        append data [binary format Sucuc [expr {4 + [string length $text]}] $type $kind] $text
    }
    set channel [open $file wb]
    puts -nonewline $channel $data
    close $channel
}

proc structures {placing placed} {
    list {0 2 "\0\x05"} {5 2 ""} [list 6 6 $placing] [list 18 6 $placed] {7 0 ""} [list 5 2 ""] [list 6 6 $placed] {7 0 ""}
}

test build-13 {the top cell is the one that no structure places, whichever comes first} -body {
    set file [file join [temporaryDirectory] tops.gds]
    set found {}
    gds_stream $file [list {*}[structures outer inner] {4 0 ""}]
    lappend found [tidal::build::gds_top_cells $file]
    gds_stream $file [list {*}[lrange [structures inner outer] 4 end] {*}[lrange [structures inner outer] 0 3] {4 0 ""}]
    lappend found [tidal::build::gds_top_cells $file]
} -cleanup {file delete $file} -result {outer inner}

test build-14 {a GDS whose top cell is another name fails} -body {
    set file [file join [temporaryDirectory] other.gds]
    gds_stream $file [list {*}[structures tidal_icg_ll_2 $cell] {4 0 ""}]
    tidal::build::check_tops $cell $file "MACRO $cell\n"
} -cleanup {file delete $file} -returnCodes error -result "the GDS of $cell has the top cell(s) 'tidal_icg_ll_2', not $cell"

test build-15 {a GDS with two top cells fails} -body {
    set file [file join [temporaryDirectory] two.gds]
    gds_stream $file [list {5 2 ""} [list 6 6 $cell] {7 0 ""} {5 2 ""} {6 6 spare} {7 0 ""} {4 0 ""}]
    tidal::build::check_tops $cell $file "MACRO $cell\n"
} -cleanup {file delete $file} -returnCodes error -result "the GDS of $cell has the top cell(s) '$cell, spare', not $cell"

test build-16 {a LEF with a second MACRO fails, and one MACRO of the cell passes} -body {
    set file [file join [temporaryDirectory] one.gds]
    gds_stream $file [list {5 2 ""} [list 6 6 $cell] {7 0 ""} {4 0 ""}]
    list [catch {tidal::build::check_tops $cell $file "MACRO $cell\nMACRO spare\n"} message] $message \
        [tidal::build::check_tops $cell $file "MACRO $cell\n"]
} -cleanup {file delete $file} -result [list 1 "the LEF of $cell holds 'MACRO $cell, MACRO spare', not MACRO $cell alone" {}]

test build-17 {make stops with one line when PDK_ROOT is unset} -body {
    set copy [project_copy build17]
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    try {
        set result [tool make -s -C $copy test]
    } finally {
        set env(PDK_ROOT) $saved
    }
    list [lindex $result 0] [llength [split [lindex $result 1] \n]] [lindex $result 1]
} -cleanup {file delete -force $copy} -match glob -result {2 1 {*PDK_ROOT is not set*}}

test build-18 {make stops with one line when PDK_ROOT holds no ihp-sg13g2} -body {
    set copy [project_copy build18]
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [makeDirectory emptykit18]
    try {
        set result [tool make -s -C $copy test]
    } finally {
        set env(PDK_ROOT) $saved
    }
    list [lindex $result 0] [llength [split [lindex $result 1] \n]] [lindex $result 1]
} -cleanup {file delete -force $copy} -match glob -result {2 1 {*has no ihp-sg13g2*}}

test build-19 {views fails when build/lib holds no Liberty} -body {
    set copy [project_copy build19]
    tool tclsh [file join $copy tidal.tcl] views $cell
} -cleanup {file delete -force $copy} -result {1 {tidal: build/lib holds no Liberty; run 'tclsh tidal.tcl char' first}}

cleanupTests
