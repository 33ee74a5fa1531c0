// Clock gate pattern

// Take the name and pins of sg13g2_lgcp_1, whose function is a latch open while CLK is low
// ANDed with CLK, so that each match becomes that cell.
module sg13g2_lgcp_1 (input CLK, input GATE, output GCLK);
    reg enable;

    always @*
        if (!CLK) enable = GATE;

    assign GCLK = CLK & enable;
endmodule
