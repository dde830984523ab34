namespace eval ::template {
    variable grid 5
}

# figures are kept in integer nanometres
proc ::template::nm {value} {
    return [expr {round($value * 1000)}]
}

proc ::template::um {value} {
    return [string trimright [string trimright [format %.3f [expr {$value / 1000.0}]] 0] .]
}

# bounding box of one type inside a window, empty when there is none
proc ::template::find {type x1 y1 x2 y2} {
    box values ${x1}nm ${y1}nm ${x2}nm ${y2}nm
    select clear
    select area $type
    if {$type ni [lindex [what -list] 0]} {
        return {}
    }
    return [lmap value [select bbox] {nm $value}]
}

proc ::template::span {cell type x1 y1 x2 y2} {
    set box [find $type $x1 $y1 $x2 $y2]
    if {$box eq ""} {
        error "$cell has no $type between x = [um $x1] and [um $x2], y = [um $y1] and [um $y2]"
    }
    return [list [lindex $box 1] [lindex $box 3]]
}

# A window over several contacts reports their union, so the right edge of
# each contact is found by widening a window from its left edge one grid step
# at a time.
proc ::template::contacts {type y1 y2 width} {
    variable grid
    set found {}
    set x 0
    while {[llength [set rest [find $type $x $y1 $width $y2]]]} {
        set left [lindex $rest 0]
        set right [expr {$left + $grid}]
        while {$right < $width
                && [lindex [find $type $left $y1 [expr {$right + $grid}] $y2] 2] > $right} {
            incr right $grid
        }
        lappend found [find $type $left $y1 $right $y2]
        set x [expr {$right + $grid}]
    }
    return $found
}

# size, offset and pitch of a row of tie contacts centred on the line y = middle
proc ::template::tie_row {cell type middle width} {
    set row [contacts $type [expr {$middle - 1000}] [expr {$middle + 1000}] $width]
    if {[llength $row] == 0} {
        error "$cell has no $type near y = [um $middle]"
    }
    lassign [lindex $row 0] offset
    set figures [dict create tie_offset $offset]
    set previous ""
    foreach contact $row {
        lassign $contact x1 y1 x2 y2
        set size [expr {$x2 - $x1}]
        if {$y2 - $y1 != $size} {
            error "$cell: $type at x = [um $x1] is not square"
        }
        if {$y1 + $y2 != 2 * $middle} {
            error "$cell: $type at x = [um $x1] is not centred on y = [um $middle]"
        }
        if {[dict exists $figures tie_contact] && [dict get $figures tie_contact] != $size} {
            error "$cell: $type contacts differ in size"
        }
        dict set figures tie_contact $size
        if {$previous ne ""} {
            set pitch [expr {$x1 - $previous}]
            if {[dict exists $figures tie_pitch] && [dict get $figures tie_pitch] != $pitch} {
                error "$cell: $type contacts are not on a single pitch"
            }
            dict set figures tie_pitch $pitch
        }
        set previous $x1
    }
    return $figures
}

# rails, ties and well where the cell abuts its neighbours
proc ::template::edge {cell x height} {
    set x2 [expr {$x + 10}]
    set above [expr {$height + 1000}]
    return [dict create \
        bottom_rail [span $cell metal1 $x -1000 $x2 1000] \
        top_rail [span $cell metal1 $x [expr {$height - 1000}] $x2 $above] \
        substrate_tie [span $cell psubdiff $x -1000 $x2 1000] \
        well_tie [span $cell nsubdiff $x 1000 $x2 $above] \
        well [span $cell nwell $x 1000 $x2 $above]]
}

proc ::template::overhang {cell what x1 x2 width} {
    if {-$x1 != $x2 - $width} {
        error "$cell: $what reaches [um [expr {-$x1}]] past the left edge but [um [expr {$x2 - $width}]] past the right"
    }
    return [expr {-$x1}]
}

