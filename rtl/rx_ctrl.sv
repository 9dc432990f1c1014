// rx_ctrl: the lane's logic at 125 MHz (top). deser's 8-bit words and err_s in; the five DAC
// codes, the CTLE code, cal_en and tx_idle_req out; a 32 x 8 register bus; done and fail.
// Reset: rst_n asserts asynchronously and is released on the second clk125 edge after it rises.
`default_nettype none
module rx_ctrl (
    input  wire         clk125,
    input  wire         rst_n,
    input  wire  [7:0]  q,            // q0 the earliest bit; q0 q2 q4 q6 the even phase
    input  wire         err_s,        // the error decision of q2's bit, same word
    input  wire  [4:0]  addr,
    input  wire  [7:0]  wdata,
    input  wire         we,
    output logic [7:0]  rdata,
    output logic [15:0] word,         // bit 0 the earliest
    output logic        word_valid,
    output logic [7:0]  cae,          // data slicer A (threshold +h1), even phase; two's complement
    output logic [7:0]  cbe,          // data slicer B (threshold -h1), even phase
    output logic [7:0]  cao,
    output logic [7:0]  cbo,
    output logic [7:0]  ce,           // error slicer (even phase)
    output logic [2:0]  ctle_code,
    output logic        cal_en,
    output logic        tx_idle_req,
    output logic        done,
    output logic        fail
);
    logic rst_s;
    rst_sync u_rst (.clk(clk125), .rst_n_in(rst_n), .rst_n(rst_s));

    logic [1:0] err;
    gearbox u_gear (.clk(clk125), .rst_n(rst_s), .q(q), .err_s(err_s),
                    .word(word), .err(err), .valid(word_valid));

    // registers
    logic        start, prbs31, force_fail;
    logic [7:0]  ratio, settle, k_blocks, h0_floor, check_words, relock_limit;
    logic [7:0]  to_wait, to_cal, to_adapt, to_check;
    logic [3:0]  n_log2, m_log2, window_log2;
    logic [2:0]  state, fail_state, fail_slicer, passed;
    logic [3:0]  cause;
    logic        locked, lost, checked, prbs_any;
    logic [15:0] errors;
    logic [7:0]  h1;
    logic [7:0]  lpp, lmp;
    logic [11:0] lpp_q4, lmp_q4;

    // sequencer
    logic cal_run, cal_start, lms_run, lms_start, lms_codes, prbs_en, prbs_clr;
    logic cal_done, range_fail, lms_done, sat_fail, clipped, floor_fail, align_fail;
    train_seq u_seq (
        .clk(clk125), .rst_n(rst_s), .start(start), .force_fail(force_fail),
        .to_wait(to_wait), .to_cal(to_cal), .to_adapt(to_adapt), .to_check(to_check),
        .check_words(check_words),
        .cal_done(cal_done), .cal_range_fail(range_fail),
        .lms_done(lms_done), .lms_sat_fail(sat_fail), .lms_floor_fail(floor_fail),
        .lms_align_fail(align_fail),
        .prbs_locked(locked), .prbs_checked(checked), .prbs_any(prbs_any),
        .state(state), .cal_run(cal_run), .cal_start(cal_start),
        .lms_run(lms_run), .lms_start(lms_start), .lms_codes(lms_codes),
        .prbs_en(prbs_en), .prbs_clr(prbs_clr),
        .cal_en(cal_en), .tx_idle_req(tx_idle_req), .done(done), .fail(fail),
        .fail_state(fail_state), .cause(cause), .passed(passed));

    logic [39:0] cal_codes, trims, lms_codes_v;
    offset_cal u_cal (
        .clk(clk125), .rst_n(rst_s), .run(cal_run), .start(cal_start),
        .word(word), .err(err), .valid(word_valid),
        .n_log2(n_log2), .settle(settle),
        .codes(cal_codes), .trims(trims), .done(cal_done),
        .range_fail(range_fail), .fail_slicer(fail_slicer));

    lms u_lms (
        .clk(clk125), .rst_n(rst_s), .run(lms_run), .start(lms_start),
        .bits({word[10:9], word[2:1]}), .err(err), .valid(word_valid), .trims(trims),
        .settle(settle), .m_log2(m_log2), .k_blocks(k_blocks), .ratio(ratio),
        .h0_floor(h0_floor),
        .codes(lms_codes_v), .h1(h1), .lpp_code(lpp), .lmp_code(lmp), .lpp(lpp_q4), .lmp(lmp_q4),
        .done(lms_done), .sat_fail(sat_fail), .clipped(clipped), .floor_fail(floor_fail),
        .align_fail(align_fail));

    prbs_chk u_prbs (
        .clk(clk125), .rst_n(rst_s), .en(prbs_en), .clr(prbs_clr), .sel31(prbs31),
        .word(word), .valid(word_valid), .limit(relock_limit), .w_log2(window_log2),
        .locked(locked), .errors(errors), .any(prbs_any), .lost(lost), .checked(checked));

    regs u_regs (
        .clk(clk125), .rst_n(rst_s), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .start(start), .prbs31(prbs31), .force_fail(force_fail), .ctle_code(ctle_code),
        .ratio(ratio), .n_log2(n_log2), .settle(settle), .m_log2(m_log2),
        .k_blocks(k_blocks), .h0_floor(h0_floor), .check_words(check_words),
        .relock_limit(relock_limit), .window_log2(window_log2),
        .to_wait(to_wait), .to_cal(to_cal), .to_adapt(to_adapt), .to_check(to_check),
        .state(state), .locked(locked), .fail_state(fail_state), .cause(cause),
        .flags({align_fail, passed, lost, floor_fail, sat_fail | clipped, range_fail}),
        .h1(h1), .errors(errors), .lpp(lpp), .lmp(lmp),
        .fail_slicer(fail_slicer), .trims(trims), .lpp_q4(lpp_q4), .lmp_q4(lmp_q4));

    // the DAC codes: offset_cal's until ADAPT starts, lms's after (each block holds its own)
    always_comb
        {ce, cbo, cao, cbe, cae} = lms_codes ? lms_codes_v : cal_codes;
endmodule
`default_nettype wire
