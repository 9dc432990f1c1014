// prbs_chk_tb: prbs_chk alone (Icarus: iverilog -g2012, vvp), one 16-bit word a clk125 cycle.
// The transmitter below is the recurrence itself (PRBS31 b[n] = b[n-28] ^ b[n-31], PRBS7
// b[n] = b[n-6] ^ b[n-7]), bit 0 of a word the earliest. Inputs change on the falling edge; a
// word is counted when the checker is locked at the rising edge that takes it. On every `checked`
// pulse the bench compares `errors` with the sum of the bits it flipped in the counted words, in
// order (a count one cycle behind its carry reads 256 low there). Cases:
//   lock31_two_words   PRBS31 locks after 2 words of fill and 2 matching words (32 predictions
//                      test all 31 register bits), not after 1
//   lock7_one_word     PRBS7 locks after 2 words of fill and 1 matching word
//   flip_loading       one bit flipped while loading, at each of the 64 bit positions of the
//                      first four words, then one bit after the lock: exactly 1 counted, the
//                      lock kept (a lock on one word takes a register whose s[19..30] were never
//                      tested, then counts 19 or 23 errors and is lost)
//   count_carry        40 locked words with 0..16 bits in error each, 318 in all: `errors` right
//                      at every `checked` pulse across the carry into bit 8
//   saturate           8,400 words with all 16 bits in error every other word (67,200 bits): the
//                      count stops at 65,535 and never wraps
// Prints "case NAME: pass|FAIL (why)" for each case, then prbs_chk_failures and prbs_chk_cases.
`timescale 1ns / 1ps
`default_nettype none
module prbs_chk_tb;
    logic        clk = 1'b0, rst_n = 1'b0, en = 1'b0, clr = 1'b0, sel31 = 1'b1, valid = 1'b0;
    logic [15:0] word = 16'd0;
    logic [7:0]  limit = 8'd255;      // no loss of lock from the count of errored words
    logic [3:0]  w_log2 = 4'd8;
    wire         locked, any, lost, checked;
    wire  [15:0] errors;

    prbs_chk dut (.clk(clk), .rst_n(rst_n), .en(en), .clr(clr), .sel31(sel31), .word(word),
                  .valid(valid), .limit(limit), .w_log2(w_log2), .locked(locked), .errors(errors),
                  .any(any), .lost(lost), .checked(checked));

    always #4 clk = ~clk;

    logic [30:0] tx;                  // the transmitter's last 31 bits, tx[0] the newest
    int          pend[$];             // bits in error of the counted words not yet checked
    int          acc, n_checked, n_bad;
    int          failures = 0, cases = 0;

    // at every checked pulse: errors against the sum so far (saturating at 65535)
    always @(negedge clk)
        if (checked) begin
            if (pend.size() == 0) n_bad++;
            else begin
                acc = acc + pend.pop_front();
                if (acc > 65535) acc = 65535;
                if (errors != acc[15:0]) n_bad++;
            end
            n_checked++;
        end

    task automatic report(input string name, input bit pass, input string why);
        cases++;
        if (!pass) failures++;
        $display("case %s: %s (%s)", name, pass ? "pass" : "FAIL", why);
    endtask

    // clear the checker and start the transmitter from seed
    task automatic begin_run(input bit s31, input logic [30:0] seed);
        @(negedge clk);
        valid = 1'b0;
        en = 1'b1;
        sel31 = s31;
        tx = seed;
        clr = 1'b1;
        @(negedge clk);
        clr = 1'b0;
        pend.delete();
        acc = 0;
        n_checked = 0;
        n_bad = 0;
    endtask

    // one word with the bits of flip inverted, driven for the next rising edge
    task automatic send(input logic [15:0] flip);
        logic b;
        int   n;
        for (int j = 0; j < 16; j++) begin
            b = sel31 ? (tx[27] ^ tx[30]) : (tx[5] ^ tx[6]);
            tx = {tx[29:0], b};
            word[j] = b ^ flip[j];
        end
        valid = 1'b1;
        n = 0;
        for (int j = 0; j < 16; j++) n += flip[j];
        if (locked) pend.push_back(n);
        @(negedge clk);
    endtask

    // no word for a few cycles: the pipeline drains
    task automatic drain;
        valid = 1'b0;
        repeat (5) @(negedge clk);
    endtask

    // clean words from a fresh start: the index of the word after which `locked` is first seen
    // (-1: not within 12 words)
    task automatic lock_word(input bit s31, input logic [30:0] seed, output int at);
        begin_run(s31, seed);
        at = -1;
        for (int w = 0; w < 12 && at < 0; w++) begin
            send(16'd0);
            if (locked) at = w;
        end
    endtask

    int lock_at, total, nflip;
    logic [15:0] f;
    string bad_pos;

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // PRBS31: locked first seen after word index 3 (fill 0, 1; matching 2, 3)
        lock_word(1'b1, 31'h5A5A5A5, lock_at);
        report("lock31_two_words", lock_at == 3,
               $sformatf("locked after word %0d, counted from 0 (fill 0 and 1, matching 2 and 3: 3)", lock_at));

        lock_word(1'b0, 31'h55, lock_at);
        report("lock7_one_word", lock_at == 2,
               $sformatf("locked after word %0d, counted from 0 (fill 0 and 1, matching 2: 2)", lock_at));

        // one bit in error at each position of the loading words, then one after the lock
        bad_pos = "";
        nflip = 0;
        for (int p = 0; p < 64; p++) begin
            begin_run(1'b1, 31'h1234567 + 31'(977 * p));
            for (int w = 0; w < 4; w++) send((w == p / 16) ? (16'd1 << (p % 16)) : 16'd0);
            for (int w = 0; w < 16 && !locked; w++) send(16'd0);
            if (locked) begin
                repeat (8) send(16'd0);
                send(16'd1 << 5);
                repeat (20) send(16'd0);
            end
            drain();
            if (!(locked && errors == 16'd1 && !lost && n_bad == 0)) begin
                nflip++;
                if (nflip <= 6) begin
                    bad_pos = {bad_pos, $sformatf(" word %0d bit %0d: %0d counted", p / 16, p % 16, errors)};
                    if (lost) bad_pos = {bad_pos, ", lost"};
                    if (!locked) bad_pos = {bad_pos, ", not locked"};
                    bad_pos = {bad_pos, ";"};
                end
            end
        end
        report("flip_loading", nflip == 0,
               $sformatf("64 positions, %0d not counted exactly once after the lock or not locked:%s",
                         nflip, bad_pos));

        // the count at every checked pulse across the carry into bit 8
        begin_run(1'b1, 31'h7654321);
        for (int w = 0; w < 16 && !locked; w++) send(16'd0);
        total = 0;
        for (int w = 0; w < 40; w++) begin
            nflip = (w * 7) % 17;
            f = 16'd0;
            for (int j = 0; j < nflip; j++) f[(3 * j + w) % 16] = 1'b1;
            total += nflip;
            send(f);
        end
        repeat (5) send(16'd0);
        drain();
        report("count_carry", locked && n_bad == 0 && errors == total && pend.size() == 0,
               $sformatf("%0d bits flipped in 40 words, %0d counted, %0d checked pulses, %0d of them with errors wrong",
                         total, errors, n_checked, n_bad));

        // saturation: 4,200 words of 16 errors
        begin_run(1'b1, 31'h0F0F0F0);
        for (int w = 0; w < 16 && !locked; w++) send(16'd0);
        for (int w = 0; w < 8400; w++) send((w % 2) ? 16'hFFFF : 16'd0);
        drain();
        report("saturate", locked && errors == 16'hFFFF && n_bad == 0,
               $sformatf("67,200 bits flipped, count %0d, %0d checked pulses with errors wrong", errors, n_bad));

        $display("prbs_chk_failures = %0d", failures);
        $display("prbs_chk_cases = %0d", cases);
        $finish;
    end
endmodule
`default_nettype wire
