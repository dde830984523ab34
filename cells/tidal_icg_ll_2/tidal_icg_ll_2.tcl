namespace import cell::*

# device sizes from the schematic: nMOS W (L = 0.13), the output nMOS
# {W STACK}, pMOS {W L}
set size {
    clock_n     0.50   clock_p      {0.30 0.30}
    clock_b_n   0.20   clock_b_p    {0.30 0.13}
    input_n     0.25   input_p_e    {0.30 0.13}   input_p_clock {0.30 0.13}
    forward_n   0.25   forward_p    {0.30 0.13}
    feedback_n  0.15   feedback_p_s {0.15 0.30}   feedback_p_clock {0.15 0.30}
    nand_n      0.50   nand_p_clock {0.60 0.13}   nand_p_s {0.15 0.30}
    output_n    {0.60 1}   output_p {1.00 0.13}
}
dict with size {}

set nbot 0.50
set pbot 2.34
# the first island's p diffusions start lower, so that a 1.00 um output pMOS
# keeps 0.30 of pSD past its gate
set pbot2 2.30

# metal lanes and the poly bar in the gap between the diffusions
set laneN  {0.91 1.07}
set lane1  {1.25 1.41}
set laneC  {1.43 1.59}
set zbar   {1.66 1.79}
set lane2  {1.65 1.81}
set lane4  {2.04 2.20}
set laneP  {2.41 2.57}
# s on Metal2 above the p diffusions
set laneT  {2.83 3.04}

# a rail contact with its metal 0.05 past the cut on the left and right
proc rail_contact {name bottom} {
    rect metal1 [expr {[left $name] - 0.05}] $bottom [expr {[right $name] + 0.05}] [expr {$bottom + 0.16}]
}

cell::begin tidal_icg_ll_2

# the output inverter and the NAND2, its CLK devices next to nc
set columns [island 0.24 $nbot $pbot2 [subst {
    {contact gclk n fill p fill}
    {gate o n {$output_n} p {$output_p} join 1 gap 0.30}
    {contact rail_e n low p 2.77}
    {gate ns n {$nand_n 1} p {$nand_p_s} join 1 gap 0.20}
    {contact mid p [lo $laneP]}
    {gate nk n {$nand_n 1} p {$nand_p_clock} join 1}
    {contact nc n low p high}
}]]

# the CLK inverter and the cb inverter
set clock [island [expr {[right nc] + 0.35}] $nbot $pbot [subst {
    {contact cb n low p low}
    {gate g0 n {$clock_n 1} p {$clock_p} join 1 gap 0.26}
    {contact rail_b n low p low}
    {gate g6 n {$clock_b_n 1} p {$clock_b_p} join 1}
    {contact cbb n low p low}
}]]
set columns [dict merge $columns $clock]

# the clocked inverters, then the forward inverter
set latch [island [expr {[right cbb] + 0.35}] $nbot $pbot [subst {
    {contact rail_a n low p low}
    {gate e n {$input_n 1} p {$input_p_e} join 1 gap 0.225}
    {gate k1 n {$input_n 1} p {$input_p_clock} gap 0.35}
    {contact sb n low p low gap 0.265}
    {gate k2 n {$feedback_n 1} p {$feedback_p_clock} gap 0.18}
    {gate fb n {$feedback_n 1} p {$feedback_p_s} join 1}
    {contact rail_c n low p high}
    {gate fwd n {$forward_n 2} p {$forward_p} join 1}
    {contact s n low p low}
}]]
set columns [dict merge $columns $latch]

set k1 [centre k1]
set k2 [centre k2]

# rail contacts keep clear of laneN below them and of lane4 and laneP above
foreach name {rail_e rail_b rail_a rail_c} {
    rail_contact $name 0.57
    to_vss $name 0.73
}
foreach {name bottom} [list rail_e 2.77 nc [expr {[top nc p] - 0.23}] rail_b [lo $laneP] rail_a [lo $laneP] rail_c [expr {[top rail_c p] - 0.23}]] {
    rail_contact $name $bottom
    to_vdd $name $bottom
}
strap gclk
strap s

