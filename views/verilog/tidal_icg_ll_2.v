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
        (CLK => GCLK) = (0.192303, 0.183291);
        $setuphold(posedge CLK, E, 0.212814, -0.0677879);
        $width(posedge CLK, 0.320471);
        $width(negedge CLK, 0.599395);
    endspecify
endmodule
