// bench.cpp: the logic's self-checking bench around the model (mode `bench`) and the h1 spread
// over seeds (mode `spread`). Each case runs rx_ctrl from reset on one corner's table and checks
// what it ends with against the model's ideal, computed from the same table:
//   trim of slicer s:  the code whose threshold (plus any added offset) is nearest the CTLE's
//                      offset, which y is with the input shorted; exact where the noise lets
//                      the counts tell the two codes that bracket y apart (tells(): their
//                      expected counts' distances from N/2 differ by more than three standard
//                      deviations of the difference), else within one code;
//   h1 at y:           ysat/2 (tanh((h0 + h1)/ysat) - tanh((h0 - h1)/ysat)), the half distance
//                      between the compressed levels y(1 after 1) and y(1 after 0), which is also
//                      where the best threshold of A (+h1) and B (-h1) lies;
//   data codes:        the code of each data slicer nearest offset +- h1 at y;
//   the logic's aim:   (L++ - L-+) x R / 128 with L++, L-+ the error slicer's fractional codes at
//                      y(1 after 1) and y(1 after 0): what it finds with its one ratio R, which
//                      differs from the data codes' h1 by |h1| |ratio / (R / 64) - 1| (W3).
// The training cases (convergence at each corner, h1 = 0.85 h0, the measured ratio, negative h1)
// train on PRBS31, the training pattern of the design: on PRBS7, whose seven-bit state ties each
// LMS sample's ISI to the last one's, h1 comes out about 0.6 code low (doc/notes/logic.md).
// Prints "case NAME: pass|FAIL (why)" for each case, then failures and cases.
#include <sys/resource.h>

#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>

#include "bench.h"
#include "training.h"

