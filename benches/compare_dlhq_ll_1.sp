compare tidal_dlhq_ll_1 with sg13g2_dlhq_1, leakage by state and delay at nine points

* input slews (20 % to 80 %) and loads of the kit's tables
.param slew_1=18.6p slew_2=329.4p slew_3=2.5074n
.param ramp_1={slew_1/0.6} ramp_2={slew_2/0.6} ramp_3={slew_3/0.6}
.param load_1=0.001p load_2=0.0648p load_3=0.3p

* edge times, 30 ns after each measured edge and 12 ns after the others
.param edge_1=2n edge_2=32n edge_3=62n edge_4=74n edge_5=86n edge_6=116n edge_7=128n edge_8=140n stop=170n
.csparam half={vdd/2} supply={vdd}
.csparam edge_1={edge_1} edge_2={edge_2} edge_3={edge_3} edge_4={edge_4}
.csparam edge_5={edge_5} edge_6={edge_6} edge_7={edge_7} edge_8={edge_8} stop={stop}

* leakage copies, one per state, named by the levels of D, GATE and Q
vleak_vdd_d0_g0_q0 vdd_d0_g0_q0 0 {vdd}
vleak_d_d0_g0_q0 d_d0_g0_q0 0 0
vleak_gate_d0_g0_q0 gate_d0_g0_q0 0 0
xleak_d0_g0_q0 d_d0_g0_q0 gate_d0_g0_q0 q_d0_g0_q0 vdd_d0_g0_q0 0 tidal_dlhq_ll_1
.nodeset v(xleak_d0_g0_q0.s)={vdd} v(xleak_d0_g0_q0.sb)=0 v(q_d0_g0_q0)=0
+ v(xleak_d0_g0_q0.dn)={vdd} v(xleak_d0_g0_q0.gb)={vdd} v(xleak_d0_g0_q0.g)=0

vleak_vdd_d0_g0_q1 vdd_d0_g0_q1 0 {vdd}
vleak_d_d0_g0_q1 d_d0_g0_q1 0 0
vleak_gate_d0_g0_q1 gate_d0_g0_q1 0 0
xleak_d0_g0_q1 d_d0_g0_q1 gate_d0_g0_q1 q_d0_g0_q1 vdd_d0_g0_q1 0 tidal_dlhq_ll_1
.nodeset v(xleak_d0_g0_q1.s)=0 v(xleak_d0_g0_q1.sb)={vdd} v(q_d0_g0_q1)={vdd}
+ v(xleak_d0_g0_q1.dn)={vdd} v(xleak_d0_g0_q1.gb)={vdd} v(xleak_d0_g0_q1.g)=0

vleak_vdd_d0_g1_q0 vdd_d0_g1_q0 0 {vdd}
vleak_d_d0_g1_q0 d_d0_g1_q0 0 0
vleak_gate_d0_g1_q0 gate_d0_g1_q0 0 {vdd}
xleak_d0_g1_q0 d_d0_g1_q0 gate_d0_g1_q0 q_d0_g1_q0 vdd_d0_g1_q0 0 tidal_dlhq_ll_1
.nodeset v(xleak_d0_g1_q0.s)={vdd} v(xleak_d0_g1_q0.sb)=0 v(q_d0_g1_q0)=0
+ v(xleak_d0_g1_q0.dn)={vdd} v(xleak_d0_g1_q0.gb)=0 v(xleak_d0_g1_q0.g)={vdd}

vleak_vdd_d1_g0_q0 vdd_d1_g0_q0 0 {vdd}
vleak_d_d1_g0_q0 d_d1_g0_q0 0 {vdd}
vleak_gate_d1_g0_q0 gate_d1_g0_q0 0 0
xleak_d1_g0_q0 d_d1_g0_q0 gate_d1_g0_q0 q_d1_g0_q0 vdd_d1_g0_q0 0 tidal_dlhq_ll_1
.nodeset v(xleak_d1_g0_q0.s)={vdd} v(xleak_d1_g0_q0.sb)=0 v(q_d1_g0_q0)=0
+ v(xleak_d1_g0_q0.dn)=0 v(xleak_d1_g0_q0.gb)={vdd} v(xleak_d1_g0_q0.g)=0

