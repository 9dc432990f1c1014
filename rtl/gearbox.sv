// gearbox: deser's 8-bit words at 250 MHz to 16-bit words at 125 MHz.
// deser launches q and err_s on its internal 250 MHz clock and clk125 toggles half a 250 MHz
// period later, so both clk125 edges fall about 2 ns from a q change (doc/notes/deser.md).
// The falling edge holds the earlier 8-bit word, the rising edge takes the later one:
//   word = {q at the rising edge, q at the falling edge}, bit 0 the earliest.
// err_s belongs to q2 of its own 8-bit word, so err[0] is the error decision of word bit 2
// (previous bit 1) and err[1] that of word bit 10 (previous bit 9).
`default_nettype none
module gearbox (
    input  wire         clk,
    input  wire         rst_n,
    input  wire  [7:0]  q,
    input  wire         err_s,
    output logic [15:0] word,
    output logic [1:0]  err,
    output logic        valid    // a whole word (both halves taken after reset) is in `word`
);
    logic [7:0] q_f;
    logic       e_f, have_f;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            q_f    <= 8'd0;
            e_f    <= 1'b0;
            have_f <= 1'b0;
        end else begin
            q_f    <= q;
            e_f    <= err_s;
            have_f <= 1'b1;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            word  <= 16'd0;
            err   <= 2'd0;
            valid <= 1'b0;
        end else begin
            word  <= {q, q_f};
            err   <= {err_s, e_f};
            valid <= have_f;
        end
endmodule
`default_nettype wire