proc ::template::measure {cell} {
    load $cell
    lassign [lmap value [property FIXED_BBOX] {nm $value}] left bottom width height
    if {$left != 0 || $bottom != 0} {
        error "$cell: fixed bounding box does not start at the origin"
    }
    set figures [dict create width $width height $height]

    # both abutment edges
    set edges [edge $cell 0 $height]
    if {[edge $cell [expr {$width - 10}] $height] ne $edges} {
        error "$cell: rails, ties or NWell differ between the left and right edges"
    }

    # rails
    lassign [dict get $edges bottom_rail] y1 y2
    if {$y1 != -$y2} {
        error "$cell: bottom rail [um $y1] to [um $y2] is not centred on y = 0"
    }
    set rail [expr {$y2 - $y1}]
    lassign [dict get $edges top_rail] y1 y2
    if {$y1 + $y2 != 2 * $height || $y2 - $y1 != $rail} {
        error "$cell: top rail [um $y1] to [um $y2] does not mirror the bottom rail"
    }
    dict set figures rail_width $rail

    # ties
    lassign [dict get $edges substrate_tie] y1 y2
    dict set figures substrate_tie_bottom $y1
    dict set figures substrate_tie_top $y2
    lassign [dict get $edges well_tie] y1 y2
    dict set figures well_tie_bottom $y1
    dict set figures well_tie_top $y2
    set substrate [tie_row $cell psubdiffcont 0 $width]
    set well [tie_row $cell nsubdiffcont $height $width]
    if {$substrate ne $well} {
        error "$cell: substrate tie contacts ($substrate) and well tie contacts ($well) differ"
    }
    set figures [dict merge $figures $substrate]

    # nwell
    lassign [find nwell -1000 -1000 [expr {$width + 1000}] [expr {$height + 1000}]] x1 y1 x2 y2
    lassign [dict get $edges well] bottom top
    if {$bottom != $y1 || $top != $y2} {
        error "$cell: NWell runs from [um $bottom] to [um $top] at the cell edges\
            but from [um $y1] to [um $y2] inside"
    }
    if {[dict get $figures well_tie_bottom] < $y1 || [dict get $figures well_tie_top] > $y2} {
        error "$cell: well tie is not inside NWell"
    }
    dict set figures nwell_bottom $y1
    dict set figures nwell_top $y2
    dict set figures nwell_overhang [overhang $cell NWell $x1 $x2 $width]

    # pSD, the tie band near y = 0 and the device band above 1 um
    set hints [lmap value [property MASKHINTS_PSD] {nm $value}]
    if {[llength $hints] == 0 || [llength $hints] % 4} {
        error "$cell: no usable MASKHINTS_PSD property"
    }
    set bands {}
    foreach {x1 y1 x2 y2} $hints {
        if {$y1 >= 1000} {
            set band device
        } elseif {$y2 <= 1000} {
            set band tie
        } else {
            error "$cell: pSD rectangle [um $x1] [um $y1] [um $x2] [um $y2] crosses y = 1 um"
        }
        if {![dict exists $bands $band]} {
            dict set bands $band [list $x1 $y1 $x2 $y2]
            continue
        }
        lassign [dict get $bands $band] left bottom right top
        dict set bands $band [list [expr {min($left, $x1)}] [expr {min($bottom, $y1)}] \
            [expr {max($right, $x2)}] [expr {max($top, $y2)}]]
    }
    foreach band {device tie} {
        if {![dict exists $bands $band]} {
            error "$cell: MASKHINTS_PSD has no $band band"
        }
    }
    lassign [dict get $bands device] x1 y1 x2 y2
    dict set figures psd_bottom $y1
    dict set figures psd_top $y2
    dict set figures psd_overhang [overhang $cell pSD $x1 $x2 $width]
    lassign [dict get $bands tie] x1 y1 x2 y2
    if {[overhang $cell "tie pSD" $x1 $x2 $width] != [dict get $figures psd_overhang]} {
        error "$cell: tie pSD and device pSD overhang the cell edges differently"
    }
    if {$y1 > [dict get $figures substrate_tie_bottom] || $y2 < [dict get $figures substrate_tie_top]} {
        error "$cell: substrate tie is not inside pSD"
    }
    dict set figures tie_psd_bottom $y1
    dict set figures tie_psd_top $y2
    return $figures
}

gds readonly true
gds maskhints yes
gds read [lindex $argv 0]

# rails and ties from the inverter, held to the filler
set inverter [::template::measure sg13g2_inv_1]
set filler [::template::measure sg13g2_fill_1]
dict for {key value} $filler {
    if {$key eq "width" || ![dict exists $inverter $key]} {
        continue
    }
    if {[dict get $inverter $key] != $value} {
        error "sg13g2_inv_1 and sg13g2_fill_1 disagree on $key\
            ([::template::um [dict get $inverter $key]] and [::template::um $value])"
    }
}
if {![dict exists $inverter tie_pitch]} {
    error "sg13g2_inv_1 has a single tie contact, so the pitch cannot be read"
}

# the latch has its own NWell bottom
load sg13g2_dlhq_1
set latch [lmap value [property FIXED_BBOX] {::template::nm $value}]
if {[lindex $latch 3] != [dict get $inverter height]} {
    error "sg13g2_dlhq_1 is [::template::um [lindex $latch 3]] high, not [::template::um [dict get $inverter height]]"
}
set well [::template::find nwell -1000 -1000 [expr {[lindex $latch 2] + 1000}] [expr {[lindex $latch 3] + 1000}]]
if {$well eq ""} {
    error "sg13g2_dlhq_1 has no nwell"
}

set template [dict create site [dict get $filler width]]
foreach key {
    height rail_width nwell_bottom nwell_top nwell_overhang psd_bottom psd_top psd_overhang
    tie_psd_bottom tie_psd_top substrate_tie_bottom substrate_tie_top well_tie_bottom well_tie_top
    tie_contact tie_pitch tie_offset
} {
    dict set template $key [dict get $inverter $key]
}
dict set template latch_nwell_bottom [lindex $well 1]
dict for {key value} $template {
    puts "template $key [::template::um $value]"
}
