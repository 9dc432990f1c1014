// regs: 32 registers of 8 bits on a synchronous bus (addr, wdata, we sampled on clk's rising
// edge; rdata is the register at addr of the previous edge). Unused addresses read 0.
// The map (doc/notes/logic.md):
//    0 control     rw  bit 0 start (a write of 1 starts training; reads 0), bit 1 PRBS31,
//                      bit 2 force FAIL (test bit: train_seq goes to FAIL, cause "forced")
//    1 status      ro  bits 2:0 state, bit 3 PRBS locked, bits 6:4 the state that failed
//    2 cause       ro  bits 3:0: 0 none, 1 time-out, 2 trim range, 3 saturated, 4 h0 floor,
//                      5 bit errors, 6 forced, 7 err_s alignment
//    3 flags       ro  bit 0 trim range, 1 saturated or a data code clipped, 2 h0 floor, 3 lock lost,
//                      4 CAL passed, 5 ADAPT passed, 6 CHECK passed, 7 err_s alignment
//    4 ctle_code   rw  bits 2:0
//    5 R           rw  error step / data step x 64
//    6 N           rw  log2 of the samples a count (offset_cal), 3..12
//    7 settle      rw  cycles after a DAC code change before words are used
//    8 M           rw  log2 of the updates an LMS block, 2..11
//    9 K           rw  LMS blocks (even, at least 2)
//   10 h0 floor    rw  error codes: (L++ - trim_E) + (L-+ - trim_E) must exceed it
//   11 CHECK words rw  (v + 1) x 16 checked locked words with no error to pass
//   12 relock lim  rw  words with an error within a window past which prbs_chk drops back to
//                      loading
//   13 window      rw  log2 of the relock window in words, 1..8
//   14 WAIT_CM     rw  added wait, units of 2^14 cycles (the 16-unit minimum, 262,144 cycles,
//                      stays)
//   15 CAL t/o     rw  CAL's time-out, (v + 1) x 2^14 cycles
//   16 ADAPT t/o   rw  ADAPT's time-out, (v + 1) x 2^14 cycles
//   17 CHECK t/o   rw  CHECK's time-out, (v + 1) x 2^14 cycles
//   18 h1          ro  data codes, signed
//   19 errors lo   ro  PRBS error count, bits 7:0
//   20 errors hi   ro  bits 15:8
//   21 L++         ro  error codes, signed (to the nearest code)
//   22 L-+         ro  error codes, signed (to the nearest code)
//   23 slicer      ro  bits 2:0 the slicer whose search ended at a range end (0 A_E .. 4 E);
//                      with A_O or B_O above its range, A_E's search can end there first
//                      and 0 is read
//   24..28 trims   ro  the trims found by CAL: A_E, B_E, A_O, B_O, E (signed)
//   29 L++ q4 hi   ro  L++ as lms uses it for h1 (q4, signed): bits 11:4
//   30 L-+ q4 hi   ro  L-+ bits 11:4
//   31 q4 lo       ro  bits 7:4 L++ bits 3:0, bits 3:0 L-+ bits 3:0
`default_nettype none
module regs #(
    // R: 64 x the mean of the four corners' error-to-data step ratios (model/params/*.json,
    // step_ratio); the logic bench's case r_default holds it to the committed tables
    parameter logic [7:0] R_DEFAULT = 8'd183
) (
    input  wire         clk,
    input  wire         rst_n,
    input  wire  [4:0]  addr,
    input  wire  [7:0]  wdata,
    input  wire         we,
    output logic [7:0]  rdata,
    // configuration
    output logic        start,        // one-cycle pulse
    output logic        prbs31,
    output logic        force_fail,
    output logic [2:0]  ctle_code,
    output logic [7:0]  ratio,
    output logic [3:0]  n_log2,
    output logic [7:0]  settle,
    output logic [3:0]  m_log2,
    output logic [7:0]  k_blocks,
    output logic [7:0]  h0_floor,
    output logic [7:0]  check_words,
    output logic [7:0]  relock_limit,
    output logic [3:0]  window_log2,
    output logic [7:0]  to_wait,
    output logic [7:0]  to_cal,
    output logic [7:0]  to_adapt,
    output logic [7:0]  to_check,
    // status
    input  wire  [2:0]  state,
    input  wire         locked,
    input  wire  [2:0]  fail_state,
    input  wire  [3:0]  cause,
    input  wire  [7:0]  flags,
    input  wire  [7:0]  h1,
    input  wire  [15:0] errors,
    input  wire  [7:0]  lpp,
    input  wire  [7:0]  lmp,
    input  wire  [2:0]  fail_slicer,
    input  wire  [39:0] trims,
    input  wire  [11:0] lpp_q4,
    input  wire  [11:0] lmp_q4
);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start        <= 1'b0;
            prbs31       <= 1'b0;
            force_fail   <= 1'b0;
            ctle_code    <= 3'd7;
            ratio        <= R_DEFAULT;
            n_log2       <= 4'd6;      // N = 64
            // 12 cycles: the first word used left deser 8 x 12 - 6 ns after the code change, and
            // deser's latency (up to 6.5 ns) leaves the DAC 83.5 ns, against thdac's full-scale step
            // to 0.1 mV in 79.7 ns at ss_hot (A = 0.339); 10 left 67.5 ns (doc/failures.rst R11)
            settle       <= 8'd12;
            m_log2       <= 4'd11;     // M = 2048 (the h1 spread: doc/notes/logic.md)
            k_blocks     <= 8'd8;
            // 12 error codes: 2 h0 with no signal is 0 +- 2; the 20 dB channel's smallest h0 (the
            // budget's FIR at ff_cold, 110 mV) is 18.7 codes of E's 11.8 mV step, under the former 24
            // (doc/failures.rst R13); the budget keeps 2 h0 at least this plus 4
            h0_floor     <= 8'd12;
            check_words  <= 8'd15;     // 256 words
            relock_limit <= 8'd8;
            window_log2  <= 4'd6;      // 64 words
            to_wait      <= 8'd0;
            to_cal       <= 8'd3;      // 0.52 ms
            to_adapt     <= 8'd47;     // 6.3 ms: ADAPT takes about 517,000 cycles (4.1 ms) at the defaults
            to_check     <= 8'd3;      // 0.52 ms
            rdata        <= 8'd0;
        end else begin
            start <= we && addr == 5'd0 && wdata[0];
            if (we)
                case (addr)
                    5'd0:  begin prbs31 <= wdata[1]; force_fail <= wdata[2]; end
                    5'd4:  ctle_code    <= wdata[2:0];
                    5'd5:  ratio        <= wdata;
                    5'd6:  n_log2       <= wdata[3:0];
                    5'd7:  settle       <= wdata;
                    5'd8:  m_log2       <= wdata[3:0];
                    5'd9:  k_blocks     <= wdata;
                    5'd10: h0_floor     <= wdata;
                    5'd11: check_words  <= wdata;
                    5'd12: relock_limit <= wdata;
                    5'd13: window_log2  <= wdata[3:0];
                    5'd14: to_wait      <= wdata;
                    5'd15: to_cal       <= wdata;
                    5'd16: to_adapt     <= wdata;
                    5'd17: to_check     <= wdata;
                    default: ;
                endcase
            case (addr)
                5'd0:  rdata <= {5'd0, force_fail, prbs31, 1'b0};
                5'd1:  rdata <= {1'b0, fail_state, locked, state};
                5'd2:  rdata <= {4'd0, cause};
                5'd3:  rdata <= flags;
                5'd4:  rdata <= {5'd0, ctle_code};
                5'd5:  rdata <= ratio;
                5'd6:  rdata <= {4'd0, n_log2};
                5'd7:  rdata <= settle;
                5'd8:  rdata <= {4'd0, m_log2};
                5'd9:  rdata <= k_blocks;
                5'd10: rdata <= h0_floor;
                5'd11: rdata <= check_words;
                5'd12: rdata <= relock_limit;
                5'd13: rdata <= {4'd0, window_log2};
                5'd14: rdata <= to_wait;
                5'd15: rdata <= to_cal;
                5'd16: rdata <= to_adapt;
                5'd17: rdata <= to_check;
                5'd18: rdata <= h1;
                5'd19: rdata <= errors[7:0];
                5'd20: rdata <= errors[15:8];
                5'd21: rdata <= lpp;
                5'd22: rdata <= lmp;
                5'd23: rdata <= {5'd0, fail_slicer};
                5'd24: rdata <= trims[7:0];
                5'd25: rdata <= trims[15:8];
                5'd26: rdata <= trims[23:16];
                5'd27: rdata <= trims[31:24];
                5'd28: rdata <= trims[39:32];
                5'd29: rdata <= lpp_q4[11:4];
                5'd30: rdata <= lmp_q4[11:4];
                5'd31: rdata <= {lpp_q4[3:0], lmp_q4[3:0]};
                default: rdata <= 8'd0;
            endcase
        end
endmodule
`default_nettype wire