vleak_vdd_d1_g0_q1 vdd_d1_g0_q1 0 {vdd}
vleak_d_d1_g0_q1 d_d1_g0_q1 0 {vdd}
vleak_gate_d1_g0_q1 gate_d1_g0_q1 0 0
xleak_d1_g0_q1 d_d1_g0_q1 gate_d1_g0_q1 q_d1_g0_q1 vdd_d1_g0_q1 0 tidal_dlhq_ll_1
.nodeset v(xleak_d1_g0_q1.s)=0 v(xleak_d1_g0_q1.sb)={vdd} v(q_d1_g0_q1)={vdd}
+ v(xleak_d1_g0_q1.dn)=0 v(xleak_d1_g0_q1.gb)={vdd} v(xleak_d1_g0_q1.g)=0

vleak_vdd_d1_g1_q1 vdd_d1_g1_q1 0 {vdd}
vleak_d_d1_g1_q1 d_d1_g1_q1 0 {vdd}
vleak_gate_d1_g1_q1 gate_d1_g1_q1 0 {vdd}
xleak_d1_g1_q1 d_d1_g1_q1 gate_d1_g1_q1 q_d1_g1_q1 vdd_d1_g1_q1 0 tidal_dlhq_ll_1
.nodeset v(xleak_d1_g1_q1.s)=0 v(xleak_d1_g1_q1.sb)={vdd} v(q_d1_g1_q1)={vdd}
+ v(xleak_d1_g1_q1.dn)=0 v(xleak_d1_g1_q1.gb)=0 v(xleak_d1_g1_q1.g)={vdd}

* kit leakage copies
vkit_vdd_d0_g0_q0 kit_vdd_d0_g0_q0 0 {vdd}
vkit_d_d0_g0_q0 kit_d_d0_g0_q0 0 0
vkit_gate_d0_g0_q0 kit_gate_d0_g0_q0 0 0
xkit_d0_g0_q0 kit_q_d0_g0_q0 kit_d_d0_g0_q0 kit_gate_d0_g0_q0 kit_vdd_d0_g0_q0 0 sg13g2_dlhq_1
.nodeset v(xkit_d0_g0_q0.qint)=0 v(xkit_d0_g0_q0.qint_b)={vdd} v(kit_q_d0_g0_q0)=0
+ v(xkit_d0_g0_q0.db)={vdd} v(xkit_d0_g0_q0.gate_b)={vdd} v(xkit_d0_g0_q0.gate_bb)=0

vkit_vdd_d0_g0_q1 kit_vdd_d0_g0_q1 0 {vdd}
vkit_d_d0_g0_q1 kit_d_d0_g0_q1 0 0
vkit_gate_d0_g0_q1 kit_gate_d0_g0_q1 0 0
xkit_d0_g0_q1 kit_q_d0_g0_q1 kit_d_d0_g0_q1 kit_gate_d0_g0_q1 kit_vdd_d0_g0_q1 0 sg13g2_dlhq_1
.nodeset v(xkit_d0_g0_q1.qint)={vdd} v(xkit_d0_g0_q1.qint_b)=0 v(kit_q_d0_g0_q1)={vdd}
+ v(xkit_d0_g0_q1.db)={vdd} v(xkit_d0_g0_q1.gate_b)={vdd} v(xkit_d0_g0_q1.gate_bb)=0

vkit_vdd_d0_g1_q0 kit_vdd_d0_g1_q0 0 {vdd}
vkit_d_d0_g1_q0 kit_d_d0_g1_q0 0 0
vkit_gate_d0_g1_q0 kit_gate_d0_g1_q0 0 {vdd}
xkit_d0_g1_q0 kit_q_d0_g1_q0 kit_d_d0_g1_q0 kit_gate_d0_g1_q0 kit_vdd_d0_g1_q0 0 sg13g2_dlhq_1
.nodeset v(xkit_d0_g1_q0.qint)=0 v(xkit_d0_g1_q0.qint_b)={vdd} v(kit_q_d0_g1_q0)=0
+ v(xkit_d0_g1_q0.db)={vdd} v(xkit_d0_g1_q0.gate_b)=0 v(xkit_d0_g1_q0.gate_bb)={vdd}

