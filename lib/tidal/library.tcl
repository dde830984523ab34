namespace eval tidal::library {
    # name function height pins nearest-kit-cell group
    variable cells {
        tidal_dlhq_ll_1  "latch, transparent while GATE is high"            1 {D GATE Q}       sg13g2_dlhq_1  central
        tidal_icg_ll_2   "clock gate, GCLK = CLK & E latched while CLK is low" 1 {CLK E GCLK}  sg13g2_lgcp_1  central
        tidal_ckmux2_4   "clock mux, X = S ? A1 : A0, matched paths"        1 {A0 A1 S X}      sg13g2_mux2_1  central
        tidal_erff_2     "energy-recovering flip-flop, captures D on rising PC" 2 {D PC Q}     sg13g2_dfrbpq_1 central
        tidal_dllq_ll_1  "latch, transparent while GATE_N is low"           1 {D GATE_N Q}     sg13g2_dllrq_1 second
        tidal_dlhrq_ll_1 "latch with active-low clear"                      1 {D GATE RESET_B Q} sg13g2_dlhrq_1 second
        tidal_icgn_ll_2  "clock gate for falling-edge clocks"               1 {CLK E GCLK}     sg13g2_lgcp_1  second
        tidal_icg_ll_8   "tidal_icg_ll_2 with drive 8"                      2 {CLK E GCLK}     sg13g2_lgcp_1  second
        tidal_ckmux2_8   "tidal_ckmux2_4 with drive 8"                      2 {A0 A1 S X}      sg13g2_mux2_2  second
        tidal_ckinv_12   "clock inverter, drive 12"                         2 {A Y}            sg13g2_inv_16  second
        tidal_salatch_2  "sense-amplifier latch (working name)"             ?  {}              {}             next
        tidal_rsmux2_4   "resonant to static clock mux (working name)"      ?  {}              sg13g2_mux2_1  next
    }

    # fault cell check-that-must-fail
    variable faults {
        erff_nor_cut     tidal_erff_2    logic:tidal_erff_2
        icg_clk_e_swap   tidal_icg_ll_2  logic:tidal_icg_ll_2
        ckmux_s_polarity tidal_ckmux2_4  lvs:tidal_ckmux2_4
        stack_min_length tidal_dlhq_ll_1 lvs:tidal_dlhq_ll_1
        leakage_halved   tidal_dlhq_ll_1 spec:leakage_recheck
    }

    variable configurations {central tidalclock}
}

proc tidal::library::cells {} {
    variable cells
    set names {}
    foreach {name - - - - -} $cells {
        lappend names $name
    }
    return $names
}

proc tidal::library::is_cell {name} {
    return [expr {$name in [cells]}]
}

proc tidal::library::cell {name} {
    variable cells
    foreach {cell function height pins kit group} $cells {
        if {$cell eq $name} {
            return [dict create function $function height $height pins $pins kit $kit group $group]
        }
    }
    tidal::fail "'$name' is not a cell of the tidalclock library"
}

proc tidal::library::faults {} {
    variable faults
    set names {}
    foreach {name - -} $faults {
        lappend names $name
    }
    return $names
}

