* behavioural stand-ins for the clock gate compare bench's tests, with its storage nets
*
* The including deck sets every parameter, prefixed tidal_ or kit_. rint and rout
* give the delay through a 10 fF inner node and into the load, leak and step the
* supply current by state, re and rc resistors from E and CLK to VSS, keep the
* keeper's conductance and move the gain from the latched enable to GCLK. The
* enable latch is transparent while CLK is low. cb, cbb and the NAND output are
* ideal, only so that the bench's nodesets find them.

.subckt tidal_icg_ll_2 CLK E GCLK VDD VSS
bpass VSS sb I = 1m * 0.5 * (1 + tanh(1000 * (0.5 - v(CLK, VSS) / v(VDD, VSS)))) * (v(VDD, VSS) - v(E, VSS) - v(sb, VSS))
bkeep VSS sb I = {tidal_keep} * (v(VDD, VSS) * 0.5 * (1 + tanh(20 * (v(sb, VSS) / v(VDD, VSS) - 0.5))) - v(sb, VSS))
bmid mid VSS V = v(VDD, VSS) / 2
rmid sb mid 1g
csb sb VSS 1f
bs s VSS V = v(VDD, VSS) - v(sb, VSS)
binner inner_drive VSS V = {tidal_move} * v(CLK, VSS) * v(s, VSS) / v(VDD, VSS)
rinner inner_drive inner {tidal_rint}
cinner inner VSS 10f
bout out_drive VSS V = v(inner, VSS)
rout out_drive GCLK {tidal_rout}
bleak VDD VSS I = {tidal_leak} + {tidal_step} * (v(CLK, VSS) + v(E, VSS) + v(s, VSS)) / v(VDD, VSS)
re E VSS {tidal_re}
rc CLK VSS {tidal_rc}
bcb cb VSS V = v(VDD, VSS) - v(CLK, VSS)
bcbb cbb VSS V = v(CLK, VSS)
bnc nc VSS V = v(VDD, VSS) - v(CLK, VSS) * v(s, VSS) / v(VDD, VSS)
.ends tidal_icg_ll_2

.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
bpass VSS net1 I = 1m * 0.5 * (1 + tanh(1000 * (0.5 - v(CLK, VSS) / v(VDD, VSS)))) * (v(VDD, VSS) - v(GATE, VSS) - v(net1, VSS))
bkeep VSS net1 I = {kit_keep} * (v(VDD, VSS) * 0.5 * (1 + tanh(20 * (v(net1, VSS) / v(VDD, VSS) - 0.5))) - v(net1, VSS))
bmid mid VSS V = v(VDD, VSS) / 2
rmid net1 mid 1g
cnet1 net1 VSS 1f
bint_gate int_gate VSS V = v(VDD, VSS) - v(net1, VSS)
binner inner_drive VSS V = {kit_move} * v(CLK, VSS) * v(int_gate, VSS) / v(VDD, VSS)
rinner inner_drive inner {kit_rint}
cinner inner VSS 10f
bout out_drive VSS V = v(inner, VSS)
rout out_drive GCLK {kit_rout}
bleak VDD VSS I = {kit_leak} + {kit_step} * (v(CLK, VSS) + v(GATE, VSS) + v(int_gate, VSS)) / v(VDD, VSS)
re GATE VSS {kit_re}
rc CLK VSS {kit_rc}
bclkb clkb VSS V = v(VDD, VSS) - v(CLK, VSS)
bclkbb clkbb VSS V = v(CLK, VSS)
bnet3 net3 VSS V = v(VDD, VSS) - v(CLK, VSS) * v(int_gate, VSS) / v(VDD, VSS)
.ends sg13g2_lgcp_1