vkit_vdd_d1_g0_q0 kit_vdd_d1_g0_q0 0 {vdd}
vkit_d_d1_g0_q0 kit_d_d1_g0_q0 0 {vdd}
vkit_gate_d1_g0_q0 kit_gate_d1_g0_q0 0 0
xkit_d1_g0_q0 kit_q_d1_g0_q0 kit_d_d1_g0_q0 kit_gate_d1_g0_q0 kit_vdd_d1_g0_q0 0 sg13g2_dlhq_1
.nodeset v(xkit_d1_g0_q0.qint)=0 v(xkit_d1_g0_q0.qint_b)={vdd} v(kit_q_d1_g0_q0)=0
+ v(xkit_d1_g0_q0.db)=0 v(xkit_d1_g0_q0.gate_b)={vdd} v(xkit_d1_g0_q0.gate_bb)=0

vkit_vdd_d1_g0_q1 kit_vdd_d1_g0_q1 0 {vdd}
vkit_d_d1_g0_q1 kit_d_d1_g0_q1 0 {vdd}
vkit_gate_d1_g0_q1 kit_gate_d1_g0_q1 0 0
xkit_d1_g0_q1 kit_q_d1_g0_q1 kit_d_d1_g0_q1 kit_gate_d1_g0_q1 kit_vdd_d1_g0_q1 0 sg13g2_dlhq_1
.nodeset v(xkit_d1_g0_q1.qint)={vdd} v(xkit_d1_g0_q1.qint_b)=0 v(kit_q_d1_g0_q1)={vdd}
+ v(xkit_d1_g0_q1.db)=0 v(xkit_d1_g0_q1.gate_b)={vdd} v(xkit_d1_g0_q1.gate_bb)=0

vkit_vdd_d1_g1_q1 kit_vdd_d1_g1_q1 0 {vdd}
vkit_d_d1_g1_q1 kit_d_d1_g1_q1 0 {vdd}
vkit_gate_d1_g1_q1 kit_gate_d1_g1_q1 0 {vdd}
xkit_d1_g1_q1 kit_q_d1_g1_q1 kit_d_d1_g1_q1 kit_gate_d1_g1_q1 kit_vdd_d1_g1_q1 0 sg13g2_dlhq_1
.nodeset v(xkit_d1_g1_q1.qint)={vdd} v(xkit_d1_g1_q1.qint_b)=0 v(kit_q_d1_g1_q1)={vdd}
+ v(xkit_d1_g1_q1.db)=0 v(xkit_d1_g1_q1.gate_b)=0 v(xkit_d1_g1_q1.gate_bb)={vdd}

* delay copies, one source pair per slew shared by both cells
* D rises and falls with GATE high, then GATE rises into Q = 1 and into Q = 0
vdelay_vdd vdd_delay 0 {vdd}

vd_s1 d_s1 0 pwl(0 0 {edge_1} 0 {edge_1+ramp_1} {vdd} {edge_2} {vdd} {edge_2+ramp_1} 0
+ {edge_4} 0 {edge_4+ramp_1} {vdd} {edge_7} {vdd} {edge_7+ramp_1} 0)
vgate_s1 gate_s1 0 pwl(0 {vdd} {edge_3} {vdd} {edge_3+ramp_1} 0 {edge_5} 0 {edge_5+ramp_1} {vdd}
+ {edge_6} {vdd} {edge_6+ramp_1} 0 {edge_8} 0 {edge_8+ramp_1} {vdd})
vd_s2 d_s2 0 pwl(0 0 {edge_1} 0 {edge_1+ramp_2} {vdd} {edge_2} {vdd} {edge_2+ramp_2} 0
+ {edge_4} 0 {edge_4+ramp_2} {vdd} {edge_7} {vdd} {edge_7+ramp_2} 0)
vgate_s2 gate_s2 0 pwl(0 {vdd} {edge_3} {vdd} {edge_3+ramp_2} 0 {edge_5} 0 {edge_5+ramp_2} {vdd}
+ {edge_6} {vdd} {edge_6+ramp_2} 0 {edge_8} 0 {edge_8+ramp_2} {vdd})
vd_s3 d_s3 0 pwl(0 0 {edge_1} 0 {edge_1+ramp_3} {vdd} {edge_2} {vdd} {edge_2+ramp_3} 0
+ {edge_4} 0 {edge_4+ramp_3} {vdd} {edge_7} {vdd} {edge_7+ramp_3} 0)
vgate_s3 gate_s3 0 pwl(0 {vdd} {edge_3} {vdd} {edge_3+ramp_3} 0 {edge_5} 0 {edge_5+ramp_3} {vdd}
+ {edge_6} {vdd} {edge_6+ramp_3} 0 {edge_8} 0 {edge_8+ramp_3} {vdd})

