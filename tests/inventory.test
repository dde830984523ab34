source [file join [file dirname [info script]] common.tcl]

proc configurations {} {
    return [list central [file join $::root signoff central.toml] \
        tidalclock [file join $::root signoff tidalclock.toml]]
}

proc pending_without {pattern} {
    set rows [tidal::library::pending [file join $::root signoff pending]]
    return [dict filter $rows script {key value} {expr {![string match $pattern $key]}}]
}

proc toml_case {name} {
    try {
        tidal::library::toml [case_file $name]
        return ok
    } trap TIDAL {message} {
        return "fails: $message"
    }
}

test inventory-1 {the library holds the twelve cells and five faults of the architecture} -body {
    list [llength [tidal::library::cells]] [llength [tidal::library::faults]]
} -result {12 5}

test inventory-2 {every cell, fault and row is configured or on signoff/pending} -body {
    tidal::library::unaccounted [configurations] [tidal::library::pending [file join $root signoff pending]]
} -result {}

test inventory-3 {a cell taken off the list is reported} -body {
    tidal::library::unaccounted [configurations] [pending_without library:cell:tidal_ckinv_12]
} -result {{cell tidal_ckinv_12}}

test inventory-4 {a fault taken off the list is reported} -body {
    tidal::library::unaccounted [configurations] [pending_without library:fault:erff_nor_cut]
} -result {{fault erff_nor_cut}}

test inventory-5 {a binding row taken off the list is reported under its configuration} -body {
    tidal::library::unaccounted [configurations] [pending_without tidalclock:spec:ckinv_12_delay]
} -result {{row tidalclock:spec:ckinv_12_delay}}

test inventory-6 {a stretch row taken off the list is reported} -body {
    tidal::library::unaccounted [configurations] [pending_without library:row:erff_energy_stretch]
} -result {{row library:row:erff_energy_stretch} {row library:row:erff_energy_stretch}}

test inventory-7 {a pending row without a reason stops the reader} -body {
    tidal::library::pending [makeFile "central:routed\n" pending_bad]
} -returnCodes error -match glob -result {*a row needs a key and a reason*}

test inventory-8 {a row listed twice stops the reader} -body {
    tidal::library::pending [makeFile "central:routed  not yet built\ncentral:routed  again twice\n" pending_twice]
} -returnCodes error -match glob -result {*'central:routed' is listed twice}

test inventory-9 {a missing pending file stops the reader} -body {
    tidal::library::pending [file join [temporaryDirectory] no_such_pending]
} -returnCodes error -match glob -result {*is missing}

test inventory-10 {a library row for a cell that is configured is stale} -body {
    set rows [tidal::library::pending [file join $::root signoff pending]]
    dict set rows library:cell:tidal_dlhq_ll_1 "not drawn yet, said wrongly"
    tidal::library::unaccounted [configurations] $rows
} -result {{stale library:cell:tidal_dlhq_ll_1}}

test inventory-11 {a library row of an unknown kind is reported} -body {
    set rows [tidal::library::pending [file join $::root signoff pending]]
    dict set rows library:bench:compare_dlhq_ll_1 "the bench is not written"
    tidal::library::unaccounted [configurations] $rows
} -result {{unknown pending row library:bench:compare_dlhq_ll_1}}

test inventory-12 {a library:block row is left to the block test} -body {
    set rows [tidal::library::pending [file join $::root signoff pending]]
    dict set rows library:block:tidal_dlhq_ll_1 "not in the block yet, said wrongly"
    tidal::library::unaccounted [configurations] $rows
} -result {}

test toml-1 {the configurations read} -body {
    dict get [tidal::library::configuration [file join $root signoff central.toml]] cells
} -result {tidal_dlhq_ll_1 tidal_icg_ll_2}

test toml-2 {a value with text after it stops the reader with the line's number} -body {
    toml_case toml_garbled.toml
} -match glob -result {fails: */toml_garbled.toml:3: cannot read the value '"a"  "b"'}

test toml-3 {an array that does not close on its line stops the reader} -body {
    toml_case toml_open_array.toml
} -match glob -result {fails: */toml_open_array.toml:2: cannot read the value*}

test toml-4 {a key given twice in one table stops the reader} -body {
    toml_case toml_twice.toml
} -match glob -result {fails: */toml_twice.toml:3: key 'name' given twice}

test toml-5 {a configuration without an include stops} -body {
    tidal::library::configuration [case_file toml_no_include.toml]
} -returnCodes error -match glob -result {*includes no limits file}

test toml-7 {a line that is neither a table, a key nor a comment stops the reader} -body {
    toml_case toml_stray.toml
} -match glob -result {fails: */toml_stray.toml:2: cannot read 'cells'}

test inventory-faults-1 {every planted fault's patch applies to the tree as it stands} -body {
    set found {}
    foreach patch [lsort [glob [file join $root tests faults *.patch]]] {
        lassign [tool patch -p1 --dry-run --forward --batch -d $root -i $patch] status output
        lappend found [file rootname [file tail $patch]] $status
    }
    set found
} -result {icg_clk_e_swap 0 leakage_halved 0 stack_min_length 0}

test toml-6 {a missing file stops the reader} -body {
    toml_case toml_absent.toml
} -match glob -result {fails: *toml_absent.toml is missing}

cleanupTests