# nc: the n contact on laneN and mid's p contact on laneP meet over rail_e
# and go on to the output gate on lane2
rect metal1 [left nc] [expr {$nbot + 0.02}] [right nc] [hi $laneN]
rect metal1 [left rail_e] [lo $laneN] [right nc] [hi $laneN]
rect metal1 [left rail_e] [lo $laneP] [expr {[right mid] + 0.05}] [hi $laneP]
rect metal1 [left rail_e] [lo $laneN] [right rail_e] [hi $laneP]
set x [centre o]
rect metal1 [expr {$x - 0.13}] [lo $lane2] [right rail_e] [hi $lane2]
poly_pad [expr {$x - 0.08}] [lo $lane2]

# n4 runs under mid, which has no n contact
rect ndiff [left mid] $nbot [right mid] [expr {$nbot + $nand_n}]

# CLK pin on the inverter's gate, and lane2 to the NAND2's CLK gate over cb
# and nc
set x [centre g0]
poly_pad [expr {$x - 0.08}] [lo $lane4]
set clk_pin [list [expr {$x - 0.14}] [lo $lane1] [expr {$x + 0.14}] [hi $lane4]]
rect metal1 {*}$clk_pin
set nk [centre nk]
rect metal1 [expr {$nk - 0.13}] [lo $lane2] $x [hi $lane2]
poly_pad [expr {$nk - 0.08}] [lo $lane2]

# cb: the n contact runs on laneN and joins the p contact on Metal2, under
# CLK on lane2
set x [centre cb]
rect metal1 [left cb] [expr {$nbot + 0.02}] [right cb] [hi $laneN]
via [expr {$x - 0.10}] 0.885
via [expr {$x - 0.10}] [lo $laneP]
rect metal2 [expr {$x - 0.15}] 0.88 [expr {$x + 0.15}] [expr {[lo $laneP] + 0.205}]
rect metal1 [left cb] [lo $lane4] [right cb] [expr {[top cb p] - 0.02}]

# the cb inverter's gate takes cb from laneN
set x [centre g6]
poly_pad [expr {$x - 0.08}] [lo $lane1]
rect metal1 [expr {$x - 0.08}] [lo $laneN] [expr {$x + 0.08}] [hi $lane1]
rect metal1 [expr {$x - 0.13}] [lo $lane1] [expr {$x + 0.13}] [hi $lane1]

# cbb: the n contact joins the p contact on Metal2, under cb on laneN, and
# lane4 runs to the upper finger of k1
set x [centre cbb]
rect metal1 [expr {$x - 0.15}] 0.40 [expr {$x + 0.15}] 0.73
via [expr {$x - 0.10}] 0.525
via [expr {$x - 0.10}] [lo $lane4]
rect metal2 [expr {$x - 0.15}] 0.52 [expr {$x + 0.15}] [expr {[lo $lane4] + 0.205}]
rect metal1 [left cbb] [lo $lane4] [right cbb] [expr {[top cbb p] - 0.02}]
rect metal1 $x [lo $lane4] [expr {$k1 + 0.13}] [hi $lane4]

# E pin on the input stage's gate, between cb below and cbb above
set x [centre e]
poly_pad [expr {$x - 0.08}] [lo $laneC]
set e_pin [list [expr {$x - 0.14}] [lo $lane1] [expr {$x + 0.14}] 1.86]
rect metal1 {*}$e_pin

# k1's upper finger, the Z bar and k2's lower finger carry cbb
rect poly [left k1] [lo $zbar] [right k1] [expr {$pbot - 0.18}]
rect poly [expr {$k1 - 0.15}] [expr {[lo $lane4] - 0.07}] [expr {$k1 + 0.15}] [expr {[hi $lane4] + 0.07}]
rect pc [expr {$k1 - 0.08}] [lo $lane4] [expr {$k1 + 0.08}] [hi $lane4]
rect poly [left k1] [lo $zbar] [right k2] [hi $zbar]
rect poly [expr {$k2 - 0.065}] [expr {[top k2 n] + 0.18}] [expr {$k2 + 0.065}] [hi $zbar]