xdelay_s1_l1 d_s1 gate_s1 q_s1_l1 vdd_delay 0 tidal_dlhq_ll_1
xdelay_s1_l2 d_s1 gate_s1 q_s1_l2 vdd_delay 0 tidal_dlhq_ll_1
xdelay_s1_l3 d_s1 gate_s1 q_s1_l3 vdd_delay 0 tidal_dlhq_ll_1
xdelay_s2_l1 d_s2 gate_s2 q_s2_l1 vdd_delay 0 tidal_dlhq_ll_1
xdelay_s2_l2 d_s2 gate_s2 q_s2_l2 vdd_delay 0 tidal_dlhq_ll_1
xdelay_s2_l3 d_s2 gate_s2 q_s2_l3 vdd_delay 0 tidal_dlhq_ll_1
xdelay_s3_l1 d_s3 gate_s3 q_s3_l1 vdd_delay 0 tidal_dlhq_ll_1
xdelay_s3_l2 d_s3 gate_s3 q_s3_l2 vdd_delay 0 tidal_dlhq_ll_1
xdelay_s3_l3 d_s3 gate_s3 q_s3_l3 vdd_delay 0 tidal_dlhq_ll_1

xkit_s1_l1 kit_q_s1_l1 d_s1 gate_s1 vdd_delay 0 sg13g2_dlhq_1
xkit_s1_l2 kit_q_s1_l2 d_s1 gate_s1 vdd_delay 0 sg13g2_dlhq_1
xkit_s1_l3 kit_q_s1_l3 d_s1 gate_s1 vdd_delay 0 sg13g2_dlhq_1
xkit_s2_l1 kit_q_s2_l1 d_s2 gate_s2 vdd_delay 0 sg13g2_dlhq_1
xkit_s2_l2 kit_q_s2_l2 d_s2 gate_s2 vdd_delay 0 sg13g2_dlhq_1
xkit_s2_l3 kit_q_s2_l3 d_s2 gate_s2 vdd_delay 0 sg13g2_dlhq_1
xkit_s3_l1 kit_q_s3_l1 d_s3 gate_s3 vdd_delay 0 sg13g2_dlhq_1
xkit_s3_l2 kit_q_s3_l2 d_s3 gate_s3 vdd_delay 0 sg13g2_dlhq_1
xkit_s3_l3 kit_q_s3_l3 d_s3 gate_s3 vdd_delay 0 sg13g2_dlhq_1

cload_s1_l1 q_s1_l1 0 {load_1}
cload_s1_l2 q_s1_l2 0 {load_2}
cload_s1_l3 q_s1_l3 0 {load_3}
cload_s2_l1 q_s2_l1 0 {load_1}
cload_s2_l2 q_s2_l2 0 {load_2}
cload_s2_l3 q_s2_l3 0 {load_3}
cload_s3_l1 q_s3_l1 0 {load_1}
cload_s3_l2 q_s3_l2 0 {load_2}
cload_s3_l3 q_s3_l3 0 {load_3}
ckit_s1_l1 kit_q_s1_l1 0 {load_1}
ckit_s1_l2 kit_q_s1_l2 0 {load_2}
ckit_s1_l3 kit_q_s1_l3 0 {load_3}
ckit_s2_l1 kit_q_s2_l1 0 {load_1}
ckit_s2_l2 kit_q_s2_l2 0 {load_2}
ckit_s2_l3 kit_q_s2_l3 0 {load_3}
ckit_s3_l1 kit_q_s3_l1 0 {load_1}
ckit_s3_l2 kit_q_s3_l2 0 {load_2}
ckit_s3_l3 kit_q_s3_l3 0 {load_3}

