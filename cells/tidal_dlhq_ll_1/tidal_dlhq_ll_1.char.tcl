# characterisation recipe of tidal_dlhq_ll_1, read by tclsh tidal.tcl char
kind latch
pins {D input GATE input Q output}
storage {kind latch enable GATE data_in D}
clock GATE
data D
output Q
arcs {
    {pin Q related D type combinational sense positive_unate}
    {pin Q related GATE type rising_edge sense non_unate}
}
slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
constraint_slews {0.0186 0.51636 1.263 2.5074}
pulse_slews {0.0186 2.5074}
max_capacitance 0.3
settle {base_ns 2 per_pf_ns 80}
search {resolution_ps 0.2 fraction 0.05 first_step_ps 20 most_steps 16 pushout 0.10 glitch 0.10 guess_ps 50}
# nets with a level in every state, named as signoff extract keeps them, for the
# leakage nodesets; the storage nets alone leave the solver to gmin stepping
leakage {nodes {s !Q sb Q dn !D gb !GATE g GATE} kit_nodes {qint Q qint_b !Q Db !D GATE_B !GATE GATE_BB GATE}}
