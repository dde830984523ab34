* ports only: the reruns of these cases stop before ngspice starts
.subckt tidal_dlhq_ll_1 D GATE Q VDD VSS
.ends
