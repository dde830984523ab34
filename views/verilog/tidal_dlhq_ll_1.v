// written by tclsh tidal.tcl char -corner tt,ss tidal_dlhq_ll_1
`timescale 1ns/1ps

module tidal_dlhq_ll_1 (D, GATE, Q);
    input D;
    input GATE;
    output Q;

    reg IQ;
    wire IQN = ~IQ;

    always @(D or GATE)
        if (GATE)
            IQ <= D;

    assign Q = IQ;

    specify
        (D => Q) = (0.398977, 0.418621);
        (posedge GATE => (Q +: D)) = (0.509324, 0.459781);
        $setuphold(negedge GATE, D, 0.088125, 0.221575);
        $width(posedge GATE, 0.26059);
    endspecify
endmodule
