# tidal_dlhq_ll_1, drawn on the row template
#
# Columns from left to right: the GATE buffer (gb, g), the two clocked
# inverters around the shared storage contact s, then the forward inverter
# (sb) and the output inverter (Q). The clocked inverters' clock gates cross
# over the s contact: gb is a poly Z from the upper left finger to the lower
# right one, g a metal path from the lower left pad to the upper right one.
# s leaves over the diffusion (laneN, laneP) and climbs to its poly bar right
# of the clocked inverters, and sb returns to its gate on a poly bar below.

namespace import cell::rect cell::contacts cell::pin

# device sizes (W, L) as in the schematic
set buffer_n   0.42
set buffer_p   {0.55 0.40}
set clocked_n  0.50
set clocked_p  {0.66 0.30}
set forward_n  0.42
set forward_p  {0.55 0.40}
set output_n   0.80
set output_p   {1.00 0.13}

set width 7.68
cell::begin tidal_dlhq_ll_1 $width

# vertical plan
set nbot 0.50
set endcap 0.18
set ptop 3.25
set middle_ptop 3.00

set laneN {0.91 1.07}
set lane1 {1.25 1.41}
set zbar {1.66 1.79}
set lane2 {1.65 1.81}
set lane4 {2.04 2.20}
set laneP {2.41 2.57}
set sbar {1.76 1.89}
set spc {1.75 1.91}
set gbbar {2.05 2.18}