* The delay copies are set to their first state as well, and every copy's nets that
* have a logic level are named, not only the storage nets. Without them the operating
* point falls back to gmin stepping, which drops every .nodeset, and copies holding
* Q = 1 lose their state.
.nodeset v(xdelay_s1_l1.s)={vdd} v(xdelay_s1_l1.sb)=0 v(q_s1_l1)=0 v(xdelay_s1_l1.dn)={vdd} v(xdelay_s1_l1.gb)=0 v(xdelay_s1_l1.g)={vdd}
.nodeset v(xkit_s1_l1.qint)=0 v(xkit_s1_l1.qint_b)={vdd} v(kit_q_s1_l1)=0 v(xkit_s1_l1.db)={vdd} v(xkit_s1_l1.gate_b)=0 v(xkit_s1_l1.gate_bb)={vdd}
.nodeset v(xdelay_s1_l2.s)={vdd} v(xdelay_s1_l2.sb)=0 v(q_s1_l2)=0 v(xdelay_s1_l2.dn)={vdd} v(xdelay_s1_l2.gb)=0 v(xdelay_s1_l2.g)={vdd}
.nodeset v(xkit_s1_l2.qint)=0 v(xkit_s1_l2.qint_b)={vdd} v(kit_q_s1_l2)=0 v(xkit_s1_l2.db)={vdd} v(xkit_s1_l2.gate_b)=0 v(xkit_s1_l2.gate_bb)={vdd}
.nodeset v(xdelay_s1_l3.s)={vdd} v(xdelay_s1_l3.sb)=0 v(q_s1_l3)=0 v(xdelay_s1_l3.dn)={vdd} v(xdelay_s1_l3.gb)=0 v(xdelay_s1_l3.g)={vdd}
.nodeset v(xkit_s1_l3.qint)=0 v(xkit_s1_l3.qint_b)={vdd} v(kit_q_s1_l3)=0 v(xkit_s1_l3.db)={vdd} v(xkit_s1_l3.gate_b)=0 v(xkit_s1_l3.gate_bb)={vdd}
.nodeset v(xdelay_s2_l1.s)={vdd} v(xdelay_s2_l1.sb)=0 v(q_s2_l1)=0 v(xdelay_s2_l1.dn)={vdd} v(xdelay_s2_l1.gb)=0 v(xdelay_s2_l1.g)={vdd}
.nodeset v(xkit_s2_l1.qint)=0 v(xkit_s2_l1.qint_b)={vdd} v(kit_q_s2_l1)=0 v(xkit_s2_l1.db)={vdd} v(xkit_s2_l1.gate_b)=0 v(xkit_s2_l1.gate_bb)={vdd}
.nodeset v(xdelay_s2_l2.s)={vdd} v(xdelay_s2_l2.sb)=0 v(q_s2_l2)=0 v(xdelay_s2_l2.dn)={vdd} v(xdelay_s2_l2.gb)=0 v(xdelay_s2_l2.g)={vdd}
.nodeset v(xkit_s2_l2.qint)=0 v(xkit_s2_l2.qint_b)={vdd} v(kit_q_s2_l2)=0 v(xkit_s2_l2.db)={vdd} v(xkit_s2_l2.gate_b)=0 v(xkit_s2_l2.gate_bb)={vdd}
.nodeset v(xdelay_s2_l3.s)={vdd} v(xdelay_s2_l3.sb)=0 v(q_s2_l3)=0 v(xdelay_s2_l3.dn)={vdd} v(xdelay_s2_l3.gb)=0 v(xdelay_s2_l3.g)={vdd}
.nodeset v(xkit_s2_l3.qint)=0 v(xkit_s2_l3.qint_b)={vdd} v(kit_q_s2_l3)=0 v(xkit_s2_l3.db)={vdd} v(xkit_s2_l3.gate_b)=0 v(xkit_s2_l3.gate_bb)={vdd}
.nodeset v(xdelay_s3_l1.s)={vdd} v(xdelay_s3_l1.sb)=0 v(q_s3_l1)=0 v(xdelay_s3_l1.dn)={vdd} v(xdelay_s3_l1.gb)=0 v(xdelay_s3_l1.g)={vdd}
.nodeset v(xkit_s3_l1.qint)=0 v(xkit_s3_l1.qint_b)={vdd} v(kit_q_s3_l1)=0 v(xkit_s3_l1.db)={vdd} v(xkit_s3_l1.gate_b)=0 v(xkit_s3_l1.gate_bb)={vdd}
.nodeset v(xdelay_s3_l2.s)={vdd} v(xdelay_s3_l2.sb)=0 v(q_s3_l2)=0 v(xdelay_s3_l2.dn)={vdd} v(xdelay_s3_l2.gb)=0 v(xdelay_s3_l2.g)={vdd}
.nodeset v(xkit_s3_l2.qint)=0 v(xkit_s3_l2.qint_b)={vdd} v(kit_q_s3_l2)=0 v(xkit_s3_l2.db)={vdd} v(xkit_s3_l2.gate_b)=0 v(xkit_s3_l2.gate_bb)={vdd}
.nodeset v(xdelay_s3_l3.s)={vdd} v(xdelay_s3_l3.sb)=0 v(q_s3_l3)=0 v(xdelay_s3_l3.dn)={vdd} v(xdelay_s3_l3.gb)=0 v(xdelay_s3_l3.g)={vdd}
.nodeset v(xkit_s3_l3.qint)=0 v(xkit_s3_l3.qint_b)={vdd} v(kit_q_s3_l3)=0 v(xkit_s3_l3.db)={vdd} v(xkit_s3_l3.gate_b)=0 v(xkit_s3_l3.gate_bb)={vdd}

