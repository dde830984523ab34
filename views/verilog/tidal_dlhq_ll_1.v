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
        (D => Q) = (0.45861, 0.39923);
        (posedge GATE => (Q +: D)) = (0.394466, 0.386094);
        $setuphold(negedge GATE, D, 0.232117, -0.0989281);
        $width(posedge GATE, 0.393132);
    endspecify
endmodule
