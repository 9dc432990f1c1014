// harness.cpp: see harness.h.
#include "harness.h"

#include <cmath>
#include <stdexcept>

#include "Vrx_ctrl.h"
#include "verilated.h"
#ifdef NATTAP_SAIF
#include "verilated_saif_c.h"
#else
class VerilatedSaifC {};     // the SAIF writer of the harness built with SAIF
#endif

namespace tb {

// the context, with tracing on before the model is built (the harness built with SAIF)
static VerilatedContext* new_context() {
    auto* c = new VerilatedContext;
#ifdef NATTAP_SAIF
    c->traceEverOn(true);
#endif
    return c;
}

const char* state_name(int s) {
    static const char* n[] = {"IDLE", "WAIT_CM", "CAL", "ADAPT", "CHECK", "DONE", "FAIL", "?"};
    return n[s & 7];
}

const char* cause_name(int c) {
    switch (c) {
        case 0: return "none";
        case 1: return "time-out";
        case 2: return "trim range";
        case 3: return "saturated";
        case 4: return "h0 floor";
        case 5: return "bit errors";
        case 6: return "forced";
        case 7: return "err_s alignment";
        default: return "unknown cause";
    }
}

static int s8(int v) { return (v & 0x80) ? (v & 0xff) - 256 : (v & 0xff); }

Harness::Harness(const nattap::Params& p, const LaneSetup& s)
    : p_(p), s_(s), ctx_(new_context()), top_(new Vrx_ctrl(ctx_.get())),
      lane_(new nattap::SymbolLane(p, s.lane)) {
    top_->clk125 = 1;
    top_->rst_n = 0;
    top_->q = 0;
    top_->err_s = 0;
    top_->addr = R_STATUS;
    top_->wdata = 0;
    top_->we = 0;
    top_->eval();
    lane_->set_codes({0, 0, 0, 0, 0});
    for (int i = 0; i < s_.err_late_words; ++i) err_fifo_.push_back(false);
}

Harness::~Harness() {
    saif_close();
    top_->final();
}

void Harness::saif_open(const std::string& path) {
#ifdef NATTAP_SAIF
    saif_close();
    saif_.reset(new VerilatedSaifC);
    top_->trace(saif_.get(), 99);
    saif_->open(path.c_str());
    if (!saif_->isOpen()) throw std::runtime_error("cannot open the SAIF file " + path);
    saif_t0_ = t_;
    saif_->dump(0);
#else
    throw std::runtime_error("this harness was built without SAIF (make -C tb saif): cannot write " + path);
#endif
}

void Harness::saif_dump() {
#ifdef NATTAP_SAIF
    if (saif_) saif_->dump(static_cast<std::uint64_t>(std::llround((t_ - saif_t0_) * 1e12)));  // ps
#endif
}

void Harness::saif_close() {
#ifdef NATTAP_SAIF
    if (saif_) saif_->close();
#endif
    saif_.reset();
}

bool Harness::done() const { return top_->done; }
bool Harness::fail() const { return top_->fail; }
bool Harness::cal_en() const { return top_->cal_en; }
std::array<int, 5> Harness::codes() const {
    return {s8(top_->cae), s8(top_->cbe), s8(top_->cao), s8(top_->cbo), s8(top_->ce)};
}

void Harness::draw_word() {
    // what had reached the lane deser_latency_s before this word leaves deser
    const double t_dec = t_ - s_.deser_latency_s;
    while (!pend_.empty() && pend_.front().t <= t_dec) {
        lane_->set_codes(pend_.front().codes);
        lane_->set_cal(pend_.front().cal);
        lane_->set_tx_idle(pend_.front().idle || s_.far_end_silent);
        pend_.pop_front();
    }
    nattap::SymbolLane::Word w = lane_->next_word();
    ++words_;
    if (s_.err_late_words < 0) {
        // err_s one word early: q of the word drawn ahead of this one, err_s of this one
        if (!have_held_) {
            held_ = w;
            have_held_ = true;
            w = lane_->next_word();
        }
        const nattap::SymbolLane::Word ahead = w;
        w.q = held_.q;
        held_ = ahead;
    }
    bool err = w.err_s;
    if (s_.err_late_words > 0) {
        err_fifo_.push_back(err);
        err = err_fifo_.front();
        err_fifo_.pop_front();
    }
    std::uint8_t q = w.q;
    if (state() == CHECK) {
        switch (s_.check_fault) {
            case QFault::stuck0: q = 0; break;
            case QFault::inverted: q = static_cast<std::uint8_t>(~q); break;
            case QFault::reversed: {
                std::uint8_t r = 0;
                for (int i = 0; i < 8; ++i) r = static_cast<std::uint8_t>(r | (((q >> i) & 1) << (7 - i)));
                q = r;
                break;
            }
            case QFault::none: break;
        }
        // the flips of a list whose 8-bit word index, counted from `from`, is this word's
        auto flip = [&](const std::vector<std::pair<int, int>>& list, std::int64_t from) {
            const std::int64_t k = static_cast<std::int64_t>(words_) - from;
            for (const auto& f : list)
                if (f.first == k) {
                    q = static_cast<std::uint8_t>(q ^ (1u << f.second));
                    ++flips_done_;
                }
        };
        if (check_word_ < 0) check_word_ = static_cast<std::int64_t>(words_);
        if (!locked()) flip(s_.flips_loading, check_word_);
        if (!s_.flips.empty() && locked()) {
            if (lock_word_ < 0) lock_word_ = static_cast<std::int64_t>(words_);
            flip(s_.flips, lock_word_);
        }
    }
    top_->q = q;
    top_->err_s = err;
}

void Harness::half(bool rising) {
    t_ += 2e-9;
    draw_word();
    top_->eval();
    saif_dump();
    t_ += 2e-9;
    if (rising) edge_addr_ = top_->addr;
    top_->clk125 = rising ? 1 : 0;
    top_->eval();
    saif_dump();
}

void Harness::after_rise() {
    if (!in_reset_) ++cyc_;
    if (edge_addr_ == R_STATUS) status_ = top_->rdata;
    const auto c = codes();
    const bool cal = top_->cal_en, idle = top_->tx_idle_req;
    if (cal && cal_first_ < 0) cal_first_ = static_cast<std::int64_t>(cyc_);
    if (c != seen_codes_ || cal != seen_cal_ || idle != seen_idle_) {
        pend_.push_back({t_ + s_.dac_settle_s, c, cal, idle});
        seen_codes_ = c;
        seen_cal_ = cal;
        seen_idle_ = idle;
    }
    if (keep_trace && (c != (trace.empty() ? std::array<int, 5>{} : trace.back().codes) ||
                       state() != last_state_)) {
        trace.push_back({t_ * 1e9, state(), c});
        last_state_ = state();
    }
}

void Harness::cycle() {
    half(false);
    half(true);
    after_rise();
}

void Harness::reset() {
    top_->rst_n = 0;
    for (int i = 0; i < 4; ++i) cycle();
    top_->rst_n = 1;    // released between edges; rst_sync releases on the second rising edge
    in_reset_ = false;
    cyc_ = 0;
    for (int i = 0; i < 3; ++i) cycle();    // the bus works from the third edge after the release
}

void Harness::write(int addr, int data) {
    top_->addr = addr & 31;
    top_->wdata = data & 0xff;
    top_->we = 1;
    cycle();
    top_->we = 0;
    top_->addr = R_STATUS;
}

int Harness::read(int addr) {
    top_->addr = addr & 31;
    cycle();
    const int v = top_->rdata;
    top_->addr = R_STATUS;
    cycle();                 // status_ is fresh again
    return v;
}

// ---- the model's ideal
double inv_threshold(const nattap::Params& p, nattap::Slicer s, double v) {
    const auto& t = p.thr_v[s];
    if (v <= t[0]) return -128.0;
    if (v >= t[255]) return 127.0;
    for (int i = 0; i < 255; ++i)
        if (v >= t[i] && v <= t[i + 1]) {
            const double d = t[i + 1] - t[i];
            return (i - 128) + (d > 0 ? (v - t[i]) / d : 0.0);
        }
    throw std::runtime_error("inv_threshold: the table of slicer " + std::to_string(s) +
                             " is not monotone");
}

int best_code(const nattap::Params& p, nattap::Slicer s, double v) {
    int best = -128;
    for (int c = -128; c <= 127; ++c)
        if (std::fabs(nattap::threshold(p, s, c) - v) < std::fabs(nattap::threshold(p, s, best) - v))
            best = c;
    return best;
}

double y_level(const nattap::Params& p, double x) {
    return p.ysat_v * std::tanh(x / p.ysat_v) + p.ctle_offset_v;
}

}  // namespace tb
