source [file join [file dirname [info script]] common.tcl]

set text [tidal::build::lef_text tcase [tidal::read_file [case_file lef_magic.lef]]]

test lef-1 {the view says which command wrote it} -body {
    lindex [split $text \n] 0
} -result {# written by tclsh tidal.tcl build tcase}

test lef-2 {pins keep their Metal1 alone} -body {
    regexp -all {LAYER GatPoly} [lindex [regexp -inline {PIN A.*END A} $text] 0]
} -result 0

test lef-3 {the pin's Metal1 and the obstructions on metal stay} -body {
    list [regexp -all {RECT 0.300 1.500 0.680 1.760} $text] \
        [regexp -all {LAYER Metal2} $text] [regexp -all {RECT 0.860 0.550 1.120 2.510} $text]
} -result {1 1 2}

test lef-4 {no GatPoly shape is left anywhere} -body {
    list [regexp -all {GatPoly} $text] [regexp -all {RECT 0.100 1.000} $text] [regexp -all {RECT 0.660 3.200} $text]
} -result {0 0 0}

test lef-5 {the committed view of the latch has its pins in the schematic's order on Metal1} -body {
    set view [tidal::read_file [file join $root views lef tidal_dlhq_ll_1.lef]]
    list [regexp -all -inline -line {^  PIN \S+} $view] [regexp -all {LAYER GatPoly} $view] \
        [regexp -inline {SITE \S+} $view] [regexp -inline {CLASS \S+} $view] [regexp -inline {SYMMETRY [^;]+} $view] \
        [regexp -all {USE (?:POWER|GROUND) ;\s+SHAPE ABUTMENT ;} $view]
} -result {{{  PIN D} {  PIN GATE} {  PIN Q} {  PIN VDD} {  PIN VSS}} 0 {{SITE CoreSite}} {{CLASS CORE}} {{SYMMETRY X Y }} 2}

test lef-6 {the ground pin carries SHAPE ABUTMENT and NOWIREEXTENSIONATPIN is gone} -body {
    list [regexp -all -inline {USE (?:POWER|GROUND) ;\s+SHAPE ABUTMENT ;} $text] [regexp -all NOWIREEXTENSIONATPIN $text] \
        [regexp -all {SHAPE} $text]
} -result {{{USE GROUND ;
    SHAPE ABUTMENT ;}} 0 1}

cleanupTests
