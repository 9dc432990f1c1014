// reset_tb: rx_ctrl's reset test (Icarus: iverilog -g2012, vvp).
// rst_n low with X on every other input for four clk125 cycles; every output bit is checked at
// both clock edges while reset is held. Then rst_n rises between edges with the inputs defined
// (the bus idle, q a changing pattern) and the outputs are checked at both edges of the next
// eight cycles. Prints the count of output bits that were X or Z at any check, and the count of
// output bits checked.
`timescale 1ns / 1ps
`default_nettype none
module reset_tb;
    logic        clk125 = 1'b0;
    logic        rst_n;
    logic [7:0]  q;
    logic        err_s;
    logic [4:0]  addr;
    logic [7:0]  wdata;
    logic        we;
    wire  [7:0]  rdata;
    wire  [15:0] word;
    wire         word_valid;
    wire  [7:0]  cae, cbe, cao, cbo, ce;
    wire  [2:0]  ctle_code;
    wire         cal_en, tx_idle_req, done, fail;

    rx_ctrl dut (
        .clk125(clk125), .rst_n(rst_n), .q(q), .err_s(err_s), .addr(addr), .wdata(wdata), .we(we),
        .rdata(rdata), .word(word), .word_valid(word_valid), .cae(cae), .cbe(cbe), .cao(cao),
        .cbo(cbo), .ce(ce), .ctle_code(ctle_code), .cal_en(cal_en), .tx_idle_req(tx_idle_req),
        .done(done), .fail(fail));

    always #4 clk125 = ~clk125;

    localparam int NOUT = 8 + 16 + 1 + 5 * 8 + 3 + 4;
    wire [NOUT-1:0] outs = {rdata, word, word_valid, cae, cbe, cao, cbo, ce, ctle_code,
                            cal_en, tx_idle_req, done, fail};
    logic [NOUT-1:0] bad;
    int checks;

    // the name of bit i of outs
    function automatic string bit_name(int i);
        string names[13] = '{"fail", "done", "tx_idle_req", "cal_en", "ctle_code", "ce", "cbo", "cao",
                             "cbe", "cae", "word_valid", "word", "rdata"};
        int widths[13] = '{1, 1, 1, 1, 3, 8, 8, 8, 8, 8, 1, 16, 8};
        int k = i;
        for (int n = 0; n < 13; n++) begin
            if (k < widths[n]) return (widths[n] == 1) ? names[n] : $sformatf("%s[%0d]", names[n], k);
            k -= widths[n];
        end
        return "?";
    endfunction

    task automatic check_outputs;
        for (int i = 0; i < NOUT; i++)
            if (outs[i] === 1'bx || outs[i] === 1'bz) bad[i] = 1'b1;
        checks++;
    endtask

    initial begin
        bad = '0;
        checks = 0;
        rst_n = 1'b0;
        q = 'x;  err_s = 1'bx;  addr = 'x;  wdata = 'x;  we = 1'bx;
        repeat (4) begin
            @(posedge clk125); #1 check_outputs();
            @(negedge clk125); #1 check_outputs();
        end
        #1 rst_n = 1'b1;
        q = 8'h5a;  err_s = 1'b0;  addr = 5'd1;  wdata = 8'd0;  we = 1'b0;
        repeat (8) begin
            @(posedge clk125); #1 check_outputs();
            q = ~q;  err_s = ~err_s;
            @(negedge clk125); #1 check_outputs();
        end
        $display("# reset test: %0d checks of %0d output bits", checks, NOUT);
        for (int i = 0; i < NOUT; i++)
            if (bad[i]) $display("# unknown: %s", bit_name(i));
        $display("unknown_outputs = %0d", $countones(bad));
        $display("outputs_checked = %0d", NOUT);
        $finish;
    end

    initial begin
        #10000;
        $display("reset test: no end after 10 us");
        $fatal(1);
    end
endmodule
`default_nettype wire
