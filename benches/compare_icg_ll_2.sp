compare tidal_icg_ll_2 with sg13g2_lgcp_1, leakage by state and delay at nine points

* input slews (20 % to 80 %) and loads of the kit's tables
.param slew_1=18.6p slew_2=329.4p slew_3=2.5074n
.param ramp_1={slew_1/0.6} ramp_2={slew_2/0.6} ramp_3={slew_3/0.6}
.param load_1=0.001p load_2=0.0648p load_3=0.3p

* CLK rises at edge_1 and falls at edge_2 with E high, 30 ns apart
.param edge_1=2n edge_2=32n stop=62n
.csparam half={vdd/2} supply={vdd}
.csparam edge_1={edge_1} edge_2={edge_2} stop={stop}

* leakage copies, one per state, named by the levels of CLK, E and the latched enable
vleak_vdd_c0_e0_q0 vdd_c0_e0_q0 0 {vdd}
vleak_clk_c0_e0_q0 clk_c0_e0_q0 0 0
vleak_e_c0_e0_q0 e_c0_e0_q0 0 0
xleak_c0_e0_q0 clk_c0_e0_q0 e_c0_e0_q0 gclk_c0_e0_q0 vdd_c0_e0_q0 0 tidal_icg_ll_2
.nodeset v(xleak_c0_e0_q0.s)=0 v(xleak_c0_e0_q0.sb)={vdd} v(gclk_c0_e0_q0)=0
+ v(xleak_c0_e0_q0.cb)={vdd} v(xleak_c0_e0_q0.cbb)=0 v(xleak_c0_e0_q0.nc)={vdd}

vleak_vdd_c0_e1_q1 vdd_c0_e1_q1 0 {vdd}
vleak_clk_c0_e1_q1 clk_c0_e1_q1 0 0
vleak_e_c0_e1_q1 e_c0_e1_q1 0 {vdd}
xleak_c0_e1_q1 clk_c0_e1_q1 e_c0_e1_q1 gclk_c0_e1_q1 vdd_c0_e1_q1 0 tidal_icg_ll_2
.nodeset v(xleak_c0_e1_q1.s)={vdd} v(xleak_c0_e1_q1.sb)=0 v(gclk_c0_e1_q1)=0
+ v(xleak_c0_e1_q1.cb)={vdd} v(xleak_c0_e1_q1.cbb)=0 v(xleak_c0_e1_q1.nc)={vdd}

vleak_vdd_c1_e0_q0 vdd_c1_e0_q0 0 {vdd}
vleak_clk_c1_e0_q0 clk_c1_e0_q0 0 {vdd}
vleak_e_c1_e0_q0 e_c1_e0_q0 0 0
xleak_c1_e0_q0 clk_c1_e0_q0 e_c1_e0_q0 gclk_c1_e0_q0 vdd_c1_e0_q0 0 tidal_icg_ll_2
.nodeset v(xleak_c1_e0_q0.s)=0 v(xleak_c1_e0_q0.sb)={vdd} v(gclk_c1_e0_q0)=0
+ v(xleak_c1_e0_q0.cb)=0 v(xleak_c1_e0_q0.cbb)={vdd} v(xleak_c1_e0_q0.nc)={vdd}

vleak_vdd_c1_e0_q1 vdd_c1_e0_q1 0 {vdd}
vleak_clk_c1_e0_q1 clk_c1_e0_q1 0 {vdd}
vleak_e_c1_e0_q1 e_c1_e0_q1 0 0
xleak_c1_e0_q1 clk_c1_e0_q1 e_c1_e0_q1 gclk_c1_e0_q1 vdd_c1_e0_q1 0 tidal_icg_ll_2
.nodeset v(xleak_c1_e0_q1.s)={vdd} v(xleak_c1_e0_q1.sb)=0 v(gclk_c1_e0_q1)={vdd}
+ v(xleak_c1_e0_q1.cb)=0 v(xleak_c1_e0_q1.cbb)={vdd} v(xleak_c1_e0_q1.nc)=0

