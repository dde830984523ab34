* behavioural stand-ins for the compare bench's tests, with its storage nets
*
* The including deck sets every parameter, prefixed tidal_ or kit_. rint and rout
* give the delay through a 10 fF inner node and into the load, leak and step the
* supply current by state, rd a resistor from D to VSS, keep the keeper's
* conductance and move the gain from the storage node to Q. The buffered D and GATE
* nets are ideal, only so that the bench's nodesets find them.

.subckt tidal_dlhq_ll_1 D GATE Q VDD VSS
bpass VSS sb I = 1m * 0.5 * (1 + tanh(1000 * (v(GATE, VSS) / v(VDD, VSS) - 0.5))) * (v(D, VSS) - v(sb, VSS))
bkeep VSS sb I = {tidal_keep} * (v(VDD, VSS) * 0.5 * (1 + tanh(20 * (v(sb, VSS) / v(VDD, VSS) - 0.5))) - v(sb, VSS))
bmid mid VSS V = v(VDD, VSS) / 2
rmid sb mid 1g
csb sb VSS 1f
bs s VSS V = v(VDD, VSS) - v(sb, VSS)
binner inner_drive VSS V = {tidal_move} * v(sb, VSS)
rinner inner_drive inner {tidal_rint}
cinner inner VSS 10f
bout out_drive VSS V = v(inner, VSS)
rout out_drive Q {tidal_rout}
bleak VDD VSS I = {tidal_leak} + {tidal_step} * (v(D, VSS) + v(GATE, VSS) + v(sb, VSS)) / v(VDD, VSS)
rd D VSS {tidal_rd}
bdn dn VSS V = v(VDD, VSS) - v(D, VSS)
bgb gb VSS V = v(VDD, VSS) - v(GATE, VSS)
bg g VSS V = v(GATE, VSS)
.ends tidal_dlhq_ll_1

.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
bpass VSS qint I = 1m * 0.5 * (1 + tanh(1000 * (v(GATE, VSS) / v(VDD, VSS) - 0.5))) * (v(D, VSS) - v(qint, VSS))
bkeep VSS qint I = {kit_keep} * (v(VDD, VSS) * 0.5 * (1 + tanh(20 * (v(qint, VSS) / v(VDD, VSS) - 0.5))) - v(qint, VSS))
bmid mid VSS V = v(VDD, VSS) / 2
rmid qint mid 1g
cqint qint VSS 1f
bqint_b qint_b VSS V = v(VDD, VSS) - v(qint, VSS)
binner inner_drive VSS V = {kit_move} * v(qint, VSS)
rinner inner_drive inner {kit_rint}
cinner inner VSS 10f
bout out_drive VSS V = v(inner, VSS)
rout out_drive Q {kit_rout}
bleak VDD VSS I = {kit_leak} + {kit_step} * (v(D, VSS) + v(GATE, VSS) + v(qint, VSS)) / v(VDD, VSS)
rd D VSS {kit_rd}
bdb db VSS V = v(VDD, VSS) - v(D, VSS)
bgate_b gate_b VSS V = v(VDD, VSS) - v(GATE, VSS)
bgate_bb gate_bb VSS V = v(GATE, VSS)
.ends sg13g2_dlhq_1
