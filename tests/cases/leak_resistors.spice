* resistors in place of the latch, so that each state draws V^2/R from its sources
.subckt tidal_dlhq_ll_1 D GATE Q VDD VSS
rd D VSS 1e12
rgate GATE VSS 2e12
rvdd VDD VSS 4e12
rq Q VDD 1e3
.ends
