// prbs_chk: self-synchronising checker of PRBS7 (x^7 + x^6 + 1, b[n] = b[n-6] ^ b[n-7]) or
// PRBS31 (x^31 + x^28 + 1, b[n] = b[n-28] ^ b[n-31]) on the 16-bit words, bit 0 the earliest.
// Loading: the history takes the received bits. A word matches when every bit of it equals the
// prediction from the bits received before it and the register (the last 7 or 31 bits) is not
// all zero (the all-zero register is a fixed point of the recurrence: a dead lane). PRBS7 locks
// on one matching word: its 16 predictions test all 7 register bits. PRBS31 locks on two
// matching words in a row: one word's 16 predictions test only s[0..18] of the 31, so a bit in
// error in s[19..30] would enter the free-running register unchecked; two words make 32
// predictions, which test all 31.
// Locked: the history runs free on its own predictions and every received bit that differs is
// counted once (16-bit saturating count). More than `limit` words with an error within a window
// of 2^w_log2 words drop it back to loading (lost).
// Pipeline: stage 1 predicts a word and takes its differences; stage 2 flags the word (any,
// window, relock) and counts its bits in error; stage 3 adds them to the count (one 16-bit
// saturating add), and `checked` pulses on the same edge: while it is high, `errors` and `any`
// hold every locked word up to this one.
`default_nettype none
module prbs_chk (
    input  wire         clk,
    input  wire         rst_n,
    input  wire         en,           // checking; low holds it in loading (the count is kept)
    input  wire         clr,          // one-cycle pulse: loading, count, any and lost to zero
    input  wire         sel31,        // 0 PRBS7, 1 PRBS31
    input  wire  [15:0] word,
    input  wire         valid,
    input  wire  [7:0]  limit,
    input  wire  [3:0]  w_log2,       // held to 1..8
    output logic        locked,
    output logic [15:0] errors,
    output logic        any,          // a bit in error since clr
    output logic        lost,
    output logic        checked       // a locked word is in `errors` and `any`
);
    logic [30:0] hist;                // hist[0] the newest bit
    logic [1:0]  fill;                // words loaded since loading began (2 fill 31 bits)
    logic        match1;              // loading, PRBS31: the last word matched
    logic [7:0]  wcnt, werr;          // words and errored words in this window
    logic [15:0] diff_q;              // stage 2: the differences of a locked word
    logic        dv_q;
    logic [4:0]  pop_q;               // stage 3: its bits in error
    logic        pv_q;
    logic [15:0] cnt;                 // the count, saturating at 65535

    // s[0..30]: the history, oldest first; s[31 + j]: word bit j, received or predicted
    logic [46:0] s_rx, s_fr;
    logic [15:0] p_rx, p_fr;          // predictions from received and from predicted bits
    always_comb begin
        for (int i = 0; i < 31; i++) begin
            s_rx[i] = hist[30 - i];
            s_fr[i] = hist[30 - i];
        end
        for (int j = 0; j < 16; j++) begin
            p_rx[j] = sel31 ? (s_rx[j + 3] ^ s_rx[j]) : (s_rx[j + 25] ^ s_rx[j + 24]);
            p_fr[j] = sel31 ? (s_fr[j + 3] ^ s_fr[j]) : (s_fr[j + 25] ^ s_fr[j + 24]);
            s_rx[31 + j] = word[j];
            s_fr[31 + j] = p_fr[j];
        end
    end

    logic [30:0] nh_rx, nh_fr;        // the history after this word
    always_comb
        for (int k = 0; k < 31; k++) begin
            nh_rx[k] = s_rx[46 - k];
            nh_fr[k] = s_fr[46 - k];
        end

    logic       nonzero, predicted, werr_word;
    logic [4:0] nerr;
    always_comb begin
        nonzero   = sel31 ? (|nh_rx) : (|nh_rx[6:0]);
        predicted = (fill == 2'd2) && (p_rx == word) && nonzero;
        werr_word = |diff_q;
        nerr = 5'd0;
        for (int j = 0; j < 16; j++) nerr = nerr + {4'd0, diff_q[j]};
    end

    // the window's last word count, registered (the window changes only through the bus)
    logic [3:0] wl;
    logic [7:0] wlast;
    logic [16:0] cnt_n;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            wl <= 4'd1;  wlast <= 8'd1;
        end else begin
            wl    <= (w_log2 < 4'd1) ? 4'd1 : ((w_log2 > 4'd8) ? 4'd8 : w_log2);
            wlast <= 8'((9'd1 << wl) - 9'd1);
        end
    always_comb cnt_n = {1'b0, cnt} + {12'd0, pop_q};

    assign errors = cnt;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hist <= 31'd0;  fill <= 2'd0;  match1 <= 1'b0;  locked <= 1'b0;  lost <= 1'b0;
            any <= 1'b0;  wcnt <= 8'd0;  werr <= 8'd0;  diff_q <= 16'd0;  dv_q <= 1'b0;
            pop_q <= 5'd0;  pv_q <= 1'b0;  checked <= 1'b0;  cnt <= 16'd0;
        end else if (clr || !en) begin
            locked <= 1'b0;  fill <= 2'd0;  match1 <= 1'b0;  dv_q <= 1'b0;  pv_q <= 1'b0;
            checked <= 1'b0;
            if (clr) begin
                lost <= 1'b0;  any <= 1'b0;  cnt <= 16'd0;
            end
        end else begin
            // stage 1: predict this word
            dv_q   <= valid && locked;
            diff_q <= p_fr ^ word;
            if (valid) begin
                if (!locked) begin
                    hist   <= nh_rx;
                    if (fill != 2'd2) fill <= fill + 2'd1;
                    match1 <= predicted;
                    locked <= predicted && (match1 || !sel31);
                    wcnt   <= 8'd0;
                    werr   <= 8'd0;
                end else begin
                    hist <= nh_fr;
                end
            end
            // stage 2: flag the word; the window; its bits in error
            pv_q  <= dv_q;
            pop_q <= nerr;
            if (dv_q) begin
                if (werr_word) any <= 1'b1;
                if (locked) begin
                    if (werr_word && werr == limit) begin
                        locked <= 1'b0;
                        lost   <= 1'b1;
                        fill   <= 2'd0;
                        match1 <= 1'b0;
                    end else if (wcnt == wlast) begin
                        wcnt <= 8'd0;
                        werr <= 8'd0;
                    end else begin
                        wcnt <= wcnt + 8'd1;
                        if (werr_word) werr <= werr + 8'd1;
                    end
                end
            end
            // stage 3: the count, and `checked` with it
            checked <= pv_q;
            if (pv_q) cnt <= cnt_n[16] ? 16'hFFFF : cnt_n[15:0];
        end
endmodule
`default_nettype wire