vleak_vdd_c1_e1_q0 vdd_c1_e1_q0 0 {vdd}
vleak_clk_c1_e1_q0 clk_c1_e1_q0 0 {vdd}
vleak_e_c1_e1_q0 e_c1_e1_q0 0 {vdd}
xleak_c1_e1_q0 clk_c1_e1_q0 e_c1_e1_q0 gclk_c1_e1_q0 vdd_c1_e1_q0 0 tidal_icg_ll_2
.nodeset v(xleak_c1_e1_q0.s)=0 v(xleak_c1_e1_q0.sb)={vdd} v(gclk_c1_e1_q0)=0
+ v(xleak_c1_e1_q0.cb)=0 v(xleak_c1_e1_q0.cbb)={vdd} v(xleak_c1_e1_q0.nc)={vdd}

vleak_vdd_c1_e1_q1 vdd_c1_e1_q1 0 {vdd}
vleak_clk_c1_e1_q1 clk_c1_e1_q1 0 {vdd}
vleak_e_c1_e1_q1 e_c1_e1_q1 0 {vdd}
xleak_c1_e1_q1 clk_c1_e1_q1 e_c1_e1_q1 gclk_c1_e1_q1 vdd_c1_e1_q1 0 tidal_icg_ll_2
.nodeset v(xleak_c1_e1_q1.s)={vdd} v(xleak_c1_e1_q1.sb)=0 v(gclk_c1_e1_q1)={vdd}
+ v(xleak_c1_e1_q1.cb)=0 v(xleak_c1_e1_q1.cbb)={vdd} v(xleak_c1_e1_q1.nc)=0

* kit leakage copies
vkit_vdd_c0_e0_q0 kit_vdd_c0_e0_q0 0 {vdd}
vkit_clk_c0_e0_q0 kit_clk_c0_e0_q0 0 0
vkit_e_c0_e0_q0 kit_e_c0_e0_q0 0 0
xkit_c0_e0_q0 kit_gclk_c0_e0_q0 kit_clk_c0_e0_q0 kit_e_c0_e0_q0 kit_vdd_c0_e0_q0 0 sg13g2_lgcp_1
.nodeset v(xkit_c0_e0_q0.int_gate)=0 v(xkit_c0_e0_q0.net1)={vdd} v(kit_gclk_c0_e0_q0)=0
+ v(xkit_c0_e0_q0.clkb)={vdd} v(xkit_c0_e0_q0.clkbb)=0 v(xkit_c0_e0_q0.net3)={vdd}

vkit_vdd_c0_e1_q1 kit_vdd_c0_e1_q1 0 {vdd}
vkit_clk_c0_e1_q1 kit_clk_c0_e1_q1 0 0
vkit_e_c0_e1_q1 kit_e_c0_e1_q1 0 {vdd}
xkit_c0_e1_q1 kit_gclk_c0_e1_q1 kit_clk_c0_e1_q1 kit_e_c0_e1_q1 kit_vdd_c0_e1_q1 0 sg13g2_lgcp_1
.nodeset v(xkit_c0_e1_q1.int_gate)={vdd} v(xkit_c0_e1_q1.net1)=0 v(kit_gclk_c0_e1_q1)=0
+ v(xkit_c0_e1_q1.clkb)={vdd} v(xkit_c0_e1_q1.clkbb)=0 v(xkit_c0_e1_q1.net3)={vdd}

vkit_vdd_c1_e0_q0 kit_vdd_c1_e0_q0 0 {vdd}
vkit_clk_c1_e0_q0 kit_clk_c1_e0_q0 0 {vdd}
vkit_e_c1_e0_q0 kit_e_c1_e0_q0 0 0
xkit_c1_e0_q0 kit_gclk_c1_e0_q0 kit_clk_c1_e0_q0 kit_e_c1_e0_q0 kit_vdd_c1_e0_q0 0 sg13g2_lgcp_1
.nodeset v(xkit_c1_e0_q0.int_gate)=0 v(xkit_c1_e0_q0.net1)={vdd} v(kit_gclk_c1_e0_q0)=0
+ v(xkit_c1_e0_q0.clkb)=0 v(xkit_c1_e0_q0.clkbb)={vdd} v(xkit_c1_e0_q0.net3)={vdd}

