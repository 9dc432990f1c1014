// harness.h: rx_ctrl (Verilator) closed around the model's SymbolLane.
//
// clk125 has an 8 ns period. Half a period is one 8-bit word of deser: 2 ns before every clk125
// edge the harness takes the next word and err_s from the lane and drives q and err_s, so the
// gearbox samples q 2 ns after each change (doc/notes/deser.md). After every rising edge it reads
// the logic's codes, cal_en and tx_idle_req; a change reaches the lane dac_settle_s later (the
// DACs' settling), and a word leaving deser at time t carries decisions made deser_latency_s
// before it, so it is drawn with what had reached the lane by then.
// The register bus is driven between rising edges; when idle it reads the status register.
#pragma once
#include <array>
#include <cstdint>
#include <deque>
#include <memory>
#include <string>
#include <vector>

#include "nattap_model.h"

class Vrx_ctrl;
class VerilatedContext;
class VerilatedSaifC;

namespace tb {

enum State { IDLE = 0, WAIT_CM = 1, CAL = 2, ADAPT = 3, CHECK = 4, DONE = 5, FAIL = 6 };
const char* state_name(int s);
const char* cause_name(int c);

// registers (rtl/regs.sv)
enum Reg {
    R_CTRL = 0, R_STATUS = 1, R_CAUSE = 2, R_FLAGS = 3, R_CTLE = 4, R_RATIO = 5, R_N = 6,
    R_SETTLE = 7, R_M = 8, R_K = 9, R_FLOOR = 10, R_CHECK_WORDS = 11, R_RELOCK = 12,
    R_WINDOW = 13, R_TO_WAIT = 14, R_TO_CAL = 15, R_TO_ADAPT = 16, R_TO_CHECK = 17, R_H1 = 18,
    R_ERR_LO = 19, R_ERR_HI = 20, R_LPP = 21, R_LMP = 22, R_SLICER = 23, R_TRIM = 24, R_LPP_Q4 = 29, R_LMP_Q4 = 30, R_Q4_LO = 31
};

// what the harness does to q while the logic is in CHECK (bench cases of prbs_chk)
enum class QFault { none, stuck0, inverted, reversed };

struct LaneSetup {
    nattap::SymbolLane::Config lane;
    double dac_settle_s = 80e-9;        // thdac: a full-scale step to 0.1 mV, 79.7 ns at ss_hot (A = 0.339, doc/failures.rst O22)
    double deser_latency_s = 6e-9;      // deser's latency, 5.6..6.5 ns over the corners
    int err_late_words = 0;             // err_s delayed by this many 8-bit words; -1: one word
                                        // early (err_s of the next word with this word's q)
    bool far_end_silent = false;        // the far end never leaves idle
    QFault check_fault = QFault::none;
    // q bits flipped after CHECK's lock: (8-bit word index counted from the lock, bit 0..7)
    std::vector<std::pair<int, int>> flips;
    // q bits flipped in CHECK before the lock: (8-bit word index counted from CHECK's first
    // word, bit 0..7); applied only while the checker has not locked
    std::vector<std::pair<int, int>> flips_loading;
};

struct TraceRow {
    double t_ns;
    int state;
    std::array<int, 5> codes;           // cae cbe cao cbo ce
};

class Harness {
public:
    Harness(const nattap::Params& p, const LaneSetup& s);
    ~Harness();
    Harness(const Harness&) = delete;
    Harness& operator=(const Harness&) = delete;

    void reset();                       // rst_n low for 4 cycles, released, 3 cycles on
    void cycle();                       // one clk125 period (falling edge, then rising edge)
    void write(int addr, int data);     // one bus write (one cycle)
    int read(int addr);                 // one bus read (one cycle)
    void start() { write(R_CTRL, ctrl_ | 1); }
    void set_ctrl(int bits) { ctrl_ = bits & 6; write(R_CTRL, ctrl_); }

    int status() const { return status_; }       // as read on the last idle cycle
    int state() const { return status_ & 7; }
    bool locked() const { return (status_ >> 3) & 1; }
    bool done() const;
    bool fail() const;
    bool cal_en() const;
    std::array<int, 5> codes() const;            // the logic's outputs now
    std::uint64_t cycles() const { return cyc_; }          // since reset's release
    std::int64_t cal_en_first() const { return cal_first_; } // cycle of cal_en's first rise, -1 none
    int flips_done() const { return flips_done_; }
    std::uint64_t words_drawn() const { return words_; }

    bool keep_trace = false;
    std::vector<TraceRow> trace;

    // the logic's switching activity as SAIF (the flow's power estimate, flow/power.tcl): only in
    // the harness built with SAIF (make -C tb saif, -DNATTAP_SAIF); elsewhere saif_open throws
    void saif_open(const std::string& path);
    void saif_close();

private:
    struct Pending { double t; std::array<int, 5> codes; bool cal, idle; };
    void half(bool rising);
    void draw_word();
    void after_rise();
    void saif_dump();                   // the SAIF's values now, timed from its opening (ps)

    const nattap::Params& p_;
    LaneSetup s_;
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vrx_ctrl> top_;
    std::unique_ptr<VerilatedSaifC> saif_;
    double saif_t0_ = 0.0;              // s: the SAIF's times count from its opening (its DURATION is the window)
    std::unique_ptr<nattap::SymbolLane> lane_;
    double t_ = 0.0;                    // s
    std::uint64_t cyc_ = 0, words_ = 0;
    bool in_reset_ = true;
    int ctrl_ = 0, status_ = 0;
    int edge_addr_ = R_STATUS;          // addr at the last rising edge
    std::int64_t cal_first_ = -1;
    std::deque<Pending> pend_;
    std::array<int, 5> seen_codes_{};
    bool seen_cal_ = false, seen_idle_ = false;
    std::deque<bool> err_fifo_;
    nattap::SymbolLane::Word held_{};   // err_s one word early: the word drawn ahead
    bool have_held_ = false;
    std::int64_t lock_word_ = -1;       // words_ when the lock in CHECK was first seen
    std::int64_t check_word_ = -1;      // words_ when CHECK was first seen
    int flips_done_ = 0;
    int last_state_ = -1;
};

// ---- the model's ideal, from the tables (bench checks)
double inv_threshold(const nattap::Params& p, nattap::Slicer s, double v);   // fractional code
int best_code(const nattap::Params& p, nattap::Slicer s, double v);          // nearest threshold
double y_level(const nattap::Params& p, double x);                           // compression + offset

}  // namespace tb
