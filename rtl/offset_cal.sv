// offset_cal: trims the five slicers one at a time (A_E, B_E, A_O, B_O, E) with cal_en high
// and the far end sending nothing (tx_idle_req), so y is the CTLE's own offset plus noise.
//
// Seeing one slicer through deser's decision muxes:
//   A_E: both odd codes at -128 (far below y); while both odd slicers are within their range
//        the odd decisions are all 1, so each even bit (q0 q2 q4 q6 of both 8-bit words) is
//        qa_e;  B_E: odd codes at +127, even bits = qb_e;
//   A_O, B_O: the same with the even pair forced; E: err_s is its decision directly.
// Search over the signed code: seven halvings from 0 (64 .. 1), then the last step (+-1), each
// moving up when the ones count over N samples exceeds N/2 (the slicer decides 1 when y is
// above its threshold, so its threshold is too low). End test: the counts at the final code
// and at its neighbour must lie on opposite sides of N/2 (the transition is bracketed); while
// they do not, the search walks one code further the way the counts point, and fails only at
// -128 or +127 with a one-sided count ("trim range"). Of the bracketing pair it keeps the code
// whose count is nearer N/2, which is the code whose threshold is nearer y wherever the noise
// spreads the counts; on a tie (both counts at 0 and N: the noise can't tell) the later code.
// After every code change the first `settle` cycles of words are not counted (DAC, slicer,
// deser; see doc/notes/logic.md for the timing): a count that took one word decided at the
// previous code would pull the later code's count towards N/2 and keep it where the earlier
// code is the nearer (doc/failures.rst R11). Each word's ones are registered before they
// are added, and a count is judged on the cycle after its last word (S_EVAL), then acted on
// (S_DECIDE).
`default_nettype none
module offset_cal (
    input  wire         clk,
    input  wire         rst_n,
    input  wire         run,          // high while train_seq is in CAL; low aborts
    input  wire         start,        // one-cycle pulse: begin with A_E
    input  wire  [15:0] word,
    input  wire  [1:0]  err,
    input  wire         valid,
    input  wire  [3:0]  n_log2,       // N = 2^n_log2 samples a count, held to 3..12
    input  wire  [7:0]  settle,       // cycles after a code change before words count
    output logic [39:0] codes,        // {ce, cbo, cao, cbe, cae}
    output logic [39:0] trims,        // same order, the codes found
    output logic        done,         // finished (passed or failed) since the last start
    output logic        range_fail,   // a search ended at an end of the range, one-sided
    output logic [2:0]  fail_slicer   // which slicer (0 A_E .. 4 E) when range_fail
);
    localparam logic [2:0] S_IDLE = 3'd0, S_WAIT = 3'd1, S_COUNT = 3'd2, S_EVAL = 3'd3,
                           S_DECIDE = 3'd4;
    localparam logic signed [7:0] C_LO = -8'sd128, C_HI = 8'sd127;

    logic [2:0]         st;
    logic [2:0]         slc;          // slicer under search
    logic signed [7:0]  c;            // its code
    logic [3:0]         k;            // 0..6 halvings, 7 the last step, 8 the end test
    logic [7:0]         wait_n;
    logic [12:0]        acc;          // ones of the count
    logic [11:0]        left;         // words still to count
    logic [3:0]         ones_q;       // the ones of the last word, registered
    logic               ones_v;
    logic               above_q;      // the count's side of N/2 and its distance from it
    logic [12:0]        dev_q;
    logic signed [7:0]  prev_c;       // the neighbour of the end test
    logic               prev_above;
    logic [12:0]        prev_dev;

    // N's half, and the words a count takes (8 samples a word for a data slicer, 2 for E),
    // registered (N changes only through the bus)
    logic [3:0]  nl;
    logic [12:0] n_half;
    logic [11:0] words_d, words_e;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            nl <= 4'd3;  n_half <= 13'd4;  words_d <= 12'd1;  words_e <= 12'd4;
        end else begin
            nl      <= (n_log2 < 4'd3) ? 4'd3 : ((n_log2 > 4'd12) ? 4'd12 : n_log2);
            n_half  <= 13'd1 << (nl - 4'd1);
            words_d <= 12'd1 << (nl - 4'd3);
            words_e <= 12'd1 << (nl - 4'd1);
        end

    // ones in this word from the slicer under search
    logic [3:0] ones;
    always_comb begin
        ones = 4'd0;
        if (slc == 3'd4)
            ones = {3'd0, err[0]} + {3'd0, err[1]};
        else
            for (int i = 0; i < 8; i++)
                ones = ones + {3'd0, word[2 * i + ((slc == 3'd2 || slc == 3'd3) ? 1 : 0)]};
    end

    // the codes while searching (forcing the other pair), the trims otherwise
    always_comb begin
        codes = trims;
        if (st != S_IDLE) begin
            case (slc)
                3'd0: codes = {8'd0, C_LO, C_LO, 8'd0, c};
                3'd1: codes = {8'd0, C_HI, C_HI, c, trims[7:0]};
                3'd2: codes = {8'd0, 8'd0, c, C_LO, C_LO};
                3'd3: codes = {8'd0, c, trims[23:16], C_HI, C_HI};
                default: codes = {c, trims[31:0]};
            endcase
        end
    end

    // counting; S_EVAL takes the side and distance of the count, S_DECIDE acts on them
    logic [12:0]       acc_n, dev;
    logic              above;
    logic signed [8:0] c_up, c_dn;
    always_comb begin
        acc_n = acc + {9'd0, ones_q};
        above = acc > n_half;
        dev   = above ? (acc - n_half) : (n_half - acc);
        c_up  = 9'(c) + ((k < 4'd7) ? (9'sd64 >>> k) : 9'sd1);
        c_dn  = 9'(c) - ((k < 4'd7) ? (9'sd64 >>> k) : 9'sd1);
    end

    function automatic logic signed [7:0] sat8(input logic signed [8:0] v);
        if (v > 9'sd127) return C_HI;
        else if (v < -9'sd128) return C_LO;
        else return v[7:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            st          <= S_IDLE;
            slc         <= 3'd0;
            c           <= 8'sd0;
            k           <= 4'd0;
            wait_n      <= 8'd0;
            acc         <= 13'd0;
            left        <= 12'd0;
            ones_q      <= 4'd0;
            ones_v      <= 1'b0;
            above_q     <= 1'b0;
            dev_q       <= 13'd0;
            prev_c      <= 8'sd0;
            prev_above  <= 1'b0;
            prev_dev   <= 13'd0;
            trims       <= 40'd0;
            done        <= 1'b0;
            range_fail  <= 1'b0;
            fail_slicer <= 3'd0;
        end else if (!run) begin
            st     <= S_IDLE;
            ones_v <= 1'b0;
        end else if (start) begin
            st          <= S_WAIT;
            slc         <= 3'd0;
            c           <= 8'sd0;
            k           <= 4'd0;
            wait_n      <= settle;
            trims       <= 40'd0;
            done        <= 1'b0;
            range_fail  <= 1'b0;
            fail_slicer <= 3'd0;
            ones_v      <= 1'b0;
        end else begin
            ones_q <= ones;
            ones_v <= valid;
            case (st)
                S_WAIT: begin
                    if (wait_n == 8'd0) begin
                        st   <= S_COUNT;
                        acc  <= 13'd0;
                        left <= (slc == 3'd4) ? words_e : words_d;
                    end else wait_n <= wait_n - 8'd1;
                end
                S_COUNT: if (ones_v) begin
                    acc  <= acc_n;
                    left <= left - 12'd1;
                    if (left == 12'd1) st <= S_EVAL;
                end
                S_EVAL: begin
                    above_q <= above;
                    dev_q   <= dev;
                    st      <= S_DECIDE;
                end
                S_DECIDE: begin
                    st     <= S_WAIT;
                    wait_n <= settle;
                    if (k < 4'd7) begin
                        c <= sat8(above_q ? c_up : c_dn);
                        k <= k + 4'd1;
                    end else if (k == 4'd7) begin
                        prev_c     <= c;
                        prev_above <= above_q;
                        prev_dev   <= dev_q;
                        c          <= sat8(above_q ? c_up : c_dn);
                        k          <= 4'd8;
                    end else if (above_q != prev_above) begin
                        // bracketed: keep the code whose count is nearer N/2
                        trims[8 * slc +: 8] <= (dev_q <= prev_dev) ? c : prev_c;
                        if (slc == 3'd4) begin
                            st   <= S_IDLE;
                            done <= 1'b1;
                        end else begin
                            slc <= slc + 3'd1;
                            c   <= 8'sd0;
                            k   <= 4'd0;
                        end
                    end else if ((above_q && c == C_HI) || (!above_q && c == C_LO)) begin
                        st          <= S_IDLE;
                        done        <= 1'b1;
                        range_fail  <= 1'b1;
                        fail_slicer <= slc;
                        trims[8 * slc +: 8] <= c;
                    end else begin
                        prev_c    <= c;
                        prev_dev   <= dev_q;
                        c         <= sat8(above_q ? c_up : c_dn);
                    end
                end
                default: ;
            endcase
        end
endmodule
`default_nettype wire
