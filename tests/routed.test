source [file join [file dirname [info script]] common.tcl]

# The block test: it reads what `tclsh tidal.tcl block` left in
# build/block/central, so make runs it after the block stage and the unit
# stage leaves it out.

set work [tidal::path build block central]
set netlist [file join [tidal::block::results build/block/central] 6_final.v]
set pending [tidal::library::pending [tidal::path signoff pending]]
set counts [tidal::block::census $netlist]
set cells [tidal::block::liberty [tidal::block::liberty_files]]
set classes [tidal::block::classes $cells]

# the figures that the block command wrote
proc figures {} {
    set file [file join $::work report.txt]
    if {![file readable $file]} {
        error "$file is missing: run `tclsh tidal.tcl block` first"
    }
    set figures [dict create]
    foreach line [split [string trim [tidal::read_file $file]] \n] {
        if {[llength $line] == 2} {
            dict set figures {*}$line
        }
    }
    return $figures
}

test routed-1 {every row cell of central.toml is in the routed netlist or listed as library:block:CELL} -body {
    set row_cells [dict get [tidal::library::configuration [tidal::path signoff central.toml]] cells]
    tidal::block::absent $row_cells $counts $pending
} -result {}

test routed-2 {every row cell of tidalclock.toml, whose routed check reads this block, likewise} -body {
    set row_cells [dict get [tidal::library::configuration [tidal::path signoff tidalclock.toml]] cells]
    tidal::block::absent $row_cells $counts $pending
} -result {}

test routed-3 {the block holds no kit latch or clock gate, so the map files were used} -body {
    tidal::block::kit_sequentials $counts $classes
} -result {}

test routed-4 {the block's latch part is at least 32 of the library's latches} -body {
    tidal::block::too_few_latches $counts $classes 32
} -result {}

test routed-5 {OpenSTA's leakage of the block is within 5 % of the Liberty's cell_leakage_power summed over its cells} -body {
    set figures [figures]
    tidal::block::leakage_mismatch [dict get $figures leakage_uw] [dict get $figures liberty_leakage_uw] 0.05
} -result {}

test routed-6 {the report's Liberty sum is the sum over the routed netlist's cells} -body {
    set sum [expr {[tidal::block::leakage_sum $counts $cells] * 1e-6}]
    expr {abs($sum - [dict get [figures] liberty_leakage_uw]) <= 1e-3 * $sum}
} -result 1

test routed-7 {a library:block row of a cell that is in the routed netlist is stale} -body {
    tidal::block::stale $pending $counts
} -result {}

cleanupTests