# A small TOML reader for the forms the configurations use: tables, arrays of
# tables and one-line key = value pairs. Anything else stops the reader with
# the line named, so a file it cannot read is never taken as empty.
proc tidal::library::toml {file} {
    if {![file readable $file]} {
        tidal::fail "$file is missing"
    }
    set tables [list [list {} [dict create]]]
    set number 0
    foreach line [split [tidal::read_file $file] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z0-9_.]+)\]\]\s*(#.*)?$} $text - header]} {
            lappend tables [list $header [dict create]]
        } elseif {[regexp {^\[([A-Za-z0-9_.]+)\]\s*(#.*)?$} $text - header]} {
            lappend tables [list $header [dict create]]
        } elseif {[regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $text - key value]} {
            set value [toml_value [string trim $value] $file $number]
            lassign [lindex $tables end] header entries
            if {[dict exists $entries $key]} {
                tidal::fail "$file:$number: key '$key' given twice"
            }
            dict set entries $key $value
            lset tables end [list $header $entries]
        } else {
            tidal::fail "$file:$number: cannot read '$text'"
        }
    }
    return $tables
}

proc tidal::library::toml_value {text file number} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text - string]} {
        return [subst -nocommands -novariables $string]
    }
    if {[regexp {^(-?[0-9][0-9_.eE+-]*|true|false)\s*(#.*)?$} $text - bare]} {
        return $bare
    }
    # arrays and inline tables are kept as written, once their brackets close
    set first [string index $text 0]
    if {$first in {[ \{}} {
        set depth 0
        set quoted 0
        set end -1
        for {set i 0} {$i < [string length $text]} {incr i} {
            set char [string index $text $i]
            if {$char eq "\"" && [string index $text [expr {$i - 1}]] ne "\\"} {
                set quoted [expr {!$quoted}]
            } elseif {!$quoted && $char in {[ \{}} {
                incr depth
            } elseif {!$quoted && $char in {] \}}} {
                incr depth -1
                if {$depth == 0} {
                    set end $i
                    break
                }
            }
        }
        set rest [string trim [string range $text [expr {$end + 1}] end]]
        if {$end > 0 && ($rest eq "" || [string index $rest 0] eq "#")} {
            return [string range $text 0 $end]
        }
    }
    tidal::fail "$file:$number: cannot read the value '$text'"
}

# the strings of a one-line TOML array
proc tidal::library::toml_strings {text} {
    return [regexp -all -inline {"[^"]*"} $text]
}

proc tidal::library::tables {parsed header} {
    set found {}
    foreach table $parsed {
        if {[lindex $table 0] eq $header} {
            lappend found [lindex $table 1]
        }
    }
    return $found
}

# rows of signoff/pending: a key, white space and a reason
proc tidal::library::pending {file} {
    if {![file readable $file]} {
        tidal::fail "$file is missing"
    }
    set rows [dict create]
    set number 0
    foreach line [split [tidal::read_file $file] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line - key reason]} {
            tidal::fail "$file:$number: a row needs a key and a reason: '$line'"
        }
        if {[dict exists $rows $key]} {
            tidal::fail "$file:$number: '$key' is listed twice"
        }
        dict set rows $key $reason
    }
    return $rows
}

# What one configuration holds: its cells, benches, faults and spec rows,
# the last from the locked limits file that it includes.
proc tidal::library::configuration {file} {
    set parsed [toml $file]
    set top [lindex $parsed 0 1]
    set result [dict create cells {} benches {} faults {} specs {}]
    if {![dict exists $top include]} {
        tidal::fail "$file includes no limits file"
    }
    set limits [tidal::path [dict get $top include]]
    foreach spec [tables [toml $limits] spec] {
        foreach key {name figure} {
            if {![dict exists $spec $key]} {
                tidal::fail "$limits: a spec row has no $key"
            }
        }
        set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"}]
        dict lappend result specs [list [dict get $spec name] [dict get $spec figure] $stretch]
    }
    foreach library [tables $parsed library] {
        if {[dict exists $library cells]} {
            dict lappend result cells {*}[lmap name [toml_strings [dict get $library cells]] {string trim $name \"}]
        }
    }
    foreach cell [tables $parsed cell] {
        dict lappend result cells [dict get $cell name]
    }
    foreach bench [tables $parsed bench] {
        dict lappend result benches [dict get $bench name]
    }
    foreach fault [tables $parsed fault] {
        if {[dict exists $fault name]} {
            dict lappend result faults [dict get $fault name]
        } elseif {[dict exists $fault patch]} {
            dict lappend result faults [file rootname [file tail [dict get $fault patch]]]
        }
    }
    return $result
}

# Every cell, fault and specification row of the library must be configured
# or carry a pending row. Returns the items that are neither. A binding row
# whose bench is missing fails in signoff, so its row has signoff's key
# NAME:spec:ROW; signoff only notes a stretch row it cannot measure, so such
# a row is listed as library:row:ROW.
proc tidal::library::unaccounted {configurations pending} {
    set missing {}
    set configured [dict create]
    foreach {name file} $configurations {
        dict set configured $name [configuration $file]
    }
    foreach cell [cells] {
        set found 0
        dict for {name config} $configured {
            if {$cell in [dict get $config cells]} {
                set found 1
            }
        }
        if {!$found && ![dict exists $pending library:cell:$cell]} {
            lappend missing "cell $cell"
        }
    }
    foreach fault [faults] {
        set found 0
        dict for {name config} $configured {
            if {$fault in [dict get $config faults]} {
                set found 1
            }
        }
        if {!$found && ![dict exists $pending library:fault:$fault]} {
            lappend missing "fault $fault"
        }
    }
    dict for {name config} $configured {
        foreach spec [dict get $config specs] {
            lassign $spec row figure stretch
            set source [lindex [split $figure .] 0]
            set ready [expr {$source in [dict get $config benches] || $source in [dict get $config cells]}]
            set key [expr {$stretch ? "library:row:$row" : "$name:spec:$row"}]
            if {!$ready && ![dict exists $pending $key]} {
                lappend missing "row $key"
            }
        }
    }
    # a library: row for something that is configured now is stale
    dict for {key reason} $pending {
        lassign [split $key :] scope kind item
        if {$scope ne "library"} {
            continue
        }
        # library:block rows are judged by tests/routed.test, which reads the block
        if {$kind eq "block"} {
            continue
        }
        if {$kind ni {cell fault row}} {
            lappend missing "unknown pending row $key"
            continue
        }
        set built 0
        dict for {name config} $configured {
            switch $kind {
                cell {set built [expr {$built || $item in [dict get $config cells]}]}
                fault {set built [expr {$built || $item in [dict get $config faults]}]}
                row {
                    foreach spec [dict get $config specs] {
                        lassign $spec row figure
                        set source [lindex [split $figure .] 0]
                        if {$row eq $item && ($source in [dict get $config benches] || $source in [dict get $config cells])} {
                            set built 1
                        }
                    }
                }
            }
        }
        if {$built} {
            lappend missing "stale $key"
        }
    }
    return $missing
}
