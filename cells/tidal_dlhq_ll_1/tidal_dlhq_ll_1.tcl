namespace import cell::*

# device sizes from the schematic: nMOS W (L = 0.13), pMOS {W L}
set size {
    inverter_n  0.20   inverter_p  {0.40 0.30}
    gate_n      0.30   gate_p      {0.40 0.13}
    buffer_n    0.25   buffer_p    {0.40 0.13}
    input_n     0.30   input_p_d   {0.45 0.13}   input_p_clock {0.45 0.13}
    feedback_n  0.15   feedback_p_d {0.15 0.30}  feedback_p_clock {0.15 0.30}
    forward_n   0.35   forward_p   {0.50 0.13}
    output_n    0.55   output_p    {0.95 0.13}
}
dict with size {}

set nbot 0.50
set pbot 2.34

# metal lanes and poly bars in the gap between the diffusions
set laneN  {0.91 1.07}
set lane1  {1.25 1.41}
set zbar   {1.66 1.79}
set lane2  {1.65 1.81}
set spc    {1.75 1.91}
set sbar   {1.76 1.89}
set lane4  {2.04 2.20}
set gbbar  {2.05 2.18}
set laneP  {2.41 2.57}

cell::begin tidal_dlhq_ll_1

# D inverter
set columns [island 0.24 $nbot $pbot [subst {
    {contact rail_0 n low p low}
    {gate di n {$inverter_n 2} p {$inverter_p} join 1}
    {contact dn n low p low}
}]]

strap dn
to_vss rail_0 [expr {$nbot + 0.28}]
to_vdd rail_0 [expr {$pbot + 0.02}]

# D pin on the inverter's gate
set x [centre di]
poly_pad [expr {$x - 0.08}] [lo $lane1]
rect metal1 [expr {$x - 0.14}] 1.00 [expr {$x + 0.14}] 1.50
set d_pin [list [expr {$x - 0.14}] 1.00 [expr {$x + 0.14}] 1.50]

# GATE buffer
set first [expr {[right dn] + 0.35}]
set buffer [island $first $nbot $pbot [subst {
    {contact gb n low p low}
    {gate g1 n {$gate_n 1} p {$gate_p} join 1 gap 0.26}
    {contact rail_a n low p low}
    {gate g2 n {$buffer_n 1} p {$buffer_p} join 1}
    {contact g n low p low gap 0.30}
}]]
set columns [dict merge $columns $buffer]

strap gb
strap g
to_vss rail_a [expr {$nbot + 0.28}]
rect metal1 [expr {[left rail_a] - 0.05}] [lo $laneP] [expr {[right rail_a] + 0.05}] [hi $laneP]
to_vdd rail_a [lo $laneP]

# GATE pin on G1, clear of the dn jumper above it
set x [centre g1]
poly_pad [expr {$x - 0.08}] [lo $lane1]
rect metal1 [expr {$x - 0.14}] 1.00 [expr {$x + 0.14}] 1.50
set gate_pin [list [expr {$x - 0.14}] 1.00 [expr {$x + 0.14}] 1.50]

# gb from its strap to G2 on lane4, then as poly under the g strap
set x [centre g2]
poly_pad [expr {$x - 0.08}] [lo $lane4]
rect metal1 [left gb] [lo $lane4] [expr {$x + 0.13}] [hi $lane4]
set slot [expr {[right g] + 0.18}]
rect poly [right g2] [lo $gbbar] $slot [hi $gbbar]
poly_pad $slot [lo $lane4]
rect metal1 $slot [expr {[lo $lane4] - 0.05}] [expr {$slot + 0.16}] [expr {[hi $lane4] + 0.05}]

# clocked inverters
set middle [island [expr {[right g] + 0.45}] $nbot $pbot [subst {
    {contact rail_b n low p high}
    {gate d n {$input_n 1} p {$input_p_d} join 1}
    {gate k1 n {$input_n 1} p {$input_p_clock} gap 0.40}
    {contact sb n low p low}
    {gate k2 n {$feedback_n 1} p {$feedback_p_clock}}
    {gate fb n {$feedback_n 1} p {$feedback_p_d} join 1}
    {contact rail_c n low p 2.77}
}]]
set columns [dict merge $columns $middle]
if {[left d] < $slot + 0.41} {
    error "the gb pad in the slot is too close to the D gate"
}

to_vss rail_b [expr {$nbot + 0.28}]
to_vdd rail_b [expr {[top rail_b p] - 0.28}]

# the right rail contacts keep their metal clear of laneN and laneP
rect metal1 [expr {[left rail_c] - 0.05}] 0.57 [expr {[right rail_c] + 0.05}] 0.73
to_vss rail_c 0.73
rect metal1 [expr {[left rail_c] - 0.05}] 2.77 [expr {[right rail_c] + 0.05}] 2.93
to_vdd rail_c 2.77

