namespace eval tidal::template {
    # figure and the kit cells it is read from
    variable figures {
        site                 {sg13g2_fill_1}
        height               {sg13g2_inv_1 sg13g2_fill_1 sg13g2_dlhq_1}
        rail_width           {sg13g2_inv_1 sg13g2_fill_1}
        nwell_bottom         {sg13g2_inv_1 sg13g2_fill_1}
        nwell_top            {sg13g2_inv_1 sg13g2_fill_1}
        nwell_overhang       {sg13g2_inv_1 sg13g2_fill_1}
        psd_bottom           {sg13g2_inv_1 sg13g2_fill_1}
        psd_top              {sg13g2_inv_1 sg13g2_fill_1}
        psd_overhang         {sg13g2_inv_1 sg13g2_fill_1}
        tie_psd_bottom       {sg13g2_inv_1 sg13g2_fill_1}
        tie_psd_top          {sg13g2_inv_1 sg13g2_fill_1}
        substrate_tie_bottom {sg13g2_inv_1 sg13g2_fill_1}
        substrate_tie_top    {sg13g2_inv_1 sg13g2_fill_1}
        well_tie_bottom      {sg13g2_inv_1 sg13g2_fill_1}
        well_tie_top         {sg13g2_inv_1 sg13g2_fill_1}
        tie_contact          {sg13g2_inv_1 sg13g2_fill_1}
        tie_pitch            {sg13g2_inv_1}
        tie_offset           {sg13g2_inv_1 sg13g2_fill_1}
        latch_nwell_bottom   {sg13g2_dlhq_1}
    }
    variable heading "# written by 'tclsh tidal.tcl template -write' and not edited"
}

proc tidal::template::main {args} {
    set write 0
    foreach argument $args {
        if {$argument ne "-write"} {
            tidal::fail "template takes only -write, not '$argument'"
        }
        set write 1
    }

    set template [read]
    puts -nonewline [table $template]

    set file [tidal::path magic row.tcl]
    if {$write} {
        tidal::write_file $file [row_text $template]
        puts "wrote magic/row.tcl"
        return
    }
    set problems [compare $template $file]
    if {[llength $problems] == 0} {
        puts "magic/row.tcl agrees with the kit"
        return
    }
    puts "magic/row.tcl disagrees with the kit (tclsh tidal.tcl template -write rewrites it):"
    foreach problem $problems {
        puts "  $problem"
    }
}

proc tidal::template::read {} {
    set gds [tidal::pdk libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    if {![file exists $gds]} {
        tidal::fail "the kit has no standard cell GDS at $gds"
    }
    set dir [tidal::workdir template]
    return [parse [tidal::magic $dir [tidal::path magic template.tcl] $gds]]
}

# Only lines that start with "template " are the reader's own. Magic prints
# other lines of its own around them.
proc tidal::template::parse {text} {
    variable figures
    set found {}
    foreach line [split $text \n] {
        if {![string match "template *" $line]} {
            continue
        }
        if {![regexp {^template +(\S+) +(\S+)\s*$} $line - key value]} {
            tidal::fail "template reader printed a line that cannot be parsed: '$line'"
        }
        if {![dict exists $figures $key]} {
            tidal::fail "template reader printed an unknown figure '$key'"
        }
        if {[dict exists $found $key]} {
            tidal::fail "template reader gave $key twice ([dict get $found $key] and $value)"
        }
        if {![number $value]} {
            tidal::fail "template reader gave $key as '$value', which is not a number"
        }
        dict set found $key $value
    }

    set template {}
    set missing {}
    foreach key [dict keys $figures] {
        if {[dict exists $found $key]} {
            dict set template $key [dict get $found $key]
        } else {
            lappend missing $key
        }
    }
    if {[llength $missing]} {
        tidal::fail "template reader did not give [join $missing {, }]"
    }
    return $template
}

proc tidal::template::number {text} {
    return [regexp {^-?([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $text]
}

proc tidal::template::table {template} {
    variable figures
    set rows [list {figure {value (um)} cell}]
    dict for {key value} $template {
        lappend rows [list $key [format %.3f $value] [join [dict get $figures $key] {, }]]
    }
    set widths {0 0}
    foreach row $rows {
        foreach column {0 1} {
            lset widths $column [expr {max([lindex $widths $column], [string length [lindex $row $column]])}]
        }
    }
    set text ""
    foreach row $rows {
        lassign $row key value cells
        append text [format "%-*s  %*s  %s\n" [lindex $widths 0] $key [lindex $widths 1] $value $cells]
    }
    return $text
}

proc tidal::template::row_text {template} {
    variable heading
    set text "$heading\nnamespace eval ::row {\n"
    dict for {key value} $template {
        append text [format "    variable %-20s %s\n" $key $value]
    }
    append text "}\n"
    return $text
}

# Constants are compared in whole nanometres, so a change of 1 nm or more is
# reported and float noise is not.
proc tidal::template::compare {template {file ""}} {
    if {$file eq ""} {
        set file [tidal::path magic row.tcl]
    }
    if {![file exists $file]} {
        return [list "$file is missing"]
    }
    set child [interp create]
    try {
        if {[catch {$child eval [list source $file]} message]} {
            return [list "[file tail $file] cannot be sourced: $message"]
        }
        set problems {}
        dict for {key value} $template {
            if {![$child eval [list info exists ::row::$key]]} {
                lappend problems "$key is missing from [file tail $file]"
                continue
            }
            set constant [$child eval [list set ::row::$key]]
            if {![number $constant]} {
                lappend problems "$key is '$constant' in [file tail $file], not a number"
            } elseif {round($constant * 1000) != round($value * 1000)} {
                lappend problems "$key is $constant in [file tail $file] but $value in the kit"
            }
        }
        foreach name [lsort [$child eval {info vars ::row::*}]] {
            set key [namespace tail $name]
            if {![dict exists $template $key]} {
                lappend problems "[file tail $file] has $key, which is not a template figure"
            }
        }
        return $problems
    } finally {
        interp delete $child
    }
}