vkit_vdd_c1_e0_q1 kit_vdd_c1_e0_q1 0 {vdd}
vkit_clk_c1_e0_q1 kit_clk_c1_e0_q1 0 {vdd}
vkit_e_c1_e0_q1 kit_e_c1_e0_q1 0 0
xkit_c1_e0_q1 kit_gclk_c1_e0_q1 kit_clk_c1_e0_q1 kit_e_c1_e0_q1 kit_vdd_c1_e0_q1 0 sg13g2_lgcp_1
.nodeset v(xkit_c1_e0_q1.int_gate)={vdd} v(xkit_c1_e0_q1.net1)=0 v(kit_gclk_c1_e0_q1)={vdd}
+ v(xkit_c1_e0_q1.clkb)=0 v(xkit_c1_e0_q1.clkbb)={vdd} v(xkit_c1_e0_q1.net3)=0

vkit_vdd_c1_e1_q0 kit_vdd_c1_e1_q0 0 {vdd}
vkit_clk_c1_e1_q0 kit_clk_c1_e1_q0 0 {vdd}
vkit_e_c1_e1_q0 kit_e_c1_e1_q0 0 {vdd}
xkit_c1_e1_q0 kit_gclk_c1_e1_q0 kit_clk_c1_e1_q0 kit_e_c1_e1_q0 kit_vdd_c1_e1_q0 0 sg13g2_lgcp_1
.nodeset v(xkit_c1_e1_q0.int_gate)=0 v(xkit_c1_e1_q0.net1)={vdd} v(kit_gclk_c1_e1_q0)=0
+ v(xkit_c1_e1_q0.clkb)=0 v(xkit_c1_e1_q0.clkbb)={vdd} v(xkit_c1_e1_q0.net3)={vdd}

vkit_vdd_c1_e1_q1 kit_vdd_c1_e1_q1 0 {vdd}
vkit_clk_c1_e1_q1 kit_clk_c1_e1_q1 0 {vdd}
vkit_e_c1_e1_q1 kit_e_c1_e1_q1 0 {vdd}
xkit_c1_e1_q1 kit_gclk_c1_e1_q1 kit_clk_c1_e1_q1 kit_e_c1_e1_q1 kit_vdd_c1_e1_q1 0 sg13g2_lgcp_1
.nodeset v(xkit_c1_e1_q1.int_gate)={vdd} v(xkit_c1_e1_q1.net1)=0 v(kit_gclk_c1_e1_q1)={vdd}
+ v(xkit_c1_e1_q1.clkb)=0 v(xkit_c1_e1_q1.clkbb)={vdd} v(xkit_c1_e1_q1.net3)=0

* delay copies, one CLK source per slew shared by both cells, E high throughout
vdelay_vdd vdd_delay 0 {vdd}
vdelay_e e_delay 0 {vdd}
vclk_s1 clk_s1 0 pwl(0 0 {edge_1} 0 {edge_1+ramp_1} {vdd} {edge_2} {vdd} {edge_2+ramp_1} 0)
vclk_s2 clk_s2 0 pwl(0 0 {edge_1} 0 {edge_1+ramp_2} {vdd} {edge_2} {vdd} {edge_2+ramp_2} 0)
vclk_s3 clk_s3 0 pwl(0 0 {edge_1} 0 {edge_1+ramp_3} {vdd} {edge_2} {vdd} {edge_2+ramp_3} 0)

