* ports only: the reruns of these cases stop before ngspice starts
.subckt tidal_icg_ll_2 CLK E GCLK VDD VSS
.ends
