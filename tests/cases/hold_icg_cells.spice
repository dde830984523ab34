* ports only, both clock gates: the cases that use it stop before ngspice starts
.subckt tidal_icg_ll_2 CLK E GCLK VDD VSS
.ends
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
.ends