# k1's lower finger and k2's upper finger carry cb
rect poly [expr {$k1 - 0.065}] [expr {[top k1 n] + 0.18}] [expr {$k1 + 0.065}] [lo $lane1]
poly_pad [expr {$k1 - 0.08}] [lo $lane1]
rect poly [left k2] [expr {[lo $lane4] - 0.07}] [right k2] [expr {$pbot - 0.18}]
rect pc [expr {$k2 - 0.08}] [lo $lane4] [expr {$k2 + 0.08}] [hi $lane4]

# cb on laneN under both pins, up to k1's pad, across the Z bar over sb and
# on lane4 to k2
rect metal1 [left cb] [lo $laneN] [expr {$k1 + 0.08}] [hi $laneN]
rect metal1 [expr {$k1 - 0.08}] [lo $laneN] [expr {$k1 + 0.08}] [hi $lane1]
rect metal1 [expr {$k1 - 0.13}] [lo $lane1] [right sb] [hi $lane1]
rect metal1 [left sb] [lo $lane1] [right sb] [hi $lane4]
rect metal1 [left sb] [lo $lane4] [expr {$k2 + 0.13}] [hi $lane4]

# sb: the n contact on laneN to the forward gate, the p contact on laneP,
# joined on Metal2 over k2, where every Metal1 lane between is taken
set x [centre fwd]
rect metal1 [left sb] [expr {$nbot + 0.02}] [right sb] [hi $laneN]
rect metal1 [left sb] [lo $laneN] [expr {$x + 0.08}] [hi $laneN]
rect metal1 [expr {$x - 0.08}] [lo $laneN] [expr {$x + 0.08}] [hi $lane1]
rect metal1 [expr {$x - 0.13}] [lo $lane1] [expr {$x + 0.13}] [hi $lane1]
poly_pad [expr {$x - 0.08}] [lo $lane1]
rect metal1 [expr {[left sb] - 0.05}] [lo $laneP] [expr {$k2 + 0.15}] [hi $laneP]
via [expr {$k2 - 0.10}] 0.89
via [expr {$k2 - 0.10}] 2.41
rect metal2 [expr {$k2 - 0.15}] 0.885 [expr {$k2 + 0.15}] 2.615

# s on lane4 from the feedback gate to the s column, and on laneT over the
# clock inverters to the NAND2's s gate, whose pad sits lower for the first
# island's p diffusion
set x [centre s]
poly_pad [expr {[centre fb] - 0.08}] [lo $lane4]
rect metal1 [expr {[centre fb] - 0.13}] [lo $lane4] [right s] [hi $lane4]
via [expr {$x - 0.10}] [lo $laneP]
set ns [centre ns]
poly_pad [expr {$ns - 0.08}] [expr {[lo $lane4] - 0.06}]
via [expr {$ns - 0.10}] [expr {[lo $lane4] - 0.06}]
rect metal1 [expr {$ns - 0.13}] 1.70 [expr {$ns + 0.13}] [expr {[lo $lane4] + 0.10}]
rect metal2 [expr {$ns - 0.15}] [expr {[lo $lane4] - 0.065}] [expr {$ns + 0.15}] [hi $laneT]
rect metal2 [expr {$ns - 0.15}] [lo $laneT] [expr {$x + 0.15}] [hi $laneT]
rect metal2 [expr {$x - 0.15}] [expr {[lo $laneP] - 0.005}] [expr {$x + 0.15}] [hi $laneT]

# rails, ties and pins in the schematic's port order
set width [cell::sites_for [expr {[right s] + 0.07}]]
cell::frame $width
pin CLK 1 input signal {*}$clk_pin
pin E 2 input signal {*}$e_pin
pin GCLK 3 output signal [left gclk] 1.20 [right gclk] 2.40
pin VDD 4 inout power 0 3.56 $width 4.00
pin VSS 5 inout ground 0 -0.22 $width 0.22
