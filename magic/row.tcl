# written by 'tclsh tidal.tcl template -write' and not edited
namespace eval ::row {
    variable site                 0.48
    variable height               3.78
    variable rail_width           0.44
    variable nwell_bottom         1.75
    variable nwell_top            4.17
    variable nwell_overhang       0.24
    variable psd_bottom           1.76
    variable psd_top              3.6
    variable psd_overhang         0.07
    variable tie_psd_bottom       -0.18
    variable tie_psd_top          0.18
    variable substrate_tie_bottom -0.15
    variable substrate_tie_top    0.15
    variable well_tie_bottom      3.63
    variable well_tie_top         3.93
    variable tie_contact          0.16
    variable tie_pitch            0.48
    variable tie_offset           0.16
    variable latch_nwell_bottom   1.595
}
