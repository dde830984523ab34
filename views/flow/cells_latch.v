// Yosys latch map of the tidalclock library for OpenROAD-flow-scripts on
// ihp-sg13g2: set it with `override export LATCH_MAP_FILE`, since the
// platform's configuration assigns its own map after the design's.

// a latch open while E is high
module \$_DLATCH_P_ (input E, input D, output Q);
    tidal_dlhq_ll_1 _TECHMAP_REPLACE_ (
        .D(D),
        .GATE(E),
        .Q(Q)
    );
endmodule

// a latch open while E is low: the library's latch behind a kit inverter,
// until the library's own tidal_dllq_ll_1 is drawn
module \$_DLATCH_N_ (input E, input D, output Q);
    wire gate;
    sg13g2_inv_1 gate_inverter (
        .A(E),
        .Y(gate)
    );
    tidal_dlhq_ll_1 _TECHMAP_REPLACE_ (
        .D(D),
        .GATE(gate),
        .Q(Q)
    );
endmodule
