// a register whose clock is gated through the flow's OPENROAD_CLKGATE, as
// OpenROAD-flow-scripts designs do; tidal_icg_ll_2 is a black box here
module gated (input clk, input en, input d, output reg q);
    wire gclk;
    OPENROAD_CLKGATE gate (.CK(clk), .E(en), .GCK(gclk));
    always @(posedge gclk)
        q <= d;
endmodule

(* blackbox *)
module tidal_icg_ll_2 (input CLK, input E, output GCLK);
endmodule
