// written by tclsh tidal.tcl char -corner tt,ss tidal_icg_ll_2
`timescale 1ns/1ps

module tidal_icg_ll_2 (CLK, E, GCLK);
    input CLK;
    input E;
    output GCLK;

    reg IQ;
    wire IQN = ~IQ;

    always @(CLK or E)
        if (~CLK)
            IQ <= E;

    assign GCLK = CLK & IQ;

    specify
        (CLK => GCLK) = (0.19214, 0.183323);
        $setuphold(posedge CLK, E, 0.214157, -0.0826236);
        $width(posedge CLK, 0.320471);
        $width(negedge CLK, 0.599395);
    endspecify
endmodule
