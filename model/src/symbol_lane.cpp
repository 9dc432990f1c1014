// symbol_lane.cpp: the lane at symbol rate for the logic's bench.
//   transmitter  p_n = 2 b_n - 1 (PRBS7: b[n] = b[n-6] xor b[n-7]; PRBS31: b[n] = b[n-28] xor b[n-31]),
//                0 when idle;  q_n = c(-1) p_{n+1} + c(0) p_n + c(1) p_{n-1}
//   y at UI k    y_lin = sum_j cursor[j] q_{k + main - j};  y = ysat tanh(y_lin / ysat) + offset + n
//                (cal: y = offset + n); n ~ N(0, noise_out_vrms of the code)
//   slicers      d_s = (y - thr_s(code_s) > 0), a fair coin when t(v) > t_avail (no residual
//                offset: see decide)
//   chain        b(k) = b(k-1) ? qa(k) : qb(k);  err_s = e of the UI on q2
#include "nattap_model.h"

#include <cmath>

namespace nattap {

namespace {
constexpr std::int64_t kRing = 4096;      // symbols kept: the pulse's span plus last_tx_bit's reach
constexpr int kBackMax = 1024;
}  // namespace

SymbolLane::SymbolLane(const Params& p, const Config& c) : p_(p), c_(c), rng_(c.seed) {
    if (c_.ctle_code < 0 || c_.ctle_code > 7 || p_.ctle.size() != 8)
        throw std::invalid_argument("SymbolLane: ctle_code must be 0..7 (and Params must hold codes 0..7)");
    if (c_.prbs != 7 && c_.prbs != 31) throw std::invalid_argument("SymbolLane: prbs must be 7 or 31");
    const std::uint32_t mask = c_.prbs == 7 ? 0x7Fu : 0x7FFFFFFFu;
    if ((c_.prbs_seed & mask) == 0 || (c_.prbs_seed & ~mask) != 0)
        throw std::invalid_argument("SymbolLane: prbs_seed must be a nonzero " + std::to_string(c_.prbs) + "-bit register");
    if (c_.word_offset < 0 || c_.word_offset > 7) throw std::invalid_argument("SymbolLane: word_offset must be 0..7");
    if (!(c_.noise_scale >= 0.0)) throw std::invalid_argument("SymbolLane: noise_scale must be >= 0");
    lfsr_ = c_.prbs_seed;

    if (!c_.cursors_v.empty()) {
        cur_even_ = c_.cursors_v;
        main_ = c_.main;
        cur_odd_ = c_.cursors_odd_v.empty() ? cur_even_ : c_.cursors_odd_v;
    } else {
        const PulseCursors* pc = nullptr;
        for (const auto& e : p_.pulse)
            if (e.code == c_.ctle_code) pc = &e;
        if (!pc) throw std::runtime_error("SymbolLane: no cursors given and the table (corner " + p_.corner +
                                          ") holds no pulse for CTLE code " + std::to_string(c_.ctle_code));
        if (p_.pulse_fir[0] != 0.0 || p_.pulse_fir[1] != 1.0 || p_.pulse_fir[2] != 0.0)
            throw std::runtime_error("SymbolLane: the table's pulse was taken with FIR other than (0, 1, 0)");
        cur_even_ = pc->cursors_v;
        main_ = pc->main;
        cur_odd_ = c_.cursors_odd_v.empty() ? (pc->cursors_odd_v.empty() ? cur_even_ : pc->cursors_odd_v)
                                            : c_.cursors_odd_v;
    }
    if (cur_even_.empty()) throw std::invalid_argument("SymbolLane: empty cursors");
    if (cur_odd_.size() != cur_even_.size()) throw std::invalid_argument("SymbolLane: odd cursors differ in length");
    if (main_ < 0 || main_ >= static_cast<int>(cur_even_.size()))
        throw std::invalid_argument("SymbolLane: main outside the cursors");
    if (static_cast<std::int64_t>(cur_even_.size()) + kBackMax + 8 > kRing)
        throw std::invalid_argument("SymbolLane: pulse longer than the lane keeps");

    hist_.assign(kRing, 0);
    bits_.assign(kRing, -1);
    k_ = c_.word_offset;              // q bit i = b(8w + i + word_offset)
}

void SymbolLane::set_codes(const std::array<int, 5>& codes) {
    for (int s = 0; s < 5; ++s)
        if (codes[s] < -128 || codes[s] > 127)
            throw std::out_of_range("SymbolLane::set_codes: code " + std::to_string(codes[s]) + " outside -128..127");
    codes_ = codes;
}

void SymbolLane::set_cal(bool on) { cal_ = on; }
void SymbolLane::set_tx_idle(bool idle) { idle_ = idle; }

// PRBS register: the last bits, the newest in bit 0; the new bit is b[n-6] xor b[n-7] (PRBS7) or
// b[n-28] xor b[n-31] (PRBS31), as nattap/prbs.py.
int SymbolLane::prbs_next() {
    int bit;
    if (c_.prbs == 7) {
        bit = static_cast<int>(((lfsr_ >> 6) ^ (lfsr_ >> 5)) & 1u);
        lfsr_ = ((lfsr_ << 1) | static_cast<std::uint32_t>(bit)) & 0x7Fu;
    } else {
        bit = static_cast<int>(((lfsr_ >> 30) ^ (lfsr_ >> 27)) & 1u);
        lfsr_ = ((lfsr_ << 1) | static_cast<std::uint32_t>(bit)) & 0x7FFFFFFFu;
    }
    return bit;
}

// The pattern runs on while the far end idles; an idle UI sends p = 0.
void SymbolLane::send_until(std::int64_t n) {
    while (sent_ <= n) {
        int b = prbs_next();
        hist_[sent_ % kRing] = idle_ ? 0 : 2 * b - 1;
        bits_[sent_ % kRing] = idle_ ? -1 : b;
        ++sent_;
    }
}

double SymbolLane::tx_symbol(std::int64_t n) {
    if (n < 0) return 0.0;                    // the line is quiet before the first symbol
    send_until(n);
    return hist_[n % kRing];
}

double SymbolLane::tx_fir(std::int64_t n) {
    const auto& c = c_.fir;
    return c[0] * tx_symbol(n + 1) + c[1] * tx_symbol(n) + c[2] * tx_symbol(n - 1);
}

double SymbolLane::y_at(std::int64_t k) {
    const bool even = ((k - c_.word_offset) % 2) == 0;
    const auto& cur = even ? cur_even_ : cur_odd_;
    double y;
    if (cal_) {
        send_until(k + main_ + 1);             // the far end runs on; the CTLE input is shorted
        y = p_.ctle_offset_v;
    } else {
        double y_lin = 0.0;
        for (std::size_t j = 0; j < cur.size(); ++j) y_lin += cur[j] * tx_fir(k + main_ - static_cast<std::int64_t>(j));
        y = p_.ysat_v * std::tanh(y_lin / p_.ysat_v) + p_.ctle_offset_v;
    }
    return y + c_.noise_scale * p_.ctle[c_.ctle_code].noise_out_vrms * standard_normal(rng_);
}

// No residual offset here (slicer_decides, not slicer_decides_residual): this lane is the logic's
// training on the model, and offset_cal's trim would cancel a residual applied from power-up,
// moving every code by about -residual; the transistor lane (nominal devices, no residual) would
// then sit a residual off those codes (review Y2). The residual acts only where no trim sees it:
// the AMI model's decisions at the trained codes.
bool SymbolLane::decide(Slicer s, double y) {
    return slicer_decides(p_, s, codes_[s], y - c_.extra_offset_v[s], rng_);
}

SymbolLane::Word SymbolLane::next_word() {
    Word w{0, false};
    for (int i = 0; i < 8; ++i, ++k_, ++ui_) {
        const double y = y_at(k_);
        const bool even = (i % 2) == 0;
        const bool qa = decide(even ? A_E : A_O, y);
        const bool qb = decide(even ? B_E : B_O, y);
        if (even) {
            const bool e = decide(E, y);
            if (i == 2) w.err_s = e;
        }
        const int b = prev_bit_ ? qa : qb;
        prev_bit_ = b;
        w.q = static_cast<std::uint8_t>(w.q | (b << i));
    }
    return w;
}

int SymbolLane::last_tx_bit(int back) const {
    if (back < 0 || back >= kBackMax) throw std::out_of_range("last_tx_bit: back must be 0..1023");
    const std::int64_t n = k_ - 1 - back;
    if (n < 0) throw std::out_of_range("last_tx_bit: before the first decided UI");
    return bits_[n % kRing];
}

}  // namespace nattap
