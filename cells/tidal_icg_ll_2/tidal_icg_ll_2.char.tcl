# characterisation recipe of tidal_icg_ll_2, read by tclsh tidal.tcl char
kind clock_gate
pins {CLK input E input GCLK output}
storage {kind clock_gate clock CLK enable E}
clock CLK
data E
output GCLK
arcs {
    {pin GCLK related CLK type combinational sense positive_unate}
}
slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
constraint_slews {0.0186 0.51636 1.263 2.5074}
pulse_slews {0.0186 2.5074}
max_capacitance 0.3
settle {base_ns 2 per_pf_ns 80}
search {resolution_ps 0.2 fraction 0.05 first_step_ps 20 most_steps 16 pushout 0.10 glitch 0.10 guess_ps 50}
# nets with a level in every state, named as signoff extract keeps them; IQ is
# the latched enable, which GCLK shows only while CLK is high
leakage {nodes {sb !IQ s IQ cb !CLK nc !GCLK} kit_nodes {int_GATE IQ net1 !IQ CLKB !CLK CLKBB CLK net3 !GCLK} kit_pins {E GATE}}