xdelay_s1_l1 clk_s1 e_delay gclk_s1_l1 vdd_delay 0 tidal_icg_ll_2
xdelay_s1_l2 clk_s1 e_delay gclk_s1_l2 vdd_delay 0 tidal_icg_ll_2
xdelay_s1_l3 clk_s1 e_delay gclk_s1_l3 vdd_delay 0 tidal_icg_ll_2
xdelay_s2_l1 clk_s2 e_delay gclk_s2_l1 vdd_delay 0 tidal_icg_ll_2
xdelay_s2_l2 clk_s2 e_delay gclk_s2_l2 vdd_delay 0 tidal_icg_ll_2
xdelay_s2_l3 clk_s2 e_delay gclk_s2_l3 vdd_delay 0 tidal_icg_ll_2
xdelay_s3_l1 clk_s3 e_delay gclk_s3_l1 vdd_delay 0 tidal_icg_ll_2
xdelay_s3_l2 clk_s3 e_delay gclk_s3_l2 vdd_delay 0 tidal_icg_ll_2
xdelay_s3_l3 clk_s3 e_delay gclk_s3_l3 vdd_delay 0 tidal_icg_ll_2

xkit_s1_l1 kit_gclk_s1_l1 clk_s1 e_delay vdd_delay 0 sg13g2_lgcp_1
xkit_s1_l2 kit_gclk_s1_l2 clk_s1 e_delay vdd_delay 0 sg13g2_lgcp_1
xkit_s1_l3 kit_gclk_s1_l3 clk_s1 e_delay vdd_delay 0 sg13g2_lgcp_1
xkit_s2_l1 kit_gclk_s2_l1 clk_s2 e_delay vdd_delay 0 sg13g2_lgcp_1
xkit_s2_l2 kit_gclk_s2_l2 clk_s2 e_delay vdd_delay 0 sg13g2_lgcp_1
xkit_s2_l3 kit_gclk_s2_l3 clk_s2 e_delay vdd_delay 0 sg13g2_lgcp_1
xkit_s3_l1 kit_gclk_s3_l1 clk_s3 e_delay vdd_delay 0 sg13g2_lgcp_1
xkit_s3_l2 kit_gclk_s3_l2 clk_s3 e_delay vdd_delay 0 sg13g2_lgcp_1
xkit_s3_l3 kit_gclk_s3_l3 clk_s3 e_delay vdd_delay 0 sg13g2_lgcp_1

cload_s1_l1 gclk_s1_l1 0 {load_1}
cload_s1_l2 gclk_s1_l2 0 {load_2}
cload_s1_l3 gclk_s1_l3 0 {load_3}
cload_s2_l1 gclk_s2_l1 0 {load_1}
cload_s2_l2 gclk_s2_l2 0 {load_2}
cload_s2_l3 gclk_s2_l3 0 {load_3}
cload_s3_l1 gclk_s3_l1 0 {load_1}
cload_s3_l2 gclk_s3_l2 0 {load_2}
cload_s3_l3 gclk_s3_l3 0 {load_3}
ckit_s1_l1 kit_gclk_s1_l1 0 {load_1}
ckit_s1_l2 kit_gclk_s1_l2 0 {load_2}
ckit_s1_l3 kit_gclk_s1_l3 0 {load_3}
ckit_s2_l1 kit_gclk_s2_l1 0 {load_1}
ckit_s2_l2 kit_gclk_s2_l2 0 {load_2}
ckit_s2_l3 kit_gclk_s2_l3 0 {load_3}
ckit_s3_l1 kit_gclk_s3_l1 0 {load_1}
ckit_s3_l2 kit_gclk_s3_l2 0 {load_2}
ckit_s3_l3 kit_gclk_s3_l3 0 {load_3}

