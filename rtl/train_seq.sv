// train_seq: IDLE -> WAIT_CM -> CAL -> ADAPT -> CHECK -> DONE, or FAIL.
//   WAIT_CM  rx_term's common mode settles through its divider (tau = 0.4 ms with the two
//            100 nF coupling capacitors): CAL waits until 16 x 2^14 = 262,144 cycles (2.10 ms,
//            more than five tau) after reset's release, plus the register's added wait.
//   CAL      cal_en and tx_idle_req high; offset_cal trims the five slicers.
//   ADAPT    both low; lms waits for the pattern and finds h1.
//   CHECK    prbs_chk; passes after (v + 1) x 16 checked locked words with no error.
// Every state but WAIT_CM (a wait by construction) has a time-out of (v + 1) x 2^14 cycles
// from its register, so none can hang; FAIL records the state and the cause. The times are
// counted in 2^14-cycle ticks (prescale), so no counter here has a long carry chain.
// Outputs are flops, set from the next state.
`default_nettype none
module train_seq (
    input  wire         clk,
    input  wire         rst_n,
    input  wire         start,
    input  wire         force_fail,
    input  wire  [7:0]  to_wait,
    input  wire  [7:0]  to_cal,
    input  wire  [7:0]  to_adapt,
    input  wire  [7:0]  to_check,
    input  wire  [7:0]  check_words,
    input  wire         cal_done,
    input  wire         cal_range_fail,
    input  wire         lms_done,
    input  wire         lms_sat_fail,
    input  wire         lms_floor_fail,
    input  wire         lms_align_fail,
    input  wire         prbs_locked,
    input  wire         prbs_checked, // a locked word has been checked
    input  wire         prbs_any,     // an error since CHECK began (with every checked word)
    output logic [2:0]  state,
    output logic        cal_run,
    output logic        cal_start,
    output logic        lms_run,
    output logic        lms_start,
    output logic        lms_codes,    // the data and error codes come from lms (else offset_cal)
    output logic        prbs_en,
    output logic        prbs_clr,
    output logic        cal_en,
    output logic        tx_idle_req,
    output logic        done,
    output logic        fail,
    output logic [2:0]  fail_state,
    output logic [3:0]  cause,
    output logic [2:0]  passed        // bit 0 CAL, 1 ADAPT, 2 CHECK passed in this run
);
    localparam logic [2:0] IDLE = 3'd0, WAIT_CM = 3'd1, CAL = 3'd2, ADAPT = 3'd3,
                           CHECK = 3'd4, DONE = 3'd5, FAIL = 3'd6;
    localparam logic [3:0] C_NONE = 4'd0, C_TIMEOUT = 4'd1, C_RANGE = 4'd2, C_SAT = 4'd3,
                           C_FLOOR = 4'd4, C_ERRORS = 4'd5, C_FORCED = 4'd6, C_ALIGN = 4'd7;
    localparam logic [8:0] CM_TICKS = 9'd16;   // 262,144 cycles: 2.10 ms at 125 MHz

    logic       tick_rst, tick_st;   // 2^14-cycle ticks from reset and from entering the state
    logic [2:0] state_q;             // the state one cycle ago (a change clears tick_st's count)
    logic [8:0] since_rst;           // ticks since reset's release, saturating
    logic [8:0] units;               // ticks in this state, saturating
    logic [3:0] lw_lo;               // checked locked words in CHECK: lw_hi x 16 + lw_lo
    logic [8:0] lw_hi;
    logic       lw_carry;

    prescale u_tick_rst (.clk(clk), .rst_n(rst_n), .clr(1'b0), .tick(tick_rst));
    prescale u_tick_st (.clk(clk), .rst_n(rst_n), .clr(state != state_q), .tick(tick_st));

    // time-out of the present state
    logic [7:0] to_sel;
    logic       timeout;
    always_comb begin
        case (state)
            CAL:     to_sel = to_cal;
            ADAPT:   to_sel = to_adapt;
            default: to_sel = to_check;
        endcase
        timeout = state == state_q && units > {1'b0, to_sel};   // units is this state's
    end

    logic [8:0] cm_need;
    always_comb cm_need = CM_TICKS + {1'b0, to_wait};

    // next state and cause
    logic [2:0] nstate;
    logic [3:0] ncause;
    always_comb begin
        nstate = state;
        ncause = C_NONE;
        case (state)
            IDLE, DONE, FAIL: if (start) nstate = WAIT_CM;
            WAIT_CM: if (since_rst >= cm_need) nstate = CAL;
            CAL: if (timeout) begin
                    nstate = FAIL;  ncause = C_TIMEOUT;
                end else if (cal_done && !cal_start) begin
                    if (cal_range_fail) begin nstate = FAIL; ncause = C_RANGE; end
                    else nstate = ADAPT;
                end
            ADAPT: if (timeout) begin
                    nstate = FAIL;  ncause = C_TIMEOUT;
                end else if (lms_done && !lms_start) begin
                    if (lms_sat_fail)        begin nstate = FAIL; ncause = C_SAT; end
                    else if (lms_align_fail) begin nstate = FAIL; ncause = C_ALIGN; end
                    else if (lms_floor_fail) begin nstate = FAIL; ncause = C_FLOOR; end
                    else nstate = CHECK;
                end
            CHECK: if (timeout) begin
                    nstate = FAIL;  ncause = C_TIMEOUT;
                end else if (lw_hi > {1'b0, check_words}) begin
                    if (!prbs_any) nstate = DONE;
                    else begin nstate = FAIL; ncause = C_ERRORS; end
                end
            default: nstate = IDLE;
        endcase
        if (force_fail && state != IDLE && state != FAIL) begin
            nstate = FAIL;
            ncause = C_FORCED;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;  state_q <= IDLE;  since_rst <= 9'd0;  units <= 9'd0;
            lw_lo <= 4'd0;  lw_hi <= 9'd0;  lw_carry <= 1'b0;
            cal_run <= 1'b0;  cal_start <= 1'b0;  lms_run <= 1'b0;  lms_start <= 1'b0;
            lms_codes <= 1'b0;  prbs_en <= 1'b0;  prbs_clr <= 1'b0;
            cal_en <= 1'b0;  tx_idle_req <= 1'b0;  done <= 1'b0;  fail <= 1'b0;
            fail_state <= 3'd0;  cause <= C_NONE;  passed <= 3'd0;
        end else begin
            if (tick_rst && since_rst != 9'h1FF) since_rst <= since_rst + 9'd1;
            state   <= nstate;
            state_q <= state;
            // time in the state, in ticks
            if (state != state_q) units <= 9'd0;
            else if (tick_st && units != 9'h1FF) units <= units + 9'd1;
            // checked locked words in CHECK; a lost lock starts the count again
            if (state != CHECK || !prbs_locked) begin
                lw_lo <= 4'd0;  lw_hi <= 9'd0;  lw_carry <= 1'b0;
            end else begin
                if (prbs_checked) lw_lo <= lw_lo + 4'd1;
                lw_carry <= prbs_checked && lw_lo == 4'd15;
                if (lw_carry && lw_hi != 9'h1FF) lw_hi <= lw_hi + 9'd1;
            end

            cal_start   <= nstate == CAL && state != CAL;
            lms_start   <= nstate == ADAPT && state != ADAPT;
            prbs_clr    <= nstate == CHECK && state != CHECK;
            cal_run     <= nstate == CAL;
            lms_run     <= nstate == ADAPT;
            prbs_en     <= nstate == CHECK || nstate == DONE;
            cal_en      <= nstate == CAL;
            tx_idle_req <= nstate == CAL;
            done        <= nstate == DONE;
            fail        <= nstate == FAIL;
            if (nstate == CAL && state != CAL) lms_codes <= 1'b0;
            if (lms_start) lms_codes <= 1'b1;      // lms takes the trims on this same edge
            if (nstate == WAIT_CM && state != WAIT_CM) begin
                fail_state <= 3'd0;  cause <= C_NONE;  passed <= 3'd0;
            end
            if (nstate == FAIL && state != FAIL) begin
                fail_state <= state;  cause <= ncause;
            end
            if (state == CAL && nstate == ADAPT) passed[0] <= 1'b1;
            if (state == ADAPT && nstate == CHECK) passed[1] <= 1'b1;
            if (state == CHECK && nstate == DONE) passed[2] <= 1'b1;
        end
endmodule
`default_nettype wire
