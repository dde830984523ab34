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
        (D => Q) = (0.398976, 0.418842);
        (posedge GATE => (Q +: D)) = (0.509245, 0.459862);
        $setuphold(negedge GATE, D, 0.0933749, 0.227299);
        $width(posedge GATE, 0.369693);
    endspecify
endmodule