* The delay copies start in their first state, CLK low and the enable latched
* high, with every net that has a level named, so that the operating point
* needs no gmin stepping, which drops every .nodeset.
.nodeset v(xdelay_s1_l1.s)={vdd} v(xdelay_s1_l1.sb)=0 v(gclk_s1_l1)=0 v(xdelay_s1_l1.cb)={vdd} v(xdelay_s1_l1.cbb)=0 v(xdelay_s1_l1.nc)={vdd}
.nodeset v(xkit_s1_l1.int_gate)={vdd} v(xkit_s1_l1.net1)=0 v(kit_gclk_s1_l1)=0 v(xkit_s1_l1.clkb)={vdd} v(xkit_s1_l1.clkbb)=0 v(xkit_s1_l1.net3)={vdd}
.nodeset v(xdelay_s1_l2.s)={vdd} v(xdelay_s1_l2.sb)=0 v(gclk_s1_l2)=0 v(xdelay_s1_l2.cb)={vdd} v(xdelay_s1_l2.cbb)=0 v(xdelay_s1_l2.nc)={vdd}
.nodeset v(xkit_s1_l2.int_gate)={vdd} v(xkit_s1_l2.net1)=0 v(kit_gclk_s1_l2)=0 v(xkit_s1_l2.clkb)={vdd} v(xkit_s1_l2.clkbb)=0 v(xkit_s1_l2.net3)={vdd}
.nodeset v(xdelay_s1_l3.s)={vdd} v(xdelay_s1_l3.sb)=0 v(gclk_s1_l3)=0 v(xdelay_s1_l3.cb)={vdd} v(xdelay_s1_l3.cbb)=0 v(xdelay_s1_l3.nc)={vdd}
.nodeset v(xkit_s1_l3.int_gate)={vdd} v(xkit_s1_l3.net1)=0 v(kit_gclk_s1_l3)=0 v(xkit_s1_l3.clkb)={vdd} v(xkit_s1_l3.clkbb)=0 v(xkit_s1_l3.net3)={vdd}
.nodeset v(xdelay_s2_l1.s)={vdd} v(xdelay_s2_l1.sb)=0 v(gclk_s2_l1)=0 v(xdelay_s2_l1.cb)={vdd} v(xdelay_s2_l1.cbb)=0 v(xdelay_s2_l1.nc)={vdd}
.nodeset v(xkit_s2_l1.int_gate)={vdd} v(xkit_s2_l1.net1)=0 v(kit_gclk_s2_l1)=0 v(xkit_s2_l1.clkb)={vdd} v(xkit_s2_l1.clkbb)=0 v(xkit_s2_l1.net3)={vdd}
.nodeset v(xdelay_s2_l2.s)={vdd} v(xdelay_s2_l2.sb)=0 v(gclk_s2_l2)=0 v(xdelay_s2_l2.cb)={vdd} v(xdelay_s2_l2.cbb)=0 v(xdelay_s2_l2.nc)={vdd}
.nodeset v(xkit_s2_l2.int_gate)={vdd} v(xkit_s2_l2.net1)=0 v(kit_gclk_s2_l2)=0 v(xkit_s2_l2.clkb)={vdd} v(xkit_s2_l2.clkbb)=0 v(xkit_s2_l2.net3)={vdd}
.nodeset v(xdelay_s2_l3.s)={vdd} v(xdelay_s2_l3.sb)=0 v(gclk_s2_l3)=0 v(xdelay_s2_l3.cb)={vdd} v(xdelay_s2_l3.cbb)=0 v(xdelay_s2_l3.nc)={vdd}
.nodeset v(xkit_s2_l3.int_gate)={vdd} v(xkit_s2_l3.net1)=0 v(kit_gclk_s2_l3)=0 v(xkit_s2_l3.clkb)={vdd} v(xkit_s2_l3.clkbb)=0 v(xkit_s2_l3.net3)={vdd}
.nodeset v(xdelay_s3_l1.s)={vdd} v(xdelay_s3_l1.sb)=0 v(gclk_s3_l1)=0 v(xdelay_s3_l1.cb)={vdd} v(xdelay_s3_l1.cbb)=0 v(xdelay_s3_l1.nc)={vdd}
.nodeset v(xkit_s3_l1.int_gate)={vdd} v(xkit_s3_l1.net1)=0 v(kit_gclk_s3_l1)=0 v(xkit_s3_l1.clkb)={vdd} v(xkit_s3_l1.clkbb)=0 v(xkit_s3_l1.net3)={vdd}
.nodeset v(xdelay_s3_l2.s)={vdd} v(xdelay_s3_l2.sb)=0 v(gclk_s3_l2)=0 v(xdelay_s3_l2.cb)={vdd} v(xdelay_s3_l2.cbb)=0 v(xdelay_s3_l2.nc)={vdd}
.nodeset v(xkit_s3_l2.int_gate)={vdd} v(xkit_s3_l2.net1)=0 v(kit_gclk_s3_l2)=0 v(xkit_s3_l2.clkb)={vdd} v(xkit_s3_l2.clkbb)=0 v(xkit_s3_l2.net3)={vdd}
.nodeset v(xdelay_s3_l3.s)={vdd} v(xdelay_s3_l3.sb)=0 v(gclk_s3_l3)=0 v(xdelay_s3_l3.cb)={vdd} v(xdelay_s3_l3.cbb)=0 v(xdelay_s3_l3.nc)={vdd}
.nodeset v(xkit_s3_l3.int_gate)={vdd} v(xkit_s3_l3.net1)=0 v(kit_gclk_s3_l3)=0 v(xkit_s3_l3.clkb)={vdd} v(xkit_s3_l3.clkbb)=0 v(xkit_s3_l3.net3)={vdd}

