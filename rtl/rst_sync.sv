// rst_sync: the logic's reset, asserted asynchronously with rst_n_in and released on the
// second rising clk edge after rst_n_in rises (two flops, so a release near an edge cannot
// leave part of the logic in reset and part out of it).
`default_nettype none
module rst_sync (
    input  wire  clk,
    input  wire  rst_n_in,   // the pin, asynchronous
    output logic rst_n       // to every flop of rx_ctrl
);
    logic s1;
    always_ff @(posedge clk or negedge rst_n_in)
        if (!rst_n_in) begin
            s1    <= 1'b0;
            rst_n <= 1'b0;
        end else begin
            s1    <= 1'b1;
            rst_n <= s1;
        end
endmodule
`default_nettype wire
