// lms: pattern-filtered sign-sign LMS of the error slicer's code, and h1 for the data codes.
//
// The error slicer decides e = (y > thr_E(ce)) on the bit of word bit 2 (previous bit 1) and
// of word bit 10 (previous bit 9). The samples are taken on a schedule that the data never
// moves: an attempt every settle + 0..3 cycles (a free-running LFSR, x^15 + x^14 + 1, draws the
// extra cycles) takes both samples of one word, and each sample that matches the block's
// pattern is an update (both at the same ce; when one update is left in the block, the LFSR
// picks which). A schedule that looked on until a sample matched would choose
// samples by the bits of others, and the PRBS7 recurrence (b[n] = b[n-6] ^ b[n-7]) ties those to
// the chosen sample's ISI: the levels came out 1 to 2 codes off (doc/notes/logic.md). Two levels
// are tracked in turn, each for a block of M updates while ce holds that level:
//   L++ : the bit and the one before it both 1   (y = h0 + h1 + rest)
//   L-+ : the bit 1, the one before it 0         (y = h0 - h1 + rest)
// An update on a matching sample moves ce one error code up when e = 1 and down when e = 0,
// so ce settles at the median of y over that pattern; the settle time after each change of ce
// is part of every attempt's wait. A level is the mean of ce over the updates of the last half
// of its block (ce after an attempt counted once for each of its updates there).
// Levels are kept with four fractional bits (q4); from the second pair of blocks on, a level is
// the mean of its last two blocks. After every pair of blocks
//   h1 (data codes) = round((L++ - L-+) x R / 128),  R = error step / data step x 64,
// and the data codes become A = trim_A + h1, B = trim_B - h1 for each phase, so the pattern
// filter works on DFE-corrected decisions. After K blocks, an alignment check: ce at trim_E
// (0 V, the middle of the eye), err_s must agree with the decided bit it is paired with on at
// least 48 of 64 samples (about all of them when err_s belongs to that bit, about half when it
// belongs to another). A data code beyond a rail is clamped there and flagged ("clipped", flags
// bit 1, review X3). ADAPT fails when ce would pass -128 / +127 ("saturated": the error slicer
// cannot reach the level), when the alignment check fails ("err_s alignment"), or when
// (L++ - trim_E) + (L-+ - trim_E), 2 h0 in error codes, is not above the h0 floor ("h0 floor":
// no signal at the error slicer).
// Before the first block ce sits at trim_E + floor / 2 until 16 ones of the data have e = 1:
// the far end has started to send.
// Arithmetic is spread over cycles between samples (no sample is taken then): each word's
// pattern match is registered before the update uses it; the block's sum takes each ce a cycle
// after the update, its high part the low part's carry a cycle later; the mean (S_MEAN, S_SHIFT,
// S_LEVEL, S_AVG), L++ - L-+ (S_DIFF, S_DIFF2), the product by R (S_H1, one bit of R a cycle), its rounding
// (S_ROUND), the codes' sums (S_APPLY) and their saturation (S_NEXT) each have their own cycle.
`default_nettype none
module lms (
    input  wire         clk,
    input  wire         rst_n,
    input  wire         run,          // high while train_seq is in ADAPT; low stops (codes held)
    input  wire         start,        // one-cycle pulse
    input  wire  [3:0]  bits,         // word bits {10, 9, 2, 1}: the two sampled bits and those before
    input  wire  [1:0]  err,
    input  wire         valid,
    input  wire  [39:0] trims,        // {trim_E, trim_B_O, trim_A_O, trim_B_E, trim_A_E}
    input  wire  [7:0]  settle,       // cycles after a code change before a sample is taken
    input  wire  [3:0]  m_log2,       // M = 2^m_log2 updates a block, held to 2..11
    input  wire  [7:0]  k_blocks,     // K blocks, held to an even number, at least 2
    input  wire  [7:0]  ratio,        // R
    input  wire  [7:0]  h0_floor,     // error codes
    output logic [39:0] codes,        // {ce, cbo, cao, cbe, cae}
    output logic [7:0]  h1,           // signed, data codes
    output logic [7:0]  lpp_code,     // L++ to the nearest error code
    output logic [7:0]  lmp_code,     // L-+
    output logic [11:0] lpp,          // L++ as used: q4 (four fractional bits), error codes, signed
    output logic [11:0] lmp,          // L-+
    output logic        done,         // finished (passed or failed) since the last start
    output logic        sat_fail,     // the error slicer's level pinned at an end: ADAPT fails
    output logic        clipped,      // a data code clamped at a rail: flagged, not failed (X3)
    output logic        floor_fail,
    output logic        align_fail
);
    localparam logic [3:0] S_IDLE = 4'd0, S_WAIT = 4'd1, S_PAT = 4'd2, S_SAMPLE = 4'd3,
                           S_MEAN = 4'd4, S_SHIFT = 4'd5, S_LEVEL = 4'd6, S_DIFF = 4'd7,
                           S_H1 = 4'd8, S_ROUND = 4'd9, S_APPLY = 4'd10, S_NEXT = 4'd11,
                           S_ALIGN = 4'd12, S_END = 4'd13, S_DIFF2 = 4'd14, S_AVG = 4'd15;
    localparam logic [6:0] ALIGN_N = 7'd64, ALIGN_MIN = 7'd48;

    logic [3:0]         st;
    logic [1:0]         next;         // where the wait leads: 0 S_SAMPLE, 1 S_PAT, 2 S_ALIGN
    logic [1:0]         agree_q;      // the last word's samples that agree with their bits
    logic [6:0]         al_n, al_ok;  // samples and agreements of the alignment check
    logic [4:0]         pat_n;
    logic               sel_pp;       // the level of this block: 1 L++, 0 L-+
    logic [11:0]        n;            // updates in this block
    logic [8:0]         sum_lo;       // ce over the last half of the block: {sum_hi, sum_lo}
    logic signed [8:0]  sum_hi;
    logic [1:0]         sum_add;      // add ce this many times to sum on this cycle
    logic               sum_c, sum_s; // sum_lo's carry and ce's sign, for sum_hi a cycle later
    logic [1:0]         hit_q, e_q;   // the last word's samples that match, and their decisions
    logic [7:0]         r_sh;         // R, shifted one bit a cycle in S_H1
    logic [14:0]        lfsr;         // the wait's dither
    logic [7:0]         blocks;
    logic [7:0]         wait_n;
    logic signed [7:0]  ce;
    logic signed [7:0]  cae, cbe, cao, cbo;
    logic signed [12:0] dl;           // L++ - L-+ (q4)
    logic signed [22:0] prod;         // the mean's scaled sum, then dl x R
    logic [2:0]         mbit;
    logic signed [9:0]  h1w;          // round(dl x R / 2048), before the 8-bit register
    logic               code_sat;     // a data code of this h1 saturated
    logic signed [8:0]  a_e_s, b_e_s, a_o_s, b_o_s;   // trim +- h1 before saturation
    logic [7:0]         dl_lo;        // L++ - L-+, its low seven bits and their borrow (S_DIFF)
    logic               floor_ok;     // two_h0 above the floor (registered each cycle)
    logic [11:0]        lpp_b, lmp_b; // the last block's mean of each level (q4)
    logic [11:0]        mean_q;       // this block's mean (q4), registered before the average
    logic signed [14:0] two_h0;       // (L++ - trim_E) + (L-+ - trim_E), q4, registered

    // M, K held to their ranges, registered (they change only through the bus)
    logic [3:0]  ml;
    logic [11:0] m_full, m_half;
    logic [7:0]  k_all;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ml <= 4'd2;  m_full <= 12'd4;  m_half <= 12'd2;  k_all <= 8'd2;
        end else begin
            ml     <= (m_log2 < 4'd2) ? 4'd2 : ((m_log2 > 4'd11) ? 4'd11 : m_log2);
            m_full <= 12'd1 << ml;
            m_half <= 12'd1 << (ml - 4'd1);
            k_all  <= (k_blocks < 8'd2) ? 8'd2 : {k_blocks[7:1], 1'b0};
        end

    logic signed [7:0] trim_e;
    assign trim_e = trims[39:32];

    function automatic logic signed [7:0] sat8(input logic signed [10:0] v);
        if (v > 11'sd127) return 8'sd127;
        else if (v < -11'sd128) return -8'sd128;
        else return v[7:0];
    endfunction
    function automatic logic is_sat(input logic signed [10:0] v);
        return (v > 11'sd127) || (v < -11'sd128);
    endfunction
    // the mean of two q4 levels, rounded
    function automatic logic [11:0] lvl_avg(input logic [11:0] a, input logic [11:0] b);
        logic signed [12:0] t;
        t = $signed({a[11], a}) + $signed({b[11], b}) + 13'sd1;
        return 12'(t >>> 1);
    endfunction
    // a q4 level to the nearest code
    function automatic logic signed [7:0] lvl_code(input logic [11:0] l);
        logic signed [12:0] r;
        r = $signed({l[11], l}) + 13'sd8;
        return sat8(11'(r >>> 4));
    endfunction

    // the samples of this word that match the block's pattern
    logic [1:0] hit;
    always_comb hit = {bits[3] && (bits[2] == sel_pp), bits[1] && (bits[0] == sel_pp)};

    // what an attempt may need, taken in the cycles before it (ce and n change only on an
    // attempt, and the wait between attempts is longer than one cycle)
    logic signed [7:0]  ce_p1, ce_p2, ce_m1, ce_m2;
    logic               ce_top1, ce_top2, ce_bot1, ce_bot2;   // ce + 1, + 2, - 1, - 2 out of range
    logic [11:0]        n_p1, n_p2;
    logic               one_left, full1, full2, half0, half1; // n = M - 1; n + 1, n + 2 = M;
    always_ff @(posedge clk or negedge rst_n)                 // n >= M/2; n + 2 > M/2
        if (!rst_n) begin
            ce_p1 <= 8'sd0;  ce_p2 <= 8'sd0;  ce_m1 <= 8'sd0;  ce_m2 <= 8'sd0;
            ce_top1 <= 1'b0;  ce_top2 <= 1'b0;  ce_bot1 <= 1'b0;  ce_bot2 <= 1'b0;
            n_p1 <= 12'd0;  n_p2 <= 12'd0;
            one_left <= 1'b0;  full1 <= 1'b0;  full2 <= 1'b0;  half0 <= 1'b0;  half1 <= 1'b0;
        end else begin
            ce_p1 <= ce + 8'sd1;  ce_p2 <= ce + 8'sd2;  ce_m1 <= ce - 8'sd1;  ce_m2 <= ce - 8'sd2;
            ce_top1 <= ce == 8'sd127;
            ce_top2 <= ce >= 8'sd126;
            ce_bot1 <= ce == -8'sd128;
            ce_bot2 <= ce <= -8'sd127;
            n_p1 <= n + 12'd1;
            n_p2 <= n + 12'd2;
            one_left <= n == m_full - 12'd1;
            full1 <= n + 12'd1 == m_full;
            full2 <= n + 12'd2 == m_full;
            half0 <= n >= m_half;
            half1 <= n + 12'd1 >= m_half;
        end

    // an attempt's updates (from the registered match of the last word): both matching samples,
    // or, with one update left in the block, the one the LFSR picks
    logic [1:0]        use_s;
    logic [1:0]        nused, wsum;
    logic signed [2:0] delta;
    logic signed [7:0] ce_n;
    logic              pinned, last;
    logic [11:0]       n_n;
    always_comb begin
        use_s = hit_q;
        if (hit_q == 2'b11 && one_left) use_s = lfsr[2] ? 2'b10 : 2'b01;
        nused = {1'b0, use_s[0]} + {1'b0, use_s[1]};
        delta = (use_s[0] ? (e_q[0] ? 3'sd1 : -3'sd1) : 3'sd0)
              + (use_s[1] ? (e_q[1] ? 3'sd1 : -3'sd1) : 3'sd0);
        case (delta)
            3'sd2:   begin ce_n = ce_p2;  pinned = ce_top2; end
            3'sd1:   begin ce_n = ce_p1;  pinned = ce_top1; end
            -3'sd1:  begin ce_n = ce_m1;  pinned = ce_bot1; end
            -3'sd2:  begin ce_n = ce_m2;  pinned = ce_bot2; end
            default: begin ce_n = ce;     pinned = 1'b0;    end
        endcase
        n_n  = (nused == 2'd2) ? n_p2 : n_p1;
        last = (nused == 2'd2) ? full2 : full1;
        // the updates of this attempt past the first half of the block
        if (half0) wsum = nused;
        else if (nused == 2'd2 && half1) wsum = 2'd1;
        else wsum = 2'd0;
    end

    // the mean: round(sum x 16 / (M / 2)) = (sum x 32 + M / 2) >> log2 M; the sum lies in
    // -131072..130048 (at most 1024 codes), which {sum_hi, sum_lo} (18 bits, signed) holds
    logic signed [17:0] sum;
    logic signed [22:0] sum32;
    logic [11:0]        mean_w;
    always_comb begin
        sum    = {sum_hi, sum_lo};
        sum32  = $signed({sum, 5'd0}) + $signed({11'd0, m_half});
        mean_w = 12'(prod >>> ml);
    end

    // dl x R by shift and add: one bit of R a cycle, added at the top and halved
    logic signed [22:0] prod_n;
    always_comb prod_n = (prod + (r_sh[0] ? 23'($signed({dl, 8'd0})) : 23'sd0)) >>> 1;

    // the data codes of this h1: h1 held to -128..127 (beyond, every code saturates anyway)
    logic signed [7:0] h1s;
    always_comb h1s = sat8(11'(h1w));

    assign codes    = {ce, cbo, cao, cbe, cae};
    assign lpp_code = lvl_code(lpp);
    assign lmp_code = lvl_code(lmp);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            st <= S_IDLE;  next <= 2'd0;  agree_q <= 2'd0;  al_n <= 7'd0;
            al_ok <= 7'd0;  pat_n <= 5'd0;  sel_pp <= 1'b1;
            n <= 12'd0;  sum_lo <= 9'd0;  sum_hi <= 9'sd0;  sum_add <= 2'd0;  sum_c <= 1'b0;
            sum_s <= 1'b0;  hit_q <= 2'd0;  e_q <= 2'd0;  r_sh <= 8'd0;  lfsr <= 15'h7FFF;
            a_e_s <= 9'sd0;  b_e_s <= 9'sd0;  a_o_s <= 9'sd0;  b_o_s <= 9'sd0;
            blocks <= 8'd0;  wait_n <= 8'd0;
            ce <= 8'sd0;  cae <= 8'sd0;  cbe <= 8'sd0;  cao <= 8'sd0;  cbo <= 8'sd0;
            dl <= 13'sd0;  dl_lo <= 8'd0;  floor_ok <= 1'b0;  prod <= 23'sd0;  mbit <= 3'd0;  h1w <= 10'sd0;  code_sat <= 1'b0;
            two_h0 <= 15'sd0;  h1 <= 8'd0;  lpp <= 12'd0;  lmp <= 12'd0;
            lpp_b <= 12'd0;  lmp_b <= 12'd0;  mean_q <= 12'd0;
            done <= 1'b0;  sat_fail <= 1'b0;  clipped <= 1'b0;  floor_fail <= 1'b0;  align_fail <= 1'b0;
        end else begin
            two_h0 <= $signed({{3{lpp[11]}}, lpp}) + $signed({{3{lmp[11]}}, lmp})
                      - $signed({{2{trim_e[7]}}, trim_e, 5'd0});
            floor_ok <= two_h0 > $signed({3'd0, h0_floor, 4'd0});
            lfsr    <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
            hit_q   <= valid ? hit : 2'd0;
            e_q     <= err;
            agree_q <= {1'b0, valid && err[0] == bits[1]} + {1'b0, valid && err[1] == bits[3]};
            sum_add <= 2'd0;
            sum_c   <= 1'b0;
            sum_s   <= 1'b0;
            if (sum_add != 2'd0) begin
                // ce or 2 ce as nine bits, two's complement; its sign goes to sum_hi with the carry
                {sum_c, sum_lo} <= {1'b0, sum_lo} + {1'b0, (sum_add == 2'd2) ? {ce, 1'b0} : {ce[7], ce}};
                sum_s           <= ce[7];
            end
            if (sum_c || sum_s) sum_hi <= sum_hi + 9'(sum_c) - 9'(sum_s);
            if (!run) begin
                st <= S_IDLE;
            end else if (start) begin
                // data codes at their trims (h1 = 0), ce at the pattern's detection level
                cae <= signed'(trims[7:0]);    cbe <= signed'(trims[15:8]);
                cao <= signed'(trims[23:16]);  cbo <= signed'(trims[31:24]);
                ce  <= sat8(11'(trim_e) + $signed({4'd0, h0_floor[7:1]}));
                lpp <= {trim_e, 4'd0};
                lmp <= {trim_e, 4'd0};
                h1w <= 10'sd0;  h1 <= 8'd0;
                st <= S_WAIT;  wait_n <= settle;  next <= 2'd1;  pat_n <= 5'd0;
                sel_pp <= 1'b1;  n <= 12'd0;  sum_lo <= 9'd0;  sum_hi <= 9'sd0;  sum_add <= 2'd0;
                sum_c <= 1'b0;  sum_s <= 1'b0;  blocks <= 8'd0;
                done <= 1'b0;  sat_fail <= 1'b0;  clipped <= 1'b0;  floor_fail <= 1'b0;  align_fail <= 1'b0;
            end else begin
                case (st)
                    S_WAIT: begin
                        // ends a cycle after the count: a word's match is registered, and used
                        // the cycle after the word (as offset_cal's counts of ones)
                        if (wait_n == 8'd0) begin
                            st    <= (next == 2'd1) ? S_PAT : ((next == 2'd2) ? S_ALIGN : S_SAMPLE);
                            al_n  <= 7'd0;
                            al_ok <= 7'd0;
                        end else wait_n <= wait_n - 8'd1;
                    end
                    S_PAT: if (valid) begin
                        if (pat_n + 5'(err[0] & bits[1]) + 5'(err[1] & bits[3]) >= 5'd16) begin
                            next   <= 2'd0;
                            ce     <= lpp_code;
                            st     <= S_WAIT;
                            wait_n <= settle;
                        end
                        pat_n <= pat_n + 5'(err[0] & bits[1]) + 5'(err[1] & bits[3]);
                    end
                    S_SAMPLE: begin
                        // one attempt: the samples of the word of the last cycle
                        st     <= S_WAIT;
                        wait_n <= settle + {6'd0, lfsr[1:0]};
                        if (use_s != 2'd0) begin
                            if (pinned) begin
                                sat_fail <= 1'b1;
                                done     <= 1'b1;
                                st       <= S_IDLE;
                            end else begin
                                ce      <= ce_n;
                                n       <= n_n;
                                sum_add <= wsum;
                                if (last) st <= S_MEAN;
                            end
                        end
                    end
                    S_MEAN: if (sum_add == 2'd0 && !sum_c && !sum_s) st <= S_SHIFT;   // the sum is whole
                    S_SHIFT: begin
                        prod <= sum32;
                        st   <= S_LEVEL;
                    end
                    S_LEVEL: begin
                        mean_q <= mean_w;
                        st     <= S_AVG;
                    end
                    S_AVG: begin
                        // the level: this block's mean, or from the second pair on the mean of
                        // this block and the level's last one
                        if (sel_pp) begin
                            lpp_b <= mean_q;
                            lpp   <= (blocks < 8'd2) ? mean_q : lvl_avg(mean_q, lpp_b);
                        end else begin
                            lmp_b <= mean_q;
                            lmp   <= (blocks < 8'd2) ? mean_q : lvl_avg(mean_q, lmp_b);
                        end
                        blocks <= blocks + 8'd1;
                        sel_pp <= !sel_pp;
                        n      <= 12'd0;
                        sum_lo <= 9'd0;
                        sum_hi <= 9'sd0;
                        if (!sel_pp) st <= S_DIFF;    // a pair is complete
                        else begin
                            ce     <= lmp_code;
                            st     <= S_WAIT;
                            wait_n <= settle;
                        end
                    end
                    S_DIFF: begin
                        dl_lo <= {1'b0, lpp[6:0]} - {1'b0, lmp[6:0]};
                        st    <= S_DIFF2;
                    end
                    S_DIFF2: begin
                        dl   <= {$signed({lpp[11], lpp[11:7]}) - $signed({lmp[11], lmp[11:7]})
                                 - 6'(dl_lo[7]), dl_lo[6:0]};
                        prod <= 23'sd0;
                        mbit <= 3'd0;
                        r_sh <= ratio;
                        st   <= S_H1;
                    end
                    S_H1: begin
                        prod <= prod_n;
                        r_sh <= r_sh >> 1;
                        mbit <= mbit + 3'd1;
                        if (mbit == 3'd7) st <= S_ROUND;
                    end
                    S_ROUND: begin
                        h1w <= 10'((prod + 23'sd1024) >>> 11);
                        st  <= S_APPLY;
                    end
                    S_APPLY: begin
                        a_e_s <= 9'(signed'(trims[7:0]))   + 9'(h1s);
                        b_e_s <= 9'(signed'(trims[15:8]))  - 9'(h1s);
                        a_o_s <= 9'(signed'(trims[23:16])) + 9'(h1s);
                        b_o_s <= 9'(signed'(trims[31:24])) - 9'(h1s);
                        h1    <= h1s;
                        code_sat <= 10'(h1s) != h1w;
                        st    <= S_NEXT;
                    end
                    S_NEXT: begin
                        cae <= sat8(11'(a_e_s));  cbe <= sat8(11'(b_e_s));
                        cao <= sat8(11'(a_o_s));  cbo <= sat8(11'(b_o_s));
                        // a data code beyond a rail is clamped there (sat8 above) and flagged:
                        // the clamped h1 is within a few codes of the aim (review X3)
                        if (code_sat || is_sat(11'(a_e_s)) || is_sat(11'(b_e_s)) || is_sat(11'(a_o_s))
                            || is_sat(11'(b_o_s)))
                            clipped <= 1'b1;
                        if (blocks >= k_all) begin
                            // the alignment check: ce at trim_E, after the settle
                            ce     <= trim_e;
                            next   <= 2'd2;
                            st     <= S_WAIT;
                            wait_n <= settle;
                        end else begin
                            ce     <= lpp_code;
                            st     <= S_WAIT;
                            wait_n <= settle;
                        end
                    end
                    S_ALIGN: if (valid) begin
                        al_n  <= al_n + 7'd2;
                        al_ok <= al_ok + {5'd0, agree_q};
                        if (al_n + 7'd2 >= ALIGN_N) st <= S_END;
                    end
                    S_END: begin
                        // ce rests at L++, the level of the data's ones after a one
                        ce         <= lpp_code;
                        floor_fail <= !floor_ok;
                        align_fail <= al_ok < ALIGN_MIN;
                        done       <= 1'b1;
                        st         <= S_IDLE;
                    end
                    default: ;
                endcase
            end
        end
endmodule
`default_nettype wire
