# Layout helpers for the cell scripts, sourced inside Magic after magic/row.tcl.
# Coordinates are microns on the 5 nm grid.

namespace eval cell {
    variable contact 0.16
    variable enclosure 0.07
    variable gate_space 0.11
    namespace export rect contacts pin
    variable name ""
    variable width 0
}

proc cell::um {value} {
    return [format %.3fum $value]
}

proc cell::rect {type x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $type rectangle $x1 $y1 $x2 $y2"
    }
    foreach value [list $x1 $y1 $x2 $y2] {
        if {abs(round($value * 200) - $value * 200) > 1e-6} {
            error "$type rectangle $x1 $y1 $x2 $y2 is off the 5 nm grid"
        }
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}

proc cell::begin {cell_name cell_width} {
    variable name $cell_name
    variable width $cell_width
    set sites [expr {$cell_width / $::row::site}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "$cell_name is $cell_width um wide, not a whole number of sites"
    }
    drc off
    cellname rename (UNNAMED) $cell_name
    load $cell_name
    frame
}

# rails, ties, well and implant as the kit cells draw them
proc cell::frame {} {
    variable width
    set half [expr {$::row::rail_width / 2.0}]
    set top $::row::height
    rect metal1 0 -$half $width $half
    rect metal1 0 [expr {$top - $half}] $width [expr {$top + $half}]
    rect psubdiff 0 $::row::substrate_tie_bottom $width $::row::substrate_tie_top
    rect nsubdiff 0 $::row::well_tie_bottom $width $::row::well_tie_top
    set size $::row::tie_contact
    for {set x $::row::tie_offset} {$x + $size <= $width} {set x [expr {$x + $::row::tie_pitch}]} {
        rect psubdiffcont $x [expr {-$size / 2}] [expr {$x + $size}] [expr {$size / 2}]
        rect nsubdiffcont $x [expr {$top - $size / 2}] [expr {$x + $size}] [expr {$top + $size / 2}]
    }
    set overhang $::row::nwell_overhang
    rect nwell -$overhang $::row::nwell_bottom [expr {$width + $overhang}] $::row::nwell_top
}

proc cell::contacts {type x y1 y2} {
    # one column of contacts at x, as many as fit between y1 and y2
    variable contact
    set pitch [expr {$contact + 0.18}]
    set count [expr {int(($y2 - $y1 - $contact) / $pitch + 1e-6) + 1}]
    if {$y2 - $y1 < $contact - 1e-6} {
        error "no room for a $type at x=$x between $y1 and $y2"
    }
    set used [expr {($count - 1) * $pitch + $contact}]
    set y [expr {$y1 + round(($y2 - $y1 - $used) / 2.0 * 200) / 200.0}]
    for {set i 0} {$i < $count} {incr i} {
        rect $type $x $y [expr {$x + $contact}] [expr {$y + $contact}]
        set y [expr {$y + $pitch}]
    }
}

proc cell::pin {label index direction use x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $label c metal1
    port make $index
    port class $direction
    port use $use
}

proc cell::finish {directory} {
    variable name
    variable width
    property FIXED_BBOX "0 0 $width $::row::height"
    set overhang $::row::psd_overhang
    property MASKHINTS_PSD [join [list \
        -$overhang $::row::psd_bottom [expr {$width + $overhang}] $::row::psd_top \
        -$overhang $::row::tie_psd_bottom [expr {$width + $overhang}] $::row::tie_psd_top]]
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"

    select top cell
    foreach dir {mag gds lef} {
        file mkdir [file join $directory $dir]
    }
    gds write [file join $directory gds $name.gds]
    lef write [file join $directory lef $name.lef] -toplayer
    # save renames the cell after its path, so it comes last
    save [file join $directory mag $name]
}
