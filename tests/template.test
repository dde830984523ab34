source [file join [file dirname [info script]] common.tcl]

proc parse_case {name} {
    try {
        tidal::template::parse [tidal::read_file [case_file $name]]
    } trap TIDAL {message} {
        return "fails: $message"
    }
}

proc row_text {} {
    return [tidal::read_file [file join $::root magic row.tcl]]
}

proc row_copy {text} {
    return [makeFile $text row.tcl]
}

# row.tcl text with one constant moved by step microns
proc shift {text key step} {
    if {![regexp -line "^\\s*variable $key\\s+(\\S+)\\s*$" $text - value]} {
        error "row.tcl has no line for $key"
    }
    set moved [format %.4f [expr {$value + $step}]]
    regsub -line "^(\\s*variable $key\\s+)\\S+" $text "\\1$moved" text
    return $text
}

set good [tidal::template::parse [tidal::read_file [case_file template_good.txt]]]

# kit
test template-kit-1 {the template read from the kit agrees with magic/row.tcl} -body {
    tidal::template::compare [tidal::template::read]
} -result {}

test template-kit-2 {row.tcl starts with the line that marks it as written by the command} -body {
    lindex [split [row_text] \n] 0
} -result "# written by 'tclsh tidal.tcl template -write' and not edited"

test template-command-1 {an unknown option is refused before magic starts} -body {
    lassign [tidal_run {PDK ihp-sg13g2} template -wirte] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {tidal: template has no option '-wirte' (it takes -write)}}

# reader output
test template-parse-1 {a complete reader output gives every figure in order} -body {
    list [dict keys $good] [dict get $good height] [dict get $good latch_nwell_bottom]
} -result [list [dict keys $tidal::template::figures] 3.78 1.595]

test template-parse-2 {a missing figure fails} -body {
    parse_case template_missing_key.txt
} -result {fails: template reader did not give tie_pitch}

test template-parse-3 {a value that is not a number fails} -body {
    parse_case template_not_number.txt
} -result {fails: template reader gave psd_top as '3.6um', which is not a number}

test template-parse-4 {a figure given twice fails} -body {
    parse_case template_twice.txt
} -result {fails: template reader gave well_tie_top twice (3.93 and 3.93)}

test template-parse-5 {a template line without a value fails} -body {
    parse_case template_garbled.txt
} -result {fails: template reader printed a line that cannot be parsed: 'template rail_width'}

test template-parse-6 {an unknown figure fails} -body {
    parse_case template_unknown_key.txt
} -result {fails: template reader printed an unknown figure 'tie_spacing'}

test template-parse-7 {output without any template line fails} -body {
    try {
        tidal::template::parse "Loading \"run_magic.tcl\" from command line.\ntidal-magic-done\n"
    } trap TIDAL {message} {
        string match "template reader did not give site, height, *" $message
    }
} -result 1

# row.tcl constants
test template-compare-1 {an equal copy of row.tcl passes} -body {
    tidal::template::compare $good [row_copy [row_text]]
} -result {}

test template-compare-2 {a row file written from the template passes} -body {
    tidal::template::compare $good [row_copy [tidal::template::row_text $good]]
} -result {}

test template-compare-3 {every constant moved by 5 nm is caught, and only that one} -body {
    set wrong {}
    foreach key [dict keys $good] {
        set problems [tidal::template::compare $good [row_copy [shift [row_text] $key 0.005]]]
        if {[llength $problems] != 1 || ![string match "$key is *" [lindex $problems 0]]} {
            lappend wrong $key $problems
        }
    }
    set wrong
} -result {}

test template-compare-4 {a constant moved by 1 nm is caught} -body {
    tidal::template::compare $good [row_copy [shift [row_text] tie_offset -0.001]]
} -result {{tie_offset is 0.1590 in row.tcl but 0.16 in the kit}}

test template-compare-5 {a change below half a nanometre is float noise} -body {
    tidal::template::compare $good [row_copy [shift [row_text] height 0.0004]]
} -result {}

test template-compare-6 {a missing, an extra and a non-numeric constant are reported} -body {
    set text [regsub -line {^\s*variable site\s+\S+\n} [row_text] {}]
    set text [regsub -line {^(\s*variable psd_top\s+)\S+} $text {\1high}]
    set text [string map [list "namespace eval ::row \{\n" "namespace eval ::row \{\n    variable gate_pitch 0.48\n"] $text]
    tidal::template::compare $good [row_copy $text]
} -result {{site is missing from row.tcl} {psd_top is 'high' in row.tcl, not a number} {row.tcl has gate_pitch, which is not a template figure}}

test template-compare-7 {a missing row file is reported} -body {
    set file [file join [tcltest::temporaryDirectory] absent row.tcl]
    string match "*absent/row.tcl is missing" [lindex [tidal::template::compare $good $file] 0]
} -result 1

cleanupTests
