// prescale: a one-cycle tick every 2^14 cycles of clk counted from clr (or reset): two 7-bit
// halves with a registered carry, so no carry chain is longer than seven bits.
`default_nettype none
module prescale (
    input  wire  clk,
    input  wire  rst_n,
    input  wire  clr,
    output logic tick
);
    logic [6:0] lo, hi;
    logic       lo_top;   // lo is 127 in this cycle
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            lo <= 7'd0;  hi <= 7'd0;  lo_top <= 1'b0;  tick <= 1'b0;
        end else if (clr) begin
            lo <= 7'd0;  hi <= 7'd0;  lo_top <= 1'b0;  tick <= 1'b0;
        end else begin
            lo     <= lo + 7'd1;
            lo_top <= lo == 7'd126;
            if (lo_top) hi <= hi + 7'd1;
            tick   <= lo_top && hi == 7'd127;
        end
endmodule
`default_nettype wire