.control
* the default gmin of 1e-12 S adds about 1 pA per junction
option gmin=1e-15 abstol=1e-16
op

* leakage, -V*I over the copy's own sources
set states = ( c0_e0_q0 c0_e1_q1 c1_e0_q0 c1_e0_q1 c1_e1_q0 c1_e1_q1 )
compose state_gclk values 0 0 0 1 0 1
let tidal_leak = vector(6)
let kit_leak = vector(6)
let index = 0
foreach state $states
  let tidal_leak[index] = -1e12 * (v(vdd_{$state}) * i(vleak_vdd_{$state}) + v(clk_{$state}) * i(vleak_clk_{$state}) + v(e_{$state}) * i(vleak_e_{$state}))
  let kit_leak[index] = -1e12 * (v(kit_vdd_{$state}) * i(vkit_vdd_{$state}) + v(kit_clk_{$state}) * i(vkit_clk_{$state}) + v(kit_e_{$state}) * i(vkit_e_{$state}))
  let index = index + 1
end

* each copy holds its state, GCLK and the latched enable
let index = 0
foreach state $states
  let expected = supply * state_gclk[index]
  let tidal_gclk = v(gclk_{$state})
  let kit_gclk = v(kit_gclk_{$state})
  if abs(tidal_gclk - expected) > 0.1 * supply
    echo "Error: xleak_$state lost its state, GCLK at $&tidal_gclk V"
  end
  if abs(kit_gclk - expected) > 0.1 * supply
    echo "Error: xkit_$state lost its state, GCLK at $&kit_gclk V"
  end
  let index = index + 1
end
compose state_iq values 0 1 0 1 0 1
let index = 0
foreach state $states
  let expected = supply * state_iq[index]
  let tidal_iq = v(xleak_{$state}.s)
  let kit_iq = v(xkit_{$state}.int_gate)
  if abs(tidal_iq - expected) > 0.1 * supply
    echo "Error: xleak_$state lost its latched enable, s at $&tidal_iq V"
  end
  if abs(kit_iq - expected) > 0.1 * supply
    echo "Error: xkit_$state lost its latched enable, int_GATE at $&kit_iq V"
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

