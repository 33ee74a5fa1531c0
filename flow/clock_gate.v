// Clock gate pattern
// A latch open while CLK is low, ANDed with CLK: the function of sg13g2_lgcp_1,
// whose name and pins this pattern takes, so that each match becomes that cell.
module sg13g2_lgcp_1 (input CLK, input GATE, output GCLK);
    reg enable;

    always @*
        if (!CLK) enable = GATE;

    assign GCLK = CLK & enable;
endmodule
