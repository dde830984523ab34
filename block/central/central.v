// The central block: the library's central cells beside kit logic, as a
// block team would use them. Every latch here is inferred, and the
// library's latch map turns it into tidal_dlhq_ll_1. The clock gate is the
// flow's OPENROAD_CLKGATE, which the library's clock-gate map turns into
// tidal_icg_ll_2.
module central (
    input        clk,
    input        en,
    input        rst_n,
    output [3:0] q,
    input        load,
    input  [3:0] d,
    output [3:0] ql,
    input  [7:0] a,
    input  [7:0] b,
    output [7:0] y
);

    // a counter whose clock runs only in the cycles that en enables
    wire clk_gated;
    OPENROAD_CLKGATE gate (
        .CK(clk),
        .E(en),
        .GCK(clk_gated)
    );

    reg [3:0] count;
    always @(posedge clk_gated or negedge rst_n)
        if (!rst_n)
            count <= 4'd0;
        else
            count <= count + 4'd1;
    assign q = count;

    // four latches that hold d while load is low
    reg [3:0] held;
    always @*
        if (load)
            held = d;
    assign ql = held;

    // a two-phase pipeline on clk: the operands are taken while clk is
    // high, their product while clk is low, and the folded product while
    // clk is high again
    reg [7:0] a_high, b_high;
    always @*
        if (clk) begin
            a_high = a;
            b_high = b;
        end

    wire [15:0] product = a_high * b_high;
    reg [15:0] product_low;
    always @*
        if (!clk)
            product_low = product;

    wire [7:0] folded = (product_low[15:8] ^ {product_low[6:0], product_low[7]})
                        + product_low[7:0];
    reg [7:0] folded_high;
    always @*
        if (clk)
            folded_high = folded;
    assign y = folded_high;

endmodule
