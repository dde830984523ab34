// one latch open while the enable is high and one open while it is low
module latches (input en, input d, output reg q_high, output reg q_low);
    always @*
        if (en)
            q_high = d;
    always @*
        if (!en)
            q_low = d;
endmodule
