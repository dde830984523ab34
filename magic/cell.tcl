namespace eval cell {
    namespace export rect contacts pin island
    variable contact 0.16
    variable name ""
    variable expected ""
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

proc cell::begin {cell_name} {
    variable expected
    if {$expected ne "" && $cell_name ne $expected} {
        error "the script begins $cell_name, but it is the layout script of $expected"
    }
    variable name $cell_name
    drc off
    cellname rename (UNNAMED) $cell_name
    load $cell_name
}

# the narrowest whole number of sites that keeps 0.15 um past the last diffusion
proc cell::sites_for {extent} {
    set sites [expr {int(ceil(($extent + 0.15) / $::row::site - 1e-9))}]
    return [snap [expr {$sites * $::row::site}]]
}

# rails, ties, well and implant as the kit cells draw them
proc cell::frame {cell_width} {
    variable width $cell_width
    set sites [expr {$cell_width / $::row::site}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "the cell is $cell_width um wide, not a whole number of sites"
    }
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

# one column of contacts at x, as many as fit between y1 and y2
proc cell::contacts {type x y1 y2} {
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

# One diffusion island of contact and gate columns, left to right.
#   contact NAME ?n PLACE? ?p PLACE? ?gap SPACE?
#   gate NAME ?n {W STACK}? ?p {W L}? ?join 1? ?gap SPACE?
# PLACE is low, high, fill or the bottom of a single contact; a contact
# column without n or p has no diffusion on that side. STACK is 1 or 2 nMOS
# of L = 0.13 in series. p diffusions start at pbot. Returns, for each
# column, its left and right edges and its n and p ranges.
proc cell::island {x nbot pbot columns} {
    variable contact
    set layout {}
    set previous ""

    # heights of the gate columns
    foreach column $columns {
        set options [lassign $column kind name]
        set info [dict create kind $kind options $options]
        if {$kind eq "gate"} {
            set n [expr {[dict exists $options n] ? [dict get $options n] : {0 1}}]
            set p [expr {[dict exists $options p] ? [dict get $options p] : {0 0.13}}]
            lassign $n nw stack
            lassign $p pw pl
            set nwidth [expr {$stack == 2 ? 0.44 : 0.13}]
            dict set info width [expr {max($nwidth, $pw > 0 ? $pl : 0)}]
            dict set info nrange [expr {$nw > 0 ? [list $nbot [expr {$nbot + $nw}]] : {}}]
            dict set info prange [expr {$pw > 0 ? [list $pbot [expr {$pbot + $pw}]] : {}}]
        } else {
            dict set info width $contact
        }
        dict set layout $name $info
    }

    # contact columns cover their neighbours and the contact itself
    set names [dict keys $layout]
    for {set i 0} {$i < [llength $names]} {incr i} {
        set name [lindex $names $i]
        if {[dict get $layout $name kind] ne "contact"} {
            continue
        }
        set options [dict get $layout $name options]
        foreach side {n p} base [list $nbot $pbot] {
            if {![dict exists $options $side]} {
                dict set layout $name ${side}range {}
                continue
            }
            set place [dict get $options $side]
            set top [expr {$base + 0.30}]
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j < 0 || $j >= [llength $names]} {
                    continue
                }
                set range [dict get $layout [lindex $names $j] ${side}range]
                if {[llength $range]} {
                    set top [expr {max($top, [lindex $range 1])}]
                }
            }
            if {[string is double -strict $place]} {
                set top [expr {max($top, $place + 0.23)}]
            }
            dict set layout $name ${side}range [list $base $top]
        }
    }

    # x positions: 0.11 from a contact to a gate, 0.14 where the contact's
    # diffusion is the taller, so that the step keeps clear of the gate poly
    foreach name $names {
        set info [dict get $layout $name]
        set options [dict get $info options]
        if {$previous ne ""} {
            set before [dict get $layout $previous]
            set kinds "[dict get $before kind]-[dict get $info kind]"
            set unequal 0
            foreach side {nrange prange} {
                set a [dict get $before $side]
                set b [dict get $info $side]
                if {[llength $a] && [llength $b] && [lindex $a 1] != [lindex $b 1]} {
                    set unequal 1
                }
            }
            # a wider gate needs 0.23 of its own diffusion past its edge
            switch $kinds {
                gate-gate {set space [expr {$unequal ? 0.30 : 0.18}]}
                contact-contact {error "$previous and $name: two contacts in one island"}
                default {set space [expr {$unequal ? 0.14 : 0.11}]}
            }
            if {[dict exists $options gap]} {
                if {[dict get $options gap] < $space - 1e-9} {
                    error "$name: gap [dict get $options gap] is below $space"
                }
                set space [dict get $options gap]
            }
            set x [expr {$x + $space}]
        } elseif {[dict get $info kind] ne "contact"} {
            error "island must start with a contact column, not $name"
        }
        set width [dict get $info width]
        dict set layout $name left [snap $x]
        dict set layout $name right [snap [expr {$x + $width}]]
        set x [expr {$x + $width}]
        set previous $name
    }
    if {[dict get $layout $previous kind] ne "contact"} {
        error "island must end with a contact column, not $previous"
    }

    # diffusion: contacts reach 0.07 past their cut and gates meet their
    # neighbours; between two gates of unequal width the step is 0.23 from
    # the wider one
    for {set i 0} {$i < [llength $names]} {incr i} {
        set name [lindex $names $i]
        set info [dict get $layout $name]
        set left [dict get $info left]
        set right [dict get $info right]
        foreach side {n p} type {ndiff pdiff} {
            set range [dict get $info ${side}range]
            if {![llength $range]} {
                continue
            }
            if {[dict get $info kind] eq "contact"} {
                set x1 [expr {$left - 0.07}]
                set x2 [expr {$right + 0.07}]
            } else {
                set x1 [edge $layout [lindex $names [expr {$i - 1}]] $name $side]
                set x2 [edge $layout $name [lindex $names [expr {$i + 1}]] $side]
            }
            rect $type [snap $x1] [lindex $range 0] [snap $x2] [lindex $range 1]
        }
    }

    # contacts and gate poly
    foreach name $names {
        set info [dict get $layout $name]
        set options [dict get $info options]
        set left [dict get $info left]
        set right [dict get $info right]
        if {[dict get $info kind] eq "contact"} {
            foreach side {n p} type {ndc pdc} {
                set range [dict get $info ${side}range]
                if {![llength $range]} {
                    continue
                }
                lassign $range bottom top
                set place [dict get $options $side]
                switch $place {
                    low {contacts $type $left [expr {$bottom + 0.07}] [expr {$bottom + 0.23}]}
                    high {contacts $type $left [expr {$top - 0.23}] [expr {$top - 0.07}]}
                    fill {contacts $type $left [expr {$bottom + 0.07}] [expr {$top - 0.07}]}
                    default {contacts $type $left $place [expr {$place + 0.16}]}
                }
            }
            continue
        }
        set n [expr {[dict exists $options n] ? [dict get $options n] : {0 1}}]
        set p [expr {[dict exists $options p] ? [dict get $options p] : {0 0.13}}]
        set middle [expr {($left + $right) / 2.0}]
        set nrange [dict get $info nrange]
        set prange [dict get $info prange]
        if {[llength $nrange]} {
            lassign $nrange bottom top
            if {[lindex $n 1] == 2} {
                set fingers [list [snap [expr {$middle - 0.22}]] [snap [expr {$middle + 0.09}]]]
            } else {
                set fingers [list [snap [expr {$middle - 0.065}]]]
            }
            foreach finger $fingers {
                rect poly $finger [expr {$bottom - 0.18}] [expr {$finger + 0.13}] [expr {$top + 0.18}]
            }
        }
        if {[llength $prange]} {
            lassign $prange bottom top
            set half [expr {[lindex $p 1] / 2.0}]
            rect poly [snap [expr {$middle - $half}]] [expr {$bottom - 0.18}] [snap [expr {$middle + $half}]] [expr {$top + 0.18}]
        }
        if {[dict exists $options join] && [dict get $options join]} {
            rect poly $left [expr {[lindex $nrange 1] + 0.07}] $right [expr {[lindex $prange 0] - 0.07}]
        }
    }
    return $layout
}

# where the diffusion of the left column meets that of the right one
proc cell::edge {layout left_name right_name side} {
    set a [dict get $layout $left_name]
    set b [dict get $layout $right_name]
    if {[dict get $a kind] eq "contact"} {
        return [dict get $a right]
    }
    if {[dict get $b kind] eq "contact"} {
        return [dict get $b left]
    }
    set top_a [lindex [dict get $a ${side}range] 1]
    set top_b [lindex [dict get $b ${side}range] 1]
    if {$top_a > $top_b} {
        return [expr {[dict get $a right] + 0.23}]
    } elseif {$top_b > $top_a} {
        return [expr {[dict get $b left] - 0.23}]
    }
    return [expr {([dict get $a right] + [dict get $b left]) / 2.0}]
}

proc cell::snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

# Helpers of the layout scripts. A script keeps its columns (from island) in
# the global columns and its bottom of the n diffusions in the global nbot.
namespace eval cell {
    namespace export lo hi left right centre top poly_pad via to_vss to_vdd strap
}

proc cell::lo {range} {return [lindex $range 0]}
proc cell::hi {range} {return [lindex $range 1]}
proc cell::left {name} {return [dict get $::columns $name left]}
proc cell::right {name} {return [dict get $::columns $name right]}
proc cell::centre {name} {return [snap [expr {([left $name] + [right $name]) / 2.0}]]}
proc cell::top {name side} {return [lindex [dict get $::columns $name ${side}range] 1]}

# a 0.30 poly pad around a contact whose lower left corner is x y
proc cell::poly_pad {x y} {
    rect poly [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect pc $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# a Via1 whose lower left corner is x y, with Metal1 and Metal2 0.05 past it
# on the left and right
proc cell::via {x y} {
    rect via1 $x $y [expr {$x + 0.20}] [expr {$y + 0.20}]
    rect metal1 [expr {$x - 0.05}] [expr {$y - 0.005}] [expr {$x + 0.25}] [expr {$y + 0.205}]
    rect metal2 [expr {$x - 0.05}] [expr {$y - 0.005}] [expr {$x + 0.25}] [expr {$y + 0.205}]
}

# straps from a contact column to a rail
proc cell::to_vss {name top} {rect metal1 [left $name] 0 [right $name] $top}
proc cell::to_vdd {name bottom} {rect metal1 [left $name] $bottom [right $name] $::row::height}
proc cell::strap {name} {
    rect metal1 [left $name] [expr {$::nbot + 0.02}] [right $name] [expr {[top $name p] - 0.02}]
}