proc span {range} {return $range}
proc lo {range} {return [lindex $range 0]}
proc hi {range} {return [lindex $range 1]}
proc poly_pad {x y} {
    # 0.30 pad around a 0.16 poly contact at (x, y)
    rect poly [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect pc $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
}

set buffer_ntop  [expr {$nbot + $buffer_n}]
set buffer_pbot  [expr {$ptop - [lindex $buffer_p 0]}]
set clocked_ntop [expr {$nbot + $clocked_n}]
set clocked_pbot [expr {$middle_ptop - [lindex $clocked_p 0]}]
set forward_ntop [expr {$nbot + $forward_n}]
set forward_pbot [expr {$ptop - [lindex $forward_p 0]}]
set output_ntop  [expr {$nbot + $output_n}]
set output_pbot  [expr {$ptop - [lindex $output_p 0]}]

# a column with a stacked nMOS pair under one long pMOS; the gap poly joins them
proc stack_column {x pl ntop pbot} {
    global nbot endcap ptop
    set right [expr {$x + 0.44}]
    rect poly $x [expr {$nbot - $endcap}] [expr {$x + 0.13}] [expr {$ntop + 0.07}]
    rect poly [expr {$right - 0.13}] [expr {$nbot - $endcap}] $right [expr {$ntop + 0.07}]
    rect poly $x [expr {$ntop + 0.07}] $right [expr {$pbot - 0.07}]
    set pleft [expr {$x + (0.44 - $pl) / 2.0}]
    rect poly $pleft [expr {$pbot - 0.07}] [expr {$pleft + $pl}] [expr {$ptop + $endcap}]
}

# ---- GATE buffer: c:gb G1 c:vss/vdd G2 c:g

set buffer_pl [lindex $buffer_p 1]
rect ndiff 0.20 $nbot 2.14 $buffer_ntop
rect pdiff 0.20 $buffer_pbot 2.14 $ptop
foreach x {0.27 1.09 1.91} {
    contacts ndc $x [expr {$nbot + 0.07}] [expr {$buffer_ntop - 0.07}]
    contacts pdc $x [expr {$buffer_pbot + 0.07}] [expr {$ptop - 0.07}]
}
stack_column 0.54 $buffer_pl $buffer_ntop $buffer_pbot
stack_column 1.36 $buffer_pl $buffer_ntop $buffer_pbot

# rails
rect metal1 1.09 0 1.25 [expr {$buffer_ntop - 0.02}]
rect metal1 1.09 [expr {$buffer_pbot + 0.02}] 1.25 3.78

# gb and g straps
rect metal1 0.27 [expr {$nbot + 0.02}] 0.43 [expr {$ptop - 0.02}]
rect metal1 1.91 [expr {$nbot + 0.02}] 2.07 [expr {$ptop - 0.02}]

# GATE pad on G1
poly_pad 0.68 [lo $lane1]
rect metal1 0.62 1.20 0.90 1.86

# gb to G2, then on poly under the g strap to the slot pad
rect metal1 0.27 [lo $lane4] 1.71 [hi $lane4]
poly_pad 1.50 [lo $lane4]
rect poly 1.80 [lo $gbbar] 2.25 [hi $gbbar]
poly_pad 2.25 [lo $lane4]

# ---- clocked inverters: c:vss/vdd D Gk1 c:s Gk2 Gs c:vss/vdd

set clocked_pl [lindex $clocked_p 1]
rect ndiff 2.35 $nbot 4.97 $clocked_ntop
rect pdiff 2.35 $clocked_pbot 4.97 $middle_ptop

# left rail contacts
rect ndc 2.42 0.57 2.58 0.73
rect metal1 2.42 0 2.58 0.78
rect pdc 2.42 2.77 2.58 2.93
rect metal1 2.42 2.72 2.58 3.78

# right rail contacts, with the metal kept below laneN and above laneP
rect ndc 4.74 0.57 4.90 0.73
rect metal1 4.69 0.57 4.95 0.73
rect metal1 4.74 0 4.90 0.73
rect pdc 4.74 2.77 4.90 2.93
rect metal1 4.69 2.77 4.95 2.93
rect metal1 4.74 2.77 4.90 3.78

# D column with its pin pad
set dn [expr {2.69 + (0.30 - 0.13) / 2.0}]
rect poly $dn [expr {$nbot - $endcap}] [expr {$dn + 0.13}] [expr {[lo $lane2] - 0.07}]
poly_pad 2.76 [lo $lane2]
rect metal1 2.66 1.60 3.02 1.86
rect poly 2.69 [expr {[hi $lane2] + 0.07}] 2.99 [expr {$middle_ptop + $endcap}]

# Gk1: n finger g with its lane1 pad, p finger gb down to the Z bar
set k1n [expr {3.17 + (0.30 - 0.13) / 2.0}]
rect poly $k1n [expr {$nbot - $endcap}] [expr {$k1n + 0.13}] [expr {[lo $lane1] - 0.07}]
poly_pad 3.24 [lo $lane1]
rect poly 3.17 [lo $zbar] 3.47 [expr {$middle_ptop + $endcap}]
rect pc 3.24 [lo $lane4] 3.40 [hi $lane4]

# the Z bar and Gk2's n finger (gb), Gk2's p finger (g) with its pad
rect poly 3.17 [lo $zbar] 4.15 [hi $zbar]
set k2n [expr {3.85 + (0.30 - 0.13) / 2.0}]
rect poly $k2n [expr {$nbot - $endcap}] [expr {$k2n + 0.13}] [hi $zbar]
rect poly 3.85 [expr {[lo $lane4] - 0.07}] 4.15 [expr {$middle_ptop + $endcap}]
rect pc 3.92 [lo $lane4] 4.08 [hi $lane4]

# Gs (sb) and the sb bar to the right
set sn [expr {4.33 + (0.30 - 0.13) / 2.0}]
rect poly $sn [expr {$nbot - $endcap}] [expr {$sn + 0.13}] [expr {$clocked_pbot - 0.18}]
rect poly 4.33 [expr {$clocked_pbot - 0.18}] 4.63 [expr {$middle_ptop + $endcap}]
rect poly $sn [lo $lane1] 5.70 [expr {[lo $lane1] + 0.13}]

# g: from its strap on lane1 to Gk1, across s and up to Gk2
rect metal1 1.91 [lo $lane1] 4.08 [hi $lane1]
rect metal1 3.92 [lo $lane1] 4.08 [hi $lane4]
rect metal1 3.87 [lo $lane4] 4.13 [hi $lane4]

# gb: from the slot pad on lane4 to Gk1's p finger
rect metal1 2.25 [expr {[lo $lane4] - 0.05}] 2.41 [expr {[hi $lane4] + 0.05}]
rect metal1 2.25 [lo $lane4] 3.45 [hi $lane4]

# s contacts and laneN, laneP to the strap in the slot
rect ndc 3.58 0.77 3.74 0.93
rect metal1 3.58 0.72 3.74 [hi $laneN]
rect metal1 3.53 [lo $laneN] 5.29 [hi $laneN]
rect pdc 3.58 [lo $laneP] 3.74 [hi $laneP]
rect metal1 3.53 [lo $laneP] 5.29 [hi $laneP]
rect metal1 5.13 [lo $laneN] 5.29 [hi $laneP]

# s pad on the strap and the s bar to the right
poly_pad 5.13 [lo $spc]
rect poly 5.29 [lo $sbar] 5.88 [hi $sbar]

# ---- forward and output inverters: c:sb G7 c:vss/vdd G8 c:Q

set forward_pl [lindex $forward_p 1]
set output_pl [lindex $output_p 1]
rect ndiff 5.40 $nbot 6.39 $forward_ntop
rect pdiff 5.40 $forward_pbot 6.39 $ptop
rect ndiff 6.39 $nbot 7.51 $output_ntop
rect pdiff 6.39 $output_pbot 7.51 $ptop

# sb strap with its pad on the sb bar
contacts ndc 5.47 [expr {$nbot + 0.07}] [expr {$forward_ntop - 0.07}]
contacts pdc 5.47 [expr {$forward_pbot + 0.07}] [expr {$ptop - 0.07}]
rect metal1 5.47 [expr {$nbot + 0.02}] 5.63 [expr {$ptop - 0.02}]
poly_pad 5.47 [lo $lane1]

stack_column 5.88 $forward_pl $forward_ntop $forward_pbot
stack_column 6.73 $output_pl $output_ntop $output_pbot
rect poly 6.32 [lo $sbar] 6.73 [hi $sbar]

# rail contacts between G7 and G8
contacts ndc 6.46 [expr {$nbot + 0.07}] [expr {$output_ntop - 0.07}]
contacts pdc 6.46 [expr {$output_pbot + 0.07}] [expr {$ptop - 0.07}]
rect metal1 6.46 0 6.62 [expr {$output_ntop - 0.02}]
rect metal1 6.46 [expr {$output_pbot + 0.02}] 6.62 3.78

# Q strap
contacts ndc 7.28 [expr {$nbot + 0.07}] [expr {$output_ntop - 0.07}]
contacts pdc 7.28 [expr {$output_pbot + 0.07}] [expr {$ptop - 0.07}]
rect metal1 7.28 [expr {$nbot + 0.02}] 7.44 [expr {$ptop - 0.02}]

# ---- pins, in the schematic's port order
pin D 1 input signal 2.66 1.60 3.02 1.86
pin GATE 2 input signal 0.62 1.20 0.90 1.86
pin Q 3 output signal 7.28 1.20 7.44 2.40
pin VDD 4 inout power 0 3.56 $width 4.00
pin VSS 5 inout ground 0 -0.22 $width 0.22
