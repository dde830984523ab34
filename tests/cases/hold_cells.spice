* ports only, both cells: the cases that use it stop before ngspice starts
.subckt tidal_dlhq_ll_1 D GATE Q VDD VSS
.ends
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
.ends
