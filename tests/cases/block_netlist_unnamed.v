// a routed netlist in the form that the flow writes, cut down
module small (clk,
    d,
    q);
 (* src = "small.v:2.11-2.14" *) input clk;
 input d;
 output q;

 wire net1;
 wire \held[0] ;
 wire _1_;

 /* the latch and its output buffer */
 tidal_dlhq_ll_1 \held[0]$_DLATCH_P_  (.D(net1),
    .GATE(clk),
    .Q(\held[0] ));
 sg13g2_buf_1 output2 (.A(\held[0] ),
    .X(q));
 sg13g2_buf_1 input1 (.A(d),
    .X(net1));
 tidal_dlhq_ll_1 second (.D(net1),
    .GATE(clk),
    .Q(_1_));
 sg13g2_inv_1 (.A(_1_),
    .Y());
 sg13g2_dlhq_1 kit (.D(net1),
    .GATE(clk),
    .Q());
endmodule