.control
* the default gmin of 1e-12 S adds about 1 pA per junction
option gmin=1e-15 abstol=1e-16
op

* leakage, -V*I over the copy's own sources
set states = ( d0_g0_q0 d0_g0_q1 d0_g1_q0 d1_g0_q0 d1_g0_q1 d1_g1_q1 )
compose state_q values 0 1 0 0 1 1
let tidal_leak = vector(6)
let kit_leak = vector(6)
let index = 0
foreach state $states
  let tidal_leak[index] = -1e12 * (v(vdd_{$state}) * i(vleak_vdd_{$state}) + v(d_{$state}) * i(vleak_d_{$state}) + v(gate_{$state}) * i(vleak_gate_{$state}))
  let kit_leak[index] = -1e12 * (v(kit_vdd_{$state}) * i(vkit_vdd_{$state}) + v(kit_d_{$state}) * i(vkit_d_{$state}) + v(kit_gate_{$state}) * i(vkit_gate_{$state}))
  let index = index + 1
end

* each copy holds its state
let index = 0
foreach state $states
  let expected = supply * state_q[index]
  let tidal_q = v(q_{$state})
  let kit_q = v(kit_q_{$state})
  if abs(tidal_q - expected) > 0.1 * supply
    echo "Error: xleak_$state lost its state, Q at $&tidal_q V"
  end
  if abs(kit_q - expected) > 0.1 * supply
    echo "Error: xkit_$state lost its state, Q at $&kit_q V"
  end
  let index = index + 1
end

* worst state
let leak_pw = vecmax(tidal_leak)
let kit_leak_pw = vecmax(kit_leak)
let leak_ratio = leak_pw / kit_leak_pw

print leak_pw
print kit_leak_pw
print leak_ratio

* by state, leak_dD_gG_qQ_pw and kit_leak_dD_gG_qQ_pw
let index = 0
foreach state $states
  let leak_{$state}_pw = tidal_leak[index]
  let kit_leak_{$state}_pw = kit_leak[index]
  print leak_{$state}_pw
  print kit_leak_{$state}_pw
  let index = index + 1
end

* The default chgtol of 1e-14 C is more than the whole charge of a 1 fF output,
* so without a smaller one the light-load edges are taken in steps of 100 ps.
option gmin=1e-12 abstol=1e-12 reltol=1e-4 chgtol=1e-16
tran 100p $&stop

