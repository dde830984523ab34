source [file join [file dirname [info script]] common.tcl]

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

test commands-1 {a cell that is not in the library stops build} -body {
    tidal_run [list PDK_ROOT $pdk] build tidal_nand2_1
} -result {1 {tidal: 'tidal_nand2_1' is not a cell of the tidalclock library}}

test commands-2 {a library cell that is not drawn yet stops build} -body {
    tidal_run [list PDK_ROOT $pdk] build tidal_ckmux2_4
} -match glob -result {1 {tidal: tidal_ckmux2_4 is in the library but not drawn yet*}}

test commands-3 {build without PDK_ROOT stops before any tool starts} -body {
    tidal_run {PDK_ROOT -unset} build tidal_dlhq_ll_1
} -result {1 {tidal: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2}}

test commands-4 {another kit is refused} -body {
    tidal_run [list PDK_ROOT $pdk] -kit nokit build tidal_dlhq_ll_1
} -result {1 {tidal: kit 'nokit' is not supported; tidalclock is drawn for ihp-sg13g2 only}}

test commands-5 {a PDK_ROOT without the kit is refused} -body {
    tidal_run [list PDK_ROOT [makeDirectory emptykit]] check tidal_dlhq_ll_1
} -match glob -result {1 {tidal: PDK_ROOT=* has no ihp-sg13g2 folder}}

test commands-6 {an unknown command stops with the usage} -body {
    tidal_run [list PDK_ROOT $pdk] route tidal_dlhq_ll_1
} -match glob -result {1 {tidal: unknown command 'route'*usage:*}}

test commands-7 {build with no cell stops} -body {
    tidal_run [list PDK_ROOT $pdk] build
} -result {1 {tidal: no cell given}}

test commands-8 {a command that is not built yet says so and fails} -body {
    tidal_run [list PDK_ROOT $pdk] erclock -freq 200e6 tidal_erff_2
} -result {1 {tidal: 'erclock' is not built yet; its items are on signoff/pending}}

test commands-9 {a cell that is not in the library stops char} -body {
    tidal_run [list PDK_ROOT $pdk] char -corner tt,ss tidal_nand2_1
} -result {1 {tidal: 'tidal_nand2_1' is not a cell of the tidalclock library}}

test commands-10 {char with no cell stops} -body {
    tidal_run [list PDK_ROOT $pdk] char -corner tt,ss
} -result {1 {tidal: no cell given}}

test commands-11 {-kit with no name names the slip} -body {
    tidal_run [list PDK_ROOT $pdk] -kit
} -result {1 {tidal: -kit needs the name of a kit}}

test commands-12 {-kit followed by a command word is not taken as a kit} -body {
    tidal_run [list PDK_ROOT $pdk] -kit -x build tidal_dlhq_ll_1
} -result {1 {tidal: -kit needs the name of a kit}}

test commands-13 {an unknown option of build is named} -body {
    tidal_run [list PDK_ROOT $pdk] build -x tidal_dlhq_ll_1
} -result {1 {tidal: build has no option '-x'}}

test commands-14 {an unknown option of char names those it takes} -body {
    tidal_run [list PDK_ROOT $pdk] char -corners tt tidal_dlhq_ll_1
} -result {1 {tidal: char has no option '-corners' (it takes -corner, -worker, -record)}}

test commands-15 {an option that needs a value and has none} -body {
    tidal_run [list PDK_ROOT $pdk] char tidal_dlhq_ll_1 -corner
} -result {1 {tidal: char: -corner needs a value}}

test commands-16 {cells lists the drawn cells of the library} -body {
    tidal_run [list PDK_ROOT $pdk] cells
} -result [list 0 "tidal_dlhq_ll_1\ntidal_icg_ll_2"]

test commands-17 {a kit folder without the kit's files is refused} -body {
    set kit [makeDirectory kit17]
    file mkdir [file join $kit ihp-sg13g2]
    tidal_run [list PDK_ROOT $kit] build tidal_dlhq_ll_1
} -cleanup {removeDirectory kit17} -match glob -result {1 {tidal: PDK_ROOT=* has an ihp-sg13g2 folder without libs.tech/xschem/xschemrc}}

cleanupTests