* by state, leak_cC_eE_qQ_pw and kit_leak_cC_eE_qQ_pw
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
set arcs = ( rise fall )
let arc_edges = vector(2)
let arc_edges[0] = edge_1
let arc_edges[1] = edge_2
let tidal_ps = vector(18)
let kit_ps = vector(18)
let point = 0
foreach s 1 2 3
  foreach l 1 2 3
    let arc = 0
    foreach edge $arcs
      let start = arc_edges[arc]
      unlet tidal kit
      meas tran tidal trig v(clk_s{$s}) val=$&half td=$&start {$edge}=1 targ v(gclk_s{$s}_l{$l}) val=$&half td=$&start {$edge}=1 > /dev/null
      meas tran kit trig v(clk_s{$s}) val=$&half td=$&start {$edge}=1 targ v(kit_gclk_s{$s}_l{$l}) val=$&half td=$&start {$edge}=1 > /dev/null
      let tidal_ps[point] = 1e12 * tidal
      let kit_ps[point] = 1e12 * kit
      let point = point + 1
      let arc = arc + 1
    end
  end
end

* settled before each edge and at the end
let check_times = vector(3)
let check_times[0] = edge_1
let check_times[1] = edge_2
let check_times[2] = stop
compose check_gclk values 0 1 0
foreach output gclk kit_gclk
  foreach s 1 2 3
    foreach l 1 2 3
      let check = 0
      while check < 3
        let at_time = check_times[check]
        unlet level
        meas tran level find v({$output}_s{$s}_l{$l}) at=$&at_time > /dev/null
        if abs(level - supply * check_gclk[check]) > 0.02 * supply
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
    foreach edge $arcs
      let ratio = tidal_ps[point] / kit_ps[point]
      if ratio > delay_ratio
        let delay_ratio = ratio
        let delay_ps = tidal_ps[point]
        let kit_delay_ps = kit_ps[point]
        set worst = clk_gclk_{$edge}_s{$s}_l{$l}
      end
      let point = point + 1
    end
  end
end

print delay_ratio
print delay_ps
print kit_delay_ps
echo "worst delay ratio at $worst"

* GCLK's slew from 20 % to 80 % at the fastest input slew and the heaviest load,
* against the Liberty's slew index that ends at 2.5074 ns
let low = 0.2 * supply
let high = 0.8 * supply
meas tran tidal_rise trig v(gclk_s1_l3) val=$&low td=$&edge_1 rise=1 targ v(gclk_s1_l3) val=$&high td=$&edge_1 rise=1 > /dev/null
meas tran tidal_fall trig v(gclk_s1_l3) val=$&high td=$&edge_2 fall=1 targ v(gclk_s1_l3) val=$&low td=$&edge_2 fall=1 > /dev/null
meas tran kit_rise trig v(kit_gclk_s1_l3) val=$&low td=$&edge_1 rise=1 targ v(kit_gclk_s1_l3) val=$&high td=$&edge_1 rise=1 > /dev/null
meas tran kit_fall trig v(kit_gclk_s1_l3) val=$&high td=$&edge_2 fall=1 targ v(kit_gclk_s1_l3) val=$&low td=$&edge_2 fall=1 > /dev/null
let gclk_rise_slew_ps = 1e12 * tidal_rise
let gclk_fall_slew_ps = 1e12 * tidal_fall
let kit_gclk_rise_slew_ps = 1e12 * kit_rise
let kit_gclk_fall_slew_ps = 1e12 * kit_fall
print gclk_rise_slew_ps
print gclk_fall_slew_ps
print kit_gclk_rise_slew_ps
print kit_gclk_fall_slew_ps

* every arc and point, clk_gclk_EDGE_sS_lL_ps and kit_clk_gclk_EDGE_sS_lL_ps
let point = 0
foreach s 1 2 3
  foreach l 1 2 3
    foreach edge $arcs
      let clk_gclk_{$edge}_s{$s}_l{$l}_ps = tidal_ps[point]
      let kit_clk_gclk_{$edge}_s{$s}_l{$l}_ps = kit_ps[point]
      print clk_gclk_{$edge}_s{$s}_l{$l}_ps
      print kit_clk_gclk_{$edge}_s{$s}_l{$l}_ps
      let point = point + 1
    end
  end
end
.endc

.end
