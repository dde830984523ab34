// the netlist with clock gates, with one clock-tree buffer connected by
// position
module gated (clk,
    en,
    d,
    q);
 input clk;
 input en;
 input d;
 output [5:0] q;

 wire clk_gated;
 wire clknet_0_clk_gated;
 wire clknet_1_0__leaf_clk_gated;
 wire clknet_1_1__leaf_clk_gated;
 wire clk_kit;
 wire net1;

 tidal_icg_ll_2 \gate.gate  (.CLK(clk),
    .E(en),
    .GCLK(clk_gated));
 sg13g2_buf_8 clkbuf_0_clk_gated (.A(clk_gated),
    .X(clknet_0_clk_gated));
 sg13g2_buf_8 clkbuf_1_0__f_clk_gated (.A(clknet_0_clk_gated),
    .X(clknet_1_0__leaf_clk_gated));
 sg13g2_buf_8 clkbuf_1_1__f_clk_gated (clknet_0_clk_gated,
    clknet_1_1__leaf_clk_gated);
 sg13g2_dfrbpq_1 \count[0]$_DFF_PN0_  (.CLK(clknet_1_0__leaf_clk_gated),
    .D(net1),
    .Q(q[0]),
    .RESET_B(en));
 sg13g2_dfrbpq_1 \count[1]$_DFF_PN0_  (.CLK(clknet_1_0__leaf_clk_gated),
    .D(net1),
    .Q(q[1]),
    .RESET_B(en));
 sg13g2_dfrbpq_1 \count[2]$_DFF_PN0_  (.CLK(clknet_1_1__leaf_clk_gated),
    .D(net1),
    .Q(q[2]),
    .RESET_B(en));

 /* the kit's gate and its flip-flop */
 sg13g2_lgcp_1 kit_gate (.CLK(clk),
    .GATE(en),
    .GCLK(clk_kit));
 sg13g2_dfrbpq_1 kit_flop (.CLK(clk_kit),
    .D(net1),
    .Q(q[3]),
    .RESET_B(en));

 /* an ungated flip-flop, one with a gated clock on D only, and a latch
    open on a gated clock */
 sg13g2_dfrbpq_1 plain (.CLK(clk),
    .D(net1),
    .Q(q[4]),
    .RESET_B(en));
 sg13g2_dfrbpq_1 data (.CLK(clk),
    .D(clknet_1_1__leaf_clk_gated),
    .Q(q[5]),
    .RESET_B(en));
 tidal_dlhq_ll_1 held (.D(net1),
    .GATE(clknet_1_1__leaf_clk_gated),
    .Q());
 sg13g2_dlhq_1 kit_held (.D(net1),
    .GATE(clk),
    .Q());
 sg13g2_buf_1 input1 (.A(d),
    .X(net1));
endmodule