namespace tb {
namespace {

using nattap::Params;
using nattap::Slicer;

const char* kCorners[] = {"tt", "ss_hot", "ss_cold", "ff_cold"};

// the bench's reference pulse at y (FIR 0, 1, 0): h1 = 0.4 h0, a precursor and a short tail;
// 81 mV of eye without the DFE, so the first LMS blocks see right decisions
const std::vector<double> kRefPulse = {0.012, 0.250, 0.100, 0.030, 0.015, -0.008, 0.004};
const int kRefMain = 1;

struct Expect {
    std::array<int, 5> trims{}, codes{};   // ideal trims, ideal data codes (ce: L++)
    std::array<bool, 5> tells{};            // the trim's counts can tell its bracketing codes apart
    double h1_y = 0, h1_true = 0;           // h1 at y (V), in data codes (fractional, A_E)
    double aim = 0;                         // the logic's aim with its R (data codes, fractional)
    double w3 = 0;                          // |aim - h1_true|, data codes
    double step_v = 0;                      // the data step (A_E, mean over -64..63)
    double eo = 0;                          // |h1 in A_O codes - h1 in A_E codes|: the logic applies
                                            //   one h1 code to both phases, whose steps differ
};

// offset_cal's counts of N samples at the two codes that bracket y (threshold below and above):
// each expected count N Phi((y - T) / sigma), its variance N p (1 - p); the logic keeps the code
// whose count lies nearer N/2. True when the two distances from N/2 differ by more than three
// standard deviations of their difference, so that the noise lets the counts tell.
bool tells(const Params& p, Slicer s, double y, double sigma, int n) {
    int lo = -128;
    while (lo < 126 && nattap::threshold(p, s, lo + 1) <= y) ++lo;
    if (nattap::threshold(p, s, lo) > y || nattap::threshold(p, s, lo + 1) <= y) return false;   // off the range
    double dev[2], var = 0;
    for (int i = 0; i < 2; ++i) {
        const double q = 0.5 * std::erfc(-(y - nattap::threshold(p, s, lo + i)) / (sigma * std::sqrt(2.0)));
        dev[i] = std::fabs(n * q - n / 2.0);
        var += n * q * (1 - q);
    }
    return std::fabs(dev[0] - dev[1]) > 3 * std::sqrt(var);
}

const int kCalN = 64;   // N of offset_cal at the register's reset value (regs.sv: n_log2 6)

Expect expect(const Params& p, const std::vector<double>& cur, int main, int R,
              const std::array<double, 5>& extra, int ctle_code = 7) {
    Expect x;
    const double h0 = cur.at(main), h1 = (main + 1 < static_cast<int>(cur.size())) ? cur[main + 1] : 0.0;
    const double off = p.ctle_offset_v;
    const double sigma = p.ctle.at(ctle_code).noise_out_vrms;
    for (int s = 0; s < 5; ++s) {
        x.trims[s] = best_code(p, static_cast<Slicer>(s), off - extra[s]);
        x.tells[s] = tells(p, static_cast<Slicer>(s), off - extra[s], sigma, kCalN);
    }
    const double ypp = y_level(p, h0 + h1), ymp = y_level(p, h0 - h1);
    x.h1_y = (ypp - ymp) / 2;
    x.codes[0] = best_code(p, nattap::A_E, off + x.h1_y - extra[0]);
    x.codes[1] = best_code(p, nattap::B_E, off - x.h1_y - extra[1]);
    x.codes[2] = best_code(p, nattap::A_O, off + x.h1_y - extra[2]);
    x.codes[3] = best_code(p, nattap::B_O, off - x.h1_y - extra[3]);
    x.codes[4] = best_code(p, nattap::E, ypp - extra[4]);
    x.h1_true = inv_threshold(p, nattap::A_E, off + x.h1_y) - inv_threshold(p, nattap::A_E, off);
    const double dl = inv_threshold(p, nattap::E, ypp) - inv_threshold(p, nattap::E, ymp);
    x.aim = dl * R / 128.0;
    x.w3 = std::fabs(x.aim - x.h1_true);
    x.step_v = nattap::data_step_v(p, nattap::A_E);
    x.eo = std::fabs(inv_threshold(p, nattap::A_O, off + x.h1_y) - inv_threshold(p, nattap::A_O, off)
                     - x.h1_true);
    return x;
}

std::string fmt(const char* f, ...) __attribute__((format(printf, 1, 2)));
std::string fmt(const char* f, ...) {
    char b[512];
    va_list a;
    va_start(a, f);
    vsnprintf(b, sizeof b, f, a);
    va_end(a);
    return b;
}

std::string codes_str(const std::array<int, 5>& c) {
    return fmt("%d %d %d %d %d", c[0], c[1], c[2], c[3], c[4]);
}

struct Result { bool pass; std::string why; };

LaneSetup lane_setup(int ctle_code, const std::vector<double>& cur, int main, std::uint64_t seed,
                     int word_offset, int prbs = 7) {
    LaneSetup s;
    s.lane.prbs = prbs;
    if (prbs == 31) s.lane.prbs_seed = 0x5A5A5A5u + 977u * static_cast<unsigned>(seed);
    s.lane.ctle_code = ctle_code;
    s.lane.cursors_v = cur;
    s.lane.main = main;
    s.lane.seed = seed;
    s.lane.word_offset = word_offset;
    return s;
}

// a training that must end in DONE with the ideal codes: trims within one code; h1 within one code of
// the logic's aim; the data codes within one code plus the W3 term (what the one ratio R leaves)
Result check_converged(const Outcome& o, const Expect& x) {
    const std::string d =
        fmt("trims %s (ideal %s), codes %s (ideal %s), h1 %d (aim %.2f, true %.2f data codes; "
            "%+.1f mV from the true h1 at y, W3 term %.1f mV, even-odd %.1f codes), L++ %.2f L-+ %.2f error codes, R %d, "
            "%llu cycles",
            codes_str(o.trims).c_str(), codes_str(x.trims).c_str(), codes_str(o.codes).c_str(),
            codes_str(x.codes).c_str(), o.h1, x.aim, x.h1_true, (o.h1 - x.h1_true) * x.step_v * 1e3,
            x.w3 * x.step_v * 1e3, x.eo, o.lpp_q4 / 16.0, o.lmp_q4 / 16.0, o.ratio,
            static_cast<unsigned long long>(o.cycles));
    if (o.state != DONE) return {false, "ended " + o.status() + ": " + d};
    // the logic's own arithmetic, bit for bit: h1 = floor(((L++ - L-+) R + 1024) / 2048)
    const long long prod = static_cast<long long>(o.lpp_q4 - o.lmp_q4) * o.ratio + 1024;
    const long long h1_rtl = (prod >= 0) ? prod / 2048 : -((-prod + 2047) / 2048);
    if (o.h1 != h1_rtl)
        return {false, fmt("h1 %d is not round((L++ - L-+) R / 2048) = %lld from the levels %d/16 and %d/16: ",
                           o.h1, h1_rtl, o.lpp_q4, o.lmp_q4) + d};
    for (int s = 0; s < 5; ++s)
        if (std::abs(o.trims[s] - x.trims[s]) > (x.tells[s] ? 0 : 1))
            return {false, fmt("trim of slicer %d is %d, ideal %d (%s): ", s, o.trims[s], x.trims[s],
                               x.tells[s] ? "the counts tell, exact" : "the counts can't tell, within one") + d};
    if (std::fabs(o.h1 - x.aim) > 1.0)
        return {false, fmt("h1 %d is not within one code of the logic's aim %.2f: ", o.h1, x.aim) + d};
    // the data codes: one step, plus the W3 term where the logic runs its one R
    // the odd pair's codes also carry the even-odd difference of the steps (x.eo)
    for (int s = 0; s < 4; ++s) {
        const int tol = 1 + static_cast<int>(std::ceil(x.w3 + (s >= 2 ? x.eo : 0.0)));
        if (std::abs(o.codes[s] - x.codes[s]) > tol)
            return {false, fmt("code %d of slicer %d is %d from the ideal %d (tolerance %d): ", o.codes[s],
                               s, o.codes[s] - x.codes[s], x.codes[s], tol) + d};
    }
    if (std::abs(o.codes[4] - x.codes[4]) > 1)
        return {false, fmt("ce %d is not within one code of L++ %d: ", o.codes[4], x.codes[4]) + d};
    return {true, d};
}

}  // namespace

// ---- the cases
int run_bench(const std::map<std::string, Params>& tables, const std::string& trace_path) {
    double ratio_sum = 0;
    for (const char* c : kCorners) ratio_sum += tables.at(c).step_ratio;
    const int r_mean = static_cast<int>(std::lround(64.0 * ratio_sum / 4));
    const std::array<double, 5> none{};
    int failures = 0, cases = 0;
    auto report = [&](const std::string& name, const Result& r) {
        ++cases;
        failures += !r.pass;
        std::printf("case %s: %s (%s)\n", name.c_str(), r.pass ? "pass" : "FAIL", r.why.c_str());
        std::fflush(stdout);
    };
    auto guard = [&](const std::string& name, const std::function<Result()>& f) {
        try {
            report(name, f());
        } catch (const std::exception& e) {
            report(name, {false, std::string("the case could not run: ") + e.what()});
        }
    };

    // R: the reset value is the design's one ratio, 64 x the mean of the four tables
    guard("r_default", [&]() -> Result {
        Harness h(tables.at("tt"), lane_setup(7, kRefPulse, kRefMain, 1, 0));
        h.reset();
        const int r = h.read(R_RATIO);
        return {r == r_mean, fmt("reset R %d, 64 x mean step ratio of the tables %.4f -> %d", r,
                                 ratio_sum / 4, r_mean)};
    });

    // training converges at every corner (the reference pulse, the reset R)
    const int offsets[] = {0, 3, 5, 6};
    for (int i = 0; i < 4; ++i) {
        const std::string c = kCorners[i];
        guard("converge_" + c, [&]() -> Result {
            const Params& p = tables.at(c);
            std::vector<TraceRow> tr;
            const bool want_trace = (c == "tt") && !trace_path.empty();
            Outcome o = run_training(p, lane_setup(7, kRefPulse, kRefMain, 11 + i, offsets[i], 31), {}, 2,
                                     want_trace ? &tr : nullptr);
            Result r = check_converged(o, expect(p, kRefPulse, kRefMain, o.ratio, none));
            if (want_trace) {
                std::ofstream f(trace_path);
                f << "# generated by make -C tb bench (tb/bench.cpp), case converge_tt: rx_ctrl on the "
                     "model, table of the corner tt, reference pulse, PRBS31\n";
                f << "t_ns,state,cae,cbe,cao,cbo,ce\n";
                for (const auto& row : tr)
                    f << fmt("%.1f,%s,%d,%d,%d,%d,%d\n", row.t_ns, state_name(row.state), row.codes[0],
                             row.codes[1], row.codes[2], row.codes[3], row.codes[4]);
                if (!f) return {false, "cannot write the trace " + trace_path};
            }
            return r;
        });
    }

    // calibration that can't succeed: B_O's offset past the trim range
    guard("cal_trim_range", [&]() -> Result {
        const Params& p = tables.at("tt");
        LaneSetup s = lane_setup(7, kRefPulse, kRefMain, 21, 0);
        const double top = nattap::threshold(p, nattap::B_O, 127) - nattap::threshold(p, nattap::B_O, -128);
        s.lane.extra_offset_v[nattap::B_O] = top;   // beyond the whole range of its DAC
        Outcome o = run_training(p, s, {}, 0);
        const std::string d = fmt("ended %s, slicer %d, after %llu cycles (CAL time-out at %llu)",
                                  o.status().c_str(), o.slicer, static_cast<unsigned long long>(o.cycles),
                                  static_cast<unsigned long long>(o.bound));
        return {o.status() == "CAL, trim range" && o.slicer == nattap::B_O, d};
    });

    // the trim's end test (review H12): after seven halvings from 0 the search stands on an odd
    // code and compares it with the even neighbour it steps to, the later code. Each slicer's
    // offset puts y 1.5 noise sigmas from an odd code's threshold, on the side of the even one
    // (run a: above code 5, towards 6; run b: below code -7, towards -8; the slicers alternate,
    // and the two runs swap them): the odd code is the nearer. The rule (the count nearer N/2)
    // picks it with about 98.6 % probability a slicer (the counts' difference 2.2 standard
    // deviations), so the case asks for 8 of the 10 trims on the nearer code and none more than
    // one code off. A count that starts with one word of the previous code (a settle shorter
    // than the DAC's) pulls the later code's count towards N/2 by about 7 of 64 and picks the
    // even code about 9 times in 10 (doc/failures.rst R11).
    guard("trim_nearer", [&]() -> Result {
        const Params& p = tables.at("tt");
        const double sigma = p.ctle.at(7).noise_out_vrms;
        int nearer = 0, off_by_more = 0;
        std::string d;
        for (int run = 0; run < 2; ++run) {
            std::array<double, 5> off{};
            std::array<int, 5> want{};
            for (int sl = 0; sl < 5; ++sl) {
                const bool up = ((sl + run) % 2) == 0;
                const auto sv = static_cast<Slicer>(sl);
                const int c = up ? 5 : -7;
                const double y = nattap::threshold(p, sv, c) + (up ? 1.5 : -1.5) * sigma;
                off[sl] = p.ctle_offset_v - y;                  // the slicer sees y - extra
                want[sl] = best_code(p, sv, y);
            }
            LaneSetup s = lane_setup(7, kRefPulse, kRefMain, 25 + run, 0, 31);
            s.lane.extra_offset_v = off;
            Outcome o = run_training(p, s, {}, 2);
            for (int sl = 0; sl < 5; ++sl) {
                nearer += o.trims[sl] == want[sl];
                off_by_more += std::abs(o.trims[sl] - want[sl]) > 1;
            }
            d += fmt("%srun %c: trims %s, nearer codes %s, ended %s", run ? "; " : "", run ? 'b' : 'a',
                     codes_str(o.trims).c_str(), codes_str(want).c_str(), o.status().c_str());
        }
        return {nearer >= 8 && off_by_more == 0,
                fmt("%d of 10 trims on the nearer code (at least 8), %d more than one code off: ", nearer,
                    off_by_more) + d};
    });

    // each time-out, with a small time-out register
    guard("timeout_cal", [&]() -> Result {
        Outcome o = run_training(tables.at("tt"), lane_setup(7, kRefPulse, kRefMain, 31, 0),
                                 {{R_N, 12}, {R_TO_CAL, 0}}, 0);
        return {o.status() == "CAL, time-out",
                fmt("N 4096 samples a count, CAL time-out 16384 cycles: ended %s", o.status().c_str())};
    });
    guard("timeout_adapt", [&]() -> Result {
        LaneSetup s = lane_setup(7, kRefPulse, kRefMain, 32, 0);
        s.far_end_silent = true;
        Outcome o = run_training(tables.at("tt"), s, {{R_TO_ADAPT, 0}}, 0);
        return {o.status() == "ADAPT, time-out",
                fmt("far end never sends, ADAPT time-out 16384 cycles: ended %s", o.status().c_str())};
    });
    guard("timeout_check", [&]() -> Result {
        Outcome o = run_training(tables.at("tt"), lane_setup(7, kRefPulse, kRefMain, 33, 0),
                                 {{R_TO_CHECK, 0}}, 2);
        return {o.status() == "CHECK, time-out",
                fmt("far end PRBS7, checker PRBS31, CHECK time-out 16384 cycles: ended %s",
                    o.status().c_str())};
    });

    // h1 = 0.85 h0 at the corner of the smallest step
    guard("h1_085_ss_hot", [&]() -> Result {
        const Params& p = tables.at("ss_hot");
        const std::vector<double> cur = {0.010, 0.300, 0.255, 0.015, -0.006};
        Outcome o = run_training(p, lane_setup(7, cur, 1, 41, 2, 31), {}, 2);
        return check_converged(o, expect(p, cur, 1, o.ratio, none));
    });

    // a step ratio other than 2: R written from ff_cold's own measured ratio (64 x step_ratio);
    // the table's ratio is a mean over codes -64..63, so what it leaves at the codes in use is the
    // same W3 term as in the other cases; the line also gives what R = 128 (ratio 2) would leave
    guard("ratio_measured_ff_cold", [&]() -> Result {
        const Params& p = tables.at("ff_cold");
        const int r = static_cast<int>(std::lround(64.0 * p.step_ratio));
        Outcome o = run_training(p, lane_setup(7, kRefPulse, kRefMain, 51, 1, 31), {{R_RATIO, r}}, 2);
        const Expect x = expect(p, kRefPulse, kRefMain, r, none);
        const Expect x2 = expect(p, kRefPulse, kRefMain, 128, none);
        Result res = check_converged(o, x);
        res.why += fmt("; with R 128 (ratio 2) the aim would be %.2f codes, %+.1f mV from the true h1", x2.aim,
                       (x2.aim - x2.h1_true) * x2.step_v * 1e3);
        return res;
    });

    // err_s one word late: must end in FAIL, not DONE with a wrong h1
    guard("err_s_late", [&]() -> Result {
        const Params& p = tables.at("tt");
        LaneSetup s = lane_setup(7, kRefPulse, kRefMain, 61, 0);
        s.err_late_words = 1;
        Outcome o = run_training(p, s, {}, 0);
        return {o.state == FAIL, fmt("ended %s, h1 %d, L++ %d, L-+ %d, trim_E about %d", o.status().c_str(),
                                     o.h1, o.lpp, o.lmp, best_code(p, nattap::E, p.ctle_offset_v))};
    });

    // the err_s alignment check across h1 (review X1): h1 = 0, -0.05 h0 and 0.85 h0 (h0 = 250 mV),
    // each aligned (DONE with the ideal codes), one word late and one word early (FAIL, "ADAPT,
    // err_s alignment")
    {
        const double h1s[] = {0.0, -0.0125, 0.2125};
        const char* names[] = {"h1_zero", "h1_small_negative", "h1_085_tt"};
        for (int i = 0; i < 3; ++i) {
            std::vector<double> cur = kRefPulse;
            cur[kRefMain + 1] = h1s[i];
            guard(std::string("align_") + names[i], [&]() -> Result {
                const Params& p = tables.at("tt");
                Outcome o = run_training(p, lane_setup(7, cur, kRefMain, 121 + i, 2, 31), {}, 2);
                return check_converged(o, expect(p, cur, kRefMain, o.ratio, none));
            });
            for (int late : {1, -1}) {
                guard(std::string("align_") + names[i] + (late > 0 ? "_late" : "_early"), [&]() -> Result {
                    const Params& p = tables.at("tt");
                    LaneSetup s = lane_setup(7, cur, kRefMain, 131 + 2 * i + (late > 0), 2, 31);
                    s.err_late_words = late;
                    Outcome o = run_training(p, s, {}, 2);
                    return {o.state == FAIL && o.status() == "ADAPT, err_s alignment",
                            fmt("err_s one word %s: ended %s, h1 %d", late > 0 ? "late" : "early",
                                o.status().c_str(), o.h1)};
                });
            }
        }
    }

    // a data code past its rail is clamped and flagged, not failed (review X3): the ss_hot table
    // (smallest step), h1 = 0.85 h0max with h0max = 335 mV, slicer A_E offset so that its
    // trim + h1 lands four steps past +127 (its trim then lies past the plan's 80 mV headroom)
    guard("clip_ss_hot", [&]() -> Result {
        const Params& p = tables.at("ss_hot");
        const std::vector<double> cur = {0.012, 0.335, 0.28475, 0.030, 0.015, -0.008, 0.004};
        // the offset that puts trim + h1 four steps past +127 on this table
        std::array<double, 5> off{};
        off[nattap::A_E] = -(nattap::threshold(p, nattap::A_E, 127) - 0.28475
                             + 4 * nattap::data_step_v(p, nattap::A_E));
        LaneSetup s = lane_setup(7, cur, 1, 141, 1, 31);
        s.lane.extra_offset_v = off;
        Outcome o = run_training(p, s, {}, 2);
        return {o.state == DONE && (o.flags & 2) && o.codes[0] == 127,
                fmt("ended %s, flags 0x%02x, cae %d, h1 %d", o.status().c_str(), o.flags, o.codes[0], o.h1)};
    });

    // CAL held off until the common-mode wait: start written at once after reset's release
    guard("cal_held_off", [&]() -> Result {
        Outcome o = run_training(tables.at("tt"), lane_setup(7, kRefPulse, kRefMain, 71, 0), {}, 0);
        const double t = o.cal_en_first * 8e-9;     // s after reset's release
        const double residual = std::exp(-t / 0.4e-3);
        return {o.cal_en_first >= 250000 && o.state == DONE,
                fmt("cal_en first rose %lld cycles (%.3f ms) after reset's release; pads' common mode "
                    "from discharged: %.2f %% of its step left (tau 0.4 ms); ended %s",
                    static_cast<long long>(o.cal_en_first), t * 1e3, 100 * residual, o.status().c_str())};
    });

    // PRBS errors injected after CHECK's lock, counted exactly
    auto injected = [&](int prbs, int n, std::uint64_t seed) -> Result {
        LaneSetup s = lane_setup(7, kRefPulse, kRefMain, seed, 0, prbs);
        for (int k = 0; k < n; ++k) s.flips.push_back({40 + 70 * k, (3 * k + 1) % 8});
        Outcome o = run_training(tables.at("tt"), s, {}, prbs == 31 ? 2 : 0);
        return {o.flips == n && o.errors == static_cast<unsigned>(n) && o.status() == "CHECK, bit errors",
                fmt("%d bits flipped, %u counted, ended %s", o.flips, o.errors, o.status().c_str())};
    };
    guard("prbs7_errors", [&]() { return injected(7, 5, 81); });
    guard("prbs31_errors", [&]() { return injected(31, 7, 82); });

    // PRBS31: one bit flipped while the checker loads (8-bit words 2..5 of CHECK, bit 6: the
    // register bits s[19..30] that one word's predictions leave untested fall among them), one
    // after its lock: only the one after the lock is counted, once (review H3)
    guard("prbs31_flip_loading", [&]() -> Result {
        std::string d;
        bool pass = true;
        for (int k = 2; k <= 5; ++k) {
            LaneSetup s = lane_setup(7, kRefPulse, kRefMain, 83 + k, 0, 31);
            s.flips_loading.push_back({k, 6});
            s.flips.push_back({40, 3});
            Outcome o = run_training(tables.at("tt"), s, {}, 2);
            const bool ok = o.flips == 2 && o.errors == 1u && o.status() == "CHECK, bit errors";
            pass = pass && ok;
            d += fmt("%sword %d: %d flipped, %u counted, ended %s", k > 2 ? "; " : "", k, o.flips, o.errors,
                     o.status().c_str());
        }
        return {pass, d};
    });

    // h1 of negative sign
    guard("h1_negative", [&]() -> Result {
        const Params& p = tables.at("ss_cold");
        const std::vector<double> cur = {0.012, 0.250, -0.100, 0.030, 0.015, -0.008, 0.004};
        Outcome o = run_training(p, lane_setup(7, cur, 1, 91, 4, 31), {}, 2);
        return check_converged(o, expect(p, cur, 1, o.ratio, none));
    });

    // CHECK must not pass a dead, inverted or bit-reversed stream (W2)
    auto stream_fault = [&](QFault f, std::uint64_t seed) -> Result {
        LaneSetup s = lane_setup(7, kRefPulse, kRefMain, seed, 0);
        s.check_fault = f;
        Outcome o = run_training(tables.at("tt"), s, {{R_TO_CHECK, 0}}, 0);
        return {o.state == FAIL && o.fail_state == CHECK,
                fmt("ended %s, %u errors counted", o.status().c_str(), o.errors)};
    };
    guard("check_stuck0", [&]() { return stream_fault(QFault::stuck0, 101); });
    guard("check_inverted", [&]() { return stream_fault(QFault::inverted, 102); });
    guard("check_reversed", [&]() { return stream_fault(QFault::reversed, 103); });

    struct rusage ru;
    getrusage(RUSAGE_SELF, &ru);
    std::printf("# CPU %.1f s (getrusage of the bench)\n",
                ru.ru_utime.tv_sec + ru.ru_stime.tv_sec + 1e-6 * (ru.ru_utime.tv_usec + ru.ru_stime.tv_usec));
    std::printf("failures = %d\ncases = %d\n", failures, cases);
    return 0;
}

// ---- the h1 spread over seeds (W4): the reference pulse at each corner
RegWrite parse_reg(const std::string& s) {
    const std::size_t e = s.find('=');
    if (e == std::string::npos) throw std::runtime_error("--reg wants ADDR=VALUE, got " + s);
    const int a = std::stoi(s.substr(0, e)), v = std::stoi(s.substr(e + 1));
    if (a < 0 || a > 31 || v < 0 || v > 255) throw std::runtime_error("--reg: address 0..31, value 0..255: " + s);
    return {a, v};
}

int run_spread(const std::map<std::string, Params>& tables, int seeds, const std::vector<RegWrite>& regs,
               bool late, int prbs) {
    const std::array<double, 5> none{};
    std::printf("# h1 over %d runs a corner (noise seed, word alignment and the pattern's start varied), reference "
                "pulse, PRBS%d, R and registers as set; error = h1 - true h1 at y%s\n", seeds, prbs,
                late ? "; err_s one word late" : "");
    for (const auto& r : regs) std::printf("# register %d written %d\n", r.addr, r.data);
    std::printf("# corner  step_mV  aim  true  W3_mV  h1_codes(min..max)  mean_err_mV  sd_err_mV  worst_err_mV  "
                "within_1_of_aim  not_done\n");
    for (const char* c : kCorners) {
        const Params& p = tables.at(c);
        double sum = 0, sum2 = 0, worst = 0;
        int lo = 1000, hi = -1000, n = 0, bad = 0, near = 0;
        Expect x;
        for (int k = 0; k < seeds; ++k) {
            LaneSetup ls = lane_setup(7, kRefPulse, kRefMain, 1000 + k, k % 8);
            ls.lane.prbs_seed = 1u + (37u * static_cast<unsigned>(k)) % 127u;   // the pattern's phase
            ls.err_late_words = late ? 1 : 0;
            ls.lane.prbs = prbs;
            if (prbs == 31) ls.lane.prbs_seed = 0x5A5A5A5u + 977u * static_cast<unsigned>(k);
            ls.lane.word_offset = k % 8;
            Outcome o = run_training(p, ls, regs, prbs == 31 ? 2 : 0);
            x = expect(p, kRefPulse, kRefMain, o.ratio, none);
            if (late) std::printf("#   %s seed %d: %s, L++ %d, L-+ %d, trim_E %d\n", c, 1000 + k,
                                  o.status().c_str(), o.lpp, o.lmp, o.trims[4]);
            if (o.state != DONE) { ++bad; continue; }
            const double e = (o.h1 - x.h1_true) * x.step_v * 1e3;
            near += std::fabs(o.h1 - x.aim) <= 1.0;
            sum += e; sum2 += e * e; ++n;
            if (std::fabs(e) > std::fabs(worst)) worst = e;
            lo = std::min(lo, o.h1); hi = std::max(hi, o.h1);
        }
        const double mean = n ? sum / n : 0, sd = n > 1 ? std::sqrt(std::max(0.0, (sum2 - n * mean * mean) / (n - 1))) : 0;
        std::printf("%-8s  %.3f  %.2f  %.2f  %.2f  %d..%d  %.2f  %.2f  %.2f  %d/%d  %d\n", c, x.step_v * 1e3,
                    x.aim, x.h1_true, x.w3 * x.step_v * 1e3, lo, hi, mean, sd, worst, near, n, bad);
        std::fflush(stdout);
    }
    return 0;
}

}  // namespace tb
