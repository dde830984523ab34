// Clock-gate map of the tidalclock library for OpenROAD-flow-scripts on
// ihp-sg13g2: set it with `override export CLKGATE_MAP_FILE`. The gate is
// instantiated with no `ifdef`, so a design that reads this map always gets
// tidal_icg_ll_2; the platform's own map gives a plain wire unless
// OPENROAD_CLKGATE is defined.
module OPENROAD_CLKGATE (CK, E, GCK);
    input CK;
    input E;
    output GCK;

    tidal_icg_ll_2 gate (
        .CLK(CK),
        .E(E),
        .GCLK(GCK)
    );
endmodule