* delays from 50 % to 50 %, in ps
set arcs = ( dq_rise dq_fall gq_rise gq_fall )
set inputs = ( d d gate gate )
set input_edges = ( rise fall rise rise )
set output_edges = ( rise fall rise fall )
let arc_edges = vector(4)
let arc_edges[0] = edge_1
let arc_edges[1] = edge_2
let arc_edges[2] = edge_5
let arc_edges[3] = edge_8
let tidal_ps = vector(36)
let kit_ps = vector(36)
let point = 0
foreach s 1 2 3
  foreach l 1 2 3
    let arc = 1
    foreach name $arcs
      set input = $inputs[$&arc]
      set input_edge = $input_edges[$&arc]
      set output_edge = $output_edges[$&arc]
      let start = arc_edges[arc - 1]
      unlet tidal kit
      meas tran tidal trig v({$input}_s{$s}) val=$&half td=$&start {$input_edge}=1 targ v(q_s{$s}_l{$l}) val=$&half td=$&start {$output_edge}=1 > /dev/null
      meas tran kit trig v({$input}_s{$s}) val=$&half td=$&start {$input_edge}=1 targ v(kit_q_s{$s}_l{$l}) val=$&half td=$&start {$output_edge}=1 > /dev/null
      let tidal_ps[point] = 1e12 * tidal
      let kit_ps[point] = 1e12 * kit
      let point = point + 1
      let arc = arc + 1
    end
  end
end

* settled before every edge, and held while GATE is low
let check_times = vector(8)
let check_times[0] = edge_2
let check_times[1] = edge_3
let check_times[2] = edge_4
let check_times[3] = edge_5
let check_times[4] = edge_6
let check_times[5] = edge_7
let check_times[6] = edge_8
let check_times[7] = stop
compose check_q values 1 0 0 0 1 1 1 0
foreach output q kit_q
  foreach s 1 2 3
    foreach l 1 2 3
      let check = 0
      while check < 8
        let at_time = check_times[check]
        unlet level
        meas tran level find v({$output}_s{$s}_l{$l}) at=$&at_time > /dev/null
        if abs(level - supply * check_q[check]) > 0.02 * supply
          echo "Error: {$output}_s{$s}_l{$l} is at $&level V at $&at_time s, not settled"
        end
        let check = check + 1
      end
    end
  end
end

* worst arc
let delay_ratio = 0
let point = 0
foreach s 1 2 3
  foreach l 1 2 3
    foreach name $arcs
      let ratio = tidal_ps[point] / kit_ps[point]
      if ratio > delay_ratio
        let delay_ratio = ratio
        let delay_ps = tidal_ps[point]
        let kit_delay_ps = kit_ps[point]
        set worst = {$name}_s{$s}_l{$l}
      end
      let point = point + 1
    end
  end
end

print delay_ratio
print delay_ps
print kit_delay_ps
echo "worst delay ratio at $worst"

* Q's slew from 20 % to 80 % at the fastest input slew and the heaviest load, on the
* GATE to Q rise and fall, against the Liberty's slew index that ends at 2.5074 ns
let low = 0.2 * supply
let high = 0.8 * supply
let rise_from = edge_5
let fall_from = edge_8
meas tran tidal_rise trig v(q_s1_l3) val=$&low td=$&rise_from rise=1 targ v(q_s1_l3) val=$&high td=$&rise_from rise=1 > /dev/null
meas tran tidal_fall trig v(q_s1_l3) val=$&high td=$&fall_from fall=1 targ v(q_s1_l3) val=$&low td=$&fall_from fall=1 > /dev/null
meas tran kit_rise trig v(kit_q_s1_l3) val=$&low td=$&rise_from rise=1 targ v(kit_q_s1_l3) val=$&high td=$&rise_from rise=1 > /dev/null
meas tran kit_fall trig v(kit_q_s1_l3) val=$&high td=$&fall_from fall=1 targ v(kit_q_s1_l3) val=$&low td=$&fall_from fall=1 > /dev/null
let q_rise_slew_ps = 1e12 * tidal_rise
let q_fall_slew_ps = 1e12 * tidal_fall
let kit_q_rise_slew_ps = 1e12 * kit_rise
let kit_q_fall_slew_ps = 1e12 * kit_fall
print q_rise_slew_ps
print q_fall_slew_ps
print kit_q_rise_slew_ps
print kit_q_fall_slew_ps

* every arc and point, ARC_sS_lL_ps and kit_ARC_sS_lL_ps with S and L the slew and load index
let point = 0
foreach s 1 2 3
  foreach l 1 2 3
    foreach name $arcs
      let {$name}_s{$s}_l{$l}_ps = tidal_ps[point]
      let kit_{$name}_s{$s}_l{$l}_ps = kit_ps[point]
      print {$name}_s{$s}_l{$l}_ps
      print kit_{$name}_s{$s}_l{$l}_ps
      let point = point + 1
    end
  end
end
.endc

.end