# dn reaches the input stage's D gate on Metal2, over the GATE buffer, whose
# contact columns close every Metal1 lane
set x [centre d]
poly_pad [expr {$x - 0.08}] [lo $lane2]
rect metal1 [expr {$x - 0.18}] 1.60 [expr {$x + 0.18}] 1.86
via [expr {$x - 0.10}] 1.63
via [expr {[centre dn] - 0.10}] 1.63
rect metal2 [expr {[centre dn] - 0.15}] 1.625 [expr {$x + 0.15}] 1.835

# first clock column: g on the lower finger, gb on the upper one
set k1 [centre k1]
rect poly [expr {$k1 - 0.065}] [expr {[top k1 n] + 0.18}] [expr {$k1 + 0.065}] [lo $lane1]
poly_pad [expr {$k1 - 0.08}] [lo $lane1]
rect poly [left k1] [lo $zbar] [right k1] [expr {$pbot - 0.18}]
rect poly [expr {$k1 - 0.15}] [expr {[lo $lane4] - 0.07}] [expr {$k1 + 0.15}] [expr {[hi $lane4] + 0.07}]
rect pc [expr {$k1 - 0.08}] [lo $lane4] [expr {$k1 + 0.08}] [hi $lane4]

# the Z bar takes gb to the lower finger of the second clock column
set k2 [centre k2]
rect poly [left k1] [lo $zbar] [right k2] [hi $zbar]
rect poly [expr {$k2 - 0.065}] [expr {[top k2 n] + 0.18}] [expr {$k2 + 0.065}] [hi $zbar]
rect poly [left k2] [expr {[lo $lane4] - 0.07}] [right k2] [expr {$pbot - 0.18}]
rect pc [expr {$k2 - 0.08}] [lo $lane4] [expr {$k2 + 0.08}] [hi $lane4]

# g on lane1 to the first column's pad, across s and up to the second column
rect metal1 [left g] [lo $lane1] [expr {$k2 + 0.08}] [hi $lane1]
rect metal1 [expr {$k2 - 0.08}] [lo $lane1] [expr {$k2 + 0.08}] [hi $lane4]
rect metal1 [expr {$k2 - 0.13}] [lo $lane4] [expr {$k2 + 0.13}] [hi $lane4]

# gb on lane4 from the slot pad to the first column's upper finger
rect metal1 $slot [lo $lane4] [expr {$k1 + 0.13}] [hi $lane4]

# sb over the diffusions to its strap and pad, then the sb bar
set strap_x [expr {[right rail_c] + 0.23}]
rect metal1 [left sb] [expr {$nbot + 0.02}] [right sb] [hi $laneN]
rect metal1 [left sb] [lo $laneN] [expr {$strap_x + 0.16}] [hi $laneN]
rect metal1 [expr {[left sb] - 0.05}] [lo $laneP] [expr {$strap_x + 0.16}] [hi $laneP]
rect metal1 $strap_x [lo $laneN] [expr {$strap_x + 0.16}] [hi $laneP]
poly_pad $strap_x [lo $spc]

# forward and output inverters
set s_x [expr {$strap_x + 0.34}]
set last [island $s_x $nbot $pbot [subst {
    {contact s n low p low}
    {gate g7 n {$forward_n 2} p {$forward_p} join 1 gap 0.25}
    {contact rail_d n low p low}
    {gate g8 n {$output_n 1} p {$output_p} join 1}
    {contact q n fill p fill gap 0.30}
}]]
set columns [dict merge $columns $last]

# s back to the feedback gate in poly and on to the output gate in Metal1
strap s
poly_pad [left s] [lo $lane1]
rect poly [left fb] [lo $lane1] [expr {[left s] + 0.23}] [expr {[lo $lane1] + 0.13}]
rect poly [expr {$strap_x + 0.16}] [lo $sbar] [right g7] [hi $sbar]
set x [centre g8]
poly_pad [expr {$x - 0.08}] [lo $lane2]
rect metal1 [left s] [lo $lane2] [expr {$x + 0.13}] [hi $lane2]

to_vss rail_d [expr {$nbot + 0.28}]
to_vdd rail_d [expr {$pbot + 0.02}]
strap q

# rails, ties and pins in the schematic's port order
set width [cell::sites_for [expr {[right q] + 0.07}]]
cell::frame $width
pin D 1 input signal {*}$d_pin
pin GATE 2 input signal {*}$gate_pin
pin Q 3 output signal [left q] 1.20 [right q] 2.40
pin VDD 4 inout power 0 3.56 $width 4.00
pin VSS 5 inout ground 0 -0.22 $width 0.22
