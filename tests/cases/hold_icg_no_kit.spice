* ports only, the clock gate without its kit neighbour
.subckt tidal_icg_ll_2 CLK E GCLK VDD VSS
.ends
