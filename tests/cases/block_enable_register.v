// a register that loads d while en is high, written as plain RTL for
// Yosys's clockgate pass
module enable_register (input clk, input en, input [3:0] d, output reg [3:0] q);
    always @(posedge clk)
        if (en)
            q <= d;
endmodule
