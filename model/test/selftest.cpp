// selftest.cpp: known-answer checks of the model's core, and a small command line for the tests.
//   model_selftest test CASES_DIR              every core check on tests/cases/model_params_*.json
//   model_selftest params FILE                 load a table: "ok CORNER" or "error: ..." (exit 2)
//   model_selftest dtime FILE V                decision time (s) at overdrive V
//   model_selftest impulse FILE CODE DT N      CTLE impulse (1/s), one sample a line
//   model_selftest lane FILE WORDS [key=value ...]
//        keys: code, prbs, seed, offset (word_offset), noise (scale), codes=a,b,c,d,e,
//        fir=cm1,c0,c1, cal=0|1, idle=0|1; prints "q_hex err_s sent_bits(q0 first)" a word
#include "nattap_model.h"

#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

using namespace nattap;

namespace {

int g_pass = 0, g_fail = 0;

void check(bool ok, const std::string& what) {
    if (ok) { ++g_pass; std::printf("ok    %s\n", what.c_str()); }
    else { ++g_fail; std::printf("FAIL  %s\n", what.c_str()); }
}

bool near(double a, double b, double tol) { return std::fabs(a - b) <= tol; }

// Throws std::runtime_error whose message holds `needle`?
bool throws_with(const std::function<void()>& f, const std::string& needle, std::string* msg = nullptr) {
    try { f(); } catch (const std::runtime_error& e) {
        if (msg) *msg = e.what();
        return std::string(e.what()).find(needle) != std::string::npos;
    } catch (...) { return false; }
    return false;
}

// Reference PRBS7 from its equation: b[n] = b[n-6] xor b[n-7], the seven bits before the first
// all ones (register seed 0x7F).
std::vector<int> prbs7_reference(int n) {
    std::vector<int> b(7, 1);
    for (int i = 0; i < n; ++i) b.push_back(b[b.size() - 6] ^ b[b.size() - 7]);
    return std::vector<int>(b.begin() + 7, b.end());
}

const std::array<int, 5> kDfeCodes = {84, -85, 84, -85, 0};   // trims -1, 0, -1, 0 +- 85 (h1 = 0.17 V)

void test_params(const std::string& dir) {
    Params p = load_params(dir + "/model_params_flat.json");
    check(p.corner == "flat" && p.ctle.size() == 8 && p.ctle[7].k == 0.5, "load_params reads the flat table");
    check(near(threshold(p, A_E, 0), 0.002, 1e-12) && near(threshold(p, B_E, -85), -0.1705, 1e-12) &&
              near(threshold(p, E, 127), 0.5, 1e-12),
          "threshold(): table values at codes 0, -85 and the clip at 127");
    bool hi = false, lo = false;
    try { threshold(p, A_E, 128); } catch (const std::out_of_range&) { hi = true; }
    try { threshold(p, A_E, -129); } catch (const std::out_of_range&) { lo = true; }
    check(hi && lo, "threshold(): codes 128 and -129 throw out_of_range");
    check(near(p.clock_delay_odd_s - p.clock_delay_s, 5.01e-10, 1e-15), "clock: both sampling instants read");
    check(p.pulse.size() == 2 && p.pulse[1].cursors_odd_v.size() == 4, "pulse: odd-phase cursors read");

    std::string m;
    bool ok = throws_with([&] { load_params(dir + "/model_params_thr255.json"); }, "slicers.thr_v[2]", &m) &&
              m.find("256") != std::string::npos && m.find("model_params_thr255.json") != std::string::npos;
    check(ok, "a 255-long threshold list throws, naming the key and the file: " + m);
    ok = throws_with([&] { load_params(dir + "/model_params_garbled.json"); }, "garbled JSON", &m) &&
         m.find("model_params_garbled.json") != std::string::npos;
    check(ok, "a garbled table throws: " + m);
    ok = throws_with([&] { load_params(dir + "/model_params_nokey.json"); }, "decision.tau_s", &m);
    check(ok, "a missing key throws, naming it: " + m);
    ok = throws_with([&] { load_params(dir + "/model_params_nocode.json"); }, "code 5 missing", &m);
    check(ok, "a missing CTLE code throws: " + m);
    ok = throws_with([&] { load_params(dir + "/model_params_absent.json"); }, "cannot open", &m);
    check(ok, "a missing file throws: " + m);
}

// The flat table's text with `from` replaced by `to`, written to a temporary file (removed by the
// caller); an empty path when `from` is not in the table.
std::string variant(const std::string& dir, const std::string& from, const std::string& to, const std::string& name) {
    std::ifstream f(dir + "/model_params_flat.json", std::ios::binary);
    std::stringstream ss;
    ss << f.rdbuf();
    std::string text = ss.str();
    const std::size_t at = text.find(from);
    if (at == std::string::npos) return "";
    text.replace(at, from.size(), to);
    const auto path = std::filesystem::temp_directory_path() /
                      ("nattap_selftest_" + std::to_string(::getpid()) + "_" + name);
    std::ofstream(path, std::ios::binary) << text;
    return path.string();
}

void test_residual_loader(const std::string& dir) {
    const Params p = load_params(dir + "/model_params_flat.json");
    check(p.residual_v == 0.0, "load_params reads slicers.residual_v (0 in the flat table)");
    const std::string key = "\"residual_v\": 0.0,";
    std::string m;
    const std::string gone = variant(dir, key, "", "noresidual.json");
    bool ok = !gone.empty() && throws_with([&] { load_params(gone); }, "slicers.residual_v': missing", &m) &&
              m.find("noresidual.json") != std::string::npos;
    check(ok, "a table without slicers.residual_v throws, naming the key and the file: " + m);
    const std::string neg = variant(dir, key, "\"residual_v\": -0.001,", "negresidual.json");
    ok = !neg.empty() && throws_with([&] { load_params(neg); }, "slicers.residual_v': must be >= 0", &m);
    check(ok, "a negative slicers.residual_v throws: " + m);
    const std::string big = variant(dir, key, "\"residual_v\": 0.0045,", "residual45.json");
    ok = !big.empty() && load_params(big).residual_v == 0.0045;
    check(ok, "slicers.residual_v 0.0045 reads as 4.5 mV");
    for (const std::string& f : {gone, neg, big})
        if (!f.empty()) std::filesystem::remove(f);
}

// slicer_decides_residual: v' = v - r sign(v) against slicer_decides.
void test_residual_decision(const Params& flat) {
    Params p = flat;
    p.residual_v = 0.004;
    std::mt19937_64 rng(3);
    bool lt = true;
    // A_E at code 0: thr 2.0 mV; B_O at code -20: thr 2 mV x (-19.5) - 0.5 mV = -39.5 mV
    struct Case { Slicer s; int code; double dv; bool want; const char* what; };
    const Case cases[] = {
        {A_E, 0, +0.0039, false, "A_E: 3.9 mV above the threshold, within the 4 mV residual: 0 (wrong)"},
        {A_E, 0, +0.0041, true, "A_E: 4.1 mV above, outside the residual: 1"},
        {A_E, 0, -0.0039, true, "A_E: 3.9 mV below, within the residual: 1 (wrong)"},
        {A_E, 0, -0.0041, false, "A_E: 4.1 mV below, outside the residual: 0"},
        {B_O, -20, +0.0039, false, "B_O at -39.5 mV: 3.9 mV above: 0 (wrong)"},
        {B_O, -20, -0.0041, false, "B_O at -39.5 mV: 4.1 mV below: 0"},
        {E, 10, -0.0039, true, "E at 48.3 mV: 3.9 mV below: 1 (wrong)"},
    };
    for (const Case& c : cases) {
        const double y = threshold(p, c.s, c.code) + c.dv;
        const bool d = slicer_decides_residual(p, c.s, c.code, y, rng, &lt);
        check(d == c.want && !lt && slicer_decides(p, c.s, c.code, y, rng) == (c.dv > 0), c.what);
    }
    check(near(threshold(p, B_O, -20), -0.0395, 1e-12) && near(threshold(p, E, 10), 0.0483, 1e-12),
          "the residual cases' thresholds: B_O(-20) -39.5 mV, E(10) 48.3 mV");
    // late on v': t_avail 150 ps is late below 50 mV exp(-90 / 25) = 1.37 mV of overdrive; 3.9 mV
    // nominal is in time, 0.1 mV after the residual is late; 10 mV (6 mV after it) is in time
    Params q = p;
    q.t_avail_s = 150e-12;
    const double y39 = threshold(q, A_E, 0) + 0.0039, y10 = threshold(q, A_E, 0) + 0.010;
    bool l_nom = true, l_res = false, l_10 = true;
    slicer_decides(q, A_E, 0, y39, rng, &l_nom);
    slicer_decides_residual(q, A_E, 0, y39, rng, &l_res);
    const bool d10 = slicer_decides_residual(q, A_E, 0, y10, rng, &l_10);
    check(!l_nom && l_res && !l_10 && d10, "late on v': 3.9 mV in time without the residual, late with it; 10 mV in time");
    int ones = 0;
    const int n = 4000;
    for (int i = 0; i < n; ++i) ones += slicer_decides_residual(q, A_E, 0, y39, rng);
    check(std::fabs(ones - n / 2.0) < 5 * std::sqrt(n * 0.25), "late on v': a fair coin (" + std::to_string(ones) +
                                                                   " ones of " + std::to_string(n) + ")");
    // residual 0: the same decisions, lateness and coin draws as slicer_decides
    for (double t_avail : {400e-12, 150e-12}) {
        Params z = flat;
        z.residual_v = 0.0;
        z.t_avail_s = t_avail;
        std::mt19937_64 r1(9), r2(9);
        int differ = 0, count = 0;
        for (int s = 0; s < 5; ++s)
            for (int code : {-100, -1, 0, 37}) {
                const double thr = threshold(z, static_cast<Slicer>(s), code);
                for (double dv = -0.02; dv <= 0.02 + 1e-12; dv += 0.00037) {
                    for (double y : {thr + dv, thr}) {
                        bool l1 = false, l2 = false;
                        const bool d1 = slicer_decides(z, static_cast<Slicer>(s), code, y, r1, &l1);
                        const bool d2 = slicer_decides_residual(z, static_cast<Slicer>(s), code, y, r2, &l2);
                        differ += (d1 != d2) || (l1 != l2);
                        ++count;
                    }
                }
            }
        check(differ == 0 && count > 2000, "residual 0 decides as slicer_decides (" + std::to_string(count) +
                                               " decisions, t_avail " + std::to_string(t_avail * 1e12) + " ps)");
    }
}

void test_decision_time(const Params& p) {
    // t(v) = t0 + tau ln(vref/|v|) at 10 mV and 40 mV, both signs, both orders
    const double t10 = 60e-12 + 25e-12 * std::log(0.05 / 0.010);
    const double t40 = 60e-12 + 25e-12 * std::log(0.05 / 0.040);
    check(near(decision_time(p, 0.010), t10, 1e-18) && near(decision_time(p, -0.010), t10, 1e-18),
          "decision_time(+-10 mV) = t0 + tau ln(vref/v)");
    check(near(decision_time(p, 0.040), t40, 1e-18) && near(decision_time(p, -0.040), t40, 1e-18),
          "decision_time(+-40 mV) = t0 + tau ln(vref/v)");
    check(near(decision_time(p, 0.010) - decision_time(p, 0.040), 25e-12 * std::log(4.0), 1e-18),
          "decision_time: 4x the overdrive is tau ln 4 sooner");
    check(std::isinf(decision_time(p, 0.0)) && late(p, 0.0) && !late(p, 1e-3), "decision_time(0) is infinite and late");
}

// Amplitude of the steady response to a sine at f (by correlation over whole periods).
double sine_gain(Ctle& c, double f, double dt) {
    const int per = static_cast<int>(std::lround(1.0 / (f * dt)));
    double si = 0, co = 0;
    const int n_skip = 400 * per, n_meas = 100 * per;
    for (int i = 0; i < n_skip + n_meas; ++i) {
        const double t = i * dt;
        const double y = c.step_linear(std::sin(2 * M_PI * f * t));
        if (i >= n_skip) { si += y * std::sin(2 * M_PI * f * t); co += y * std::cos(2 * M_PI * f * t); }
    }
    return 2.0 * std::hypot(si, co) / n_meas;
}

double analog_gain(const CtleCode& c, double f) {
    std::complex<double> s(0.0, 2 * M_PI * f), h(c.k, 0.0);
    for (auto z : c.zeros) h *= (1.0 - s / z);
    for (auto q : c.poles) h /= (1.0 - s / q);
    return std::abs(h);
}

void test_ctle(const Params& p) {
    const double dt = 10e-12;
    for (int code : {0, 6, 7}) {
        auto h = ctle_impulse(p, code, dt, 20000);
        double sum = 0;
        for (double v : h) sum += v * dt;
        check(near(sum, p.ctle[code].k, 1e-6 * p.ctle[code].k),
              "CTLE code " + std::to_string(code) + ": impulse integral " + std::to_string(sum) + " = k " +
                  std::to_string(p.ctle[code].k));
    }
    for (int code : {6, 7}) {
        Ctle c(p, code, dt);
        const double g = sine_gain(c, 1e9, dt), ga = analog_gain(p.ctle[code], 1e9);
        check(near(g, ga, 2e-3 * ga), "CTLE code " + std::to_string(code) + ": gain at 1 GHz " + std::to_string(g) +
                                          " = |H(j 2pi 1 GHz)| " + std::to_string(ga) + " (pre-warped)");
        Ctle c2(p, code, dt);
        const double g2 = sine_gain(c2, 0.25e9, dt), ga2 = analog_gain(p.ctle[code], 0.25e9);
        check(near(g2, ga2, 0.01 * ga2), "CTLE code " + std::to_string(code) + ": gain at 250 MHz " +
                                             std::to_string(g2) + " ~ " + std::to_string(ga2));
    }
    Ctle flat(p, 0, dt);
    check(near(flat.step(30.0), 10.0 * std::tanh(3.0), 1e-12) && near(flat.step(-0.1), 10.0 * std::tanh(-0.01), 1e-12),
          "CTLE compression y = ysat tanh(y_lin / ysat)");
}

SymbolLane::Config lane_config(int offset) {
    SymbolLane::Config c;
    c.ctle_code = 7;
    c.noise_scale = 0.0;
    c.word_offset = offset;
    return c;
}

void test_lane_prbs(const Params& p) {
    const auto& pc = p.pulse[0];    // code 7: h0 0.20, h1 0.17
    for (int offset : {0, 3}) {
        SymbolLane lane(p, lane_config(offset));
        lane.set_codes(kDfeCodes);
        const int words = 64;
        std::vector<int> got;
        int err_mismatch = 0, e_checked = 0;
        auto ref = prbs7_reference(8 * words + offset + 16);
        for (int w = 0; w < words; ++w) {
            auto wd = lane.next_word();
            for (int i = 0; i < 8; ++i) got.push_back((wd.q >> i) & 1);
            // err_s: e of the UI on q2: y there against thr_E(0) = 2.3 mV, from the reference
            const int k = 8 * w + 2 + offset;
            double y = 0;
            for (int j = 0; j < static_cast<int>(pc.cursors_v.size()); ++j) {
                const int n = k + pc.main - j;
                if (n >= 0) y += pc.cursors_v[j] * (2 * ref[n] - 1);
            }
            const double v = 10.0 * std::tanh(y / 10.0) - threshold(p, E, 0);
            if (std::fabs(v) > 1e-9) { ++e_checked; err_mismatch += (wd.err_s != (v > 0)); }
        }
        int errors = 0, inv_errors = 0;
        for (int n = 8; n < static_cast<int>(got.size()); ++n) errors += got[n] != ref[n + offset];
        check(errors == 0, "SymbolLane (offset " + std::to_string(offset) + "): " + std::to_string(got.size() - 8) +
                               " PRBS7 bits back in the words, " + std::to_string(errors) + " wrong");
        check(err_mismatch == 0 && e_checked > 50,
              "SymbolLane: err_s is e of the UI on q2 (" + std::to_string(e_checked) + " words)");
        int sent_ok = 1;
        for (int back = 0; back < 64; ++back) sent_ok &= lane.last_tx_bit(back) == ref[8 * words + offset - 1 - back];
        check(sent_ok, "SymbolLane: last_tx_bit gives the PRBS7 sent");
        // the same pulse through the inverted mux rule b(k) = b(k-1) ? qb : qa (reference arithmetic)
        int prev = 0;
        for (int k = offset; k < 8 * words + offset; ++k) {
            double y = 0;
            for (int j = 0; j < static_cast<int>(pc.cursors_v.size()); ++j) {
                const int n = k + pc.main - j;
                if (n >= 0) y += pc.cursors_v[j] * (2 * ref[n] - 1);
            }
            const bool even = ((k - offset) % 2) == 0;
            const bool qa = y > threshold(p, even ? A_E : A_O, kDfeCodes[even ? 0 : 2]);
            const bool qb = y > threshold(p, even ? B_E : B_O, kDfeCodes[even ? 1 : 3]);
            const int b = prev ? qb : qa;
            prev = b;
            if (k >= offset + 8) inv_errors += b != ref[k];
        }
        check(inv_errors > 20, "the inverted mux rule would give " + std::to_string(inv_errors) + " wrong bits");
    }
    // without the DFE (all data thresholds at their trims) the eye is closed: errors
    SymbolLane lane(p, lane_config(0));
    lane.set_codes({-1, 0, -1, 0, 0});
    auto ref = prbs7_reference(8 * 64);
    int errors = 0;
    for (int w = 0; w < 64; ++w) {
        auto wd = lane.next_word();
        for (int i = 0; i < 8; ++i) errors += (w > 0) && (((wd.q >> i) & 1) != ref[8 * w + i]);
    }
    check(errors > 0, "the same pulse without the DFE: " + std::to_string(errors) + " wrong bits");
}

void test_lane_other(const Params& p) {
    // PRBS31: b[n] = b[n-28] xor b[n-31] in the bits sent
    {
        SymbolLane::Config c = lane_config(0);
        c.prbs = 31;
        SymbolLane lane(p, c);
        lane.set_codes(kDfeCodes);
        std::vector<int> bits;
        for (int w = 0; w < 40; ++w) lane.next_word();
        for (int back = 319; back >= 0; --back) bits.push_back(lane.last_tx_bit(back));
        int bad = 0, ones = 0;
        for (std::size_t n = 31; n < bits.size(); ++n) bad += bits[n] != (bits[n - 28] ^ bits[n - 31]);
        for (int b : bits) ones += b;
        check(bad == 0 && ones > 100 && ones < 220, "PRBS31: the bits sent obey x^31 + x^28 + 1");
    }
    // cal: y = offset + noise. A_E at code -1 has thr = 0 exactly: v = 0 is late, a fair coin.
    // The odd pair forced to 1 (codes -128), so every even bit is qa_e (as offset_cal does).
    {
        SymbolLane lane(p, lane_config(0));
        lane.set_codes({-1, 0, -128, -128, 0});
        lane.set_cal(true);
        int ones = 0, n = 0, odd_ones = 0;
        for (int w = 0; w < 1024; ++w) {
            auto wd = lane.next_word();
            for (int i = 0; i < 8; i += 2) { ones += (wd.q >> i) & 1; ++n; }
            for (int i = 1; i < 8; i += 2) odd_ones += (wd.q >> i) & 1;
        }
        const double sd = std::sqrt(n * 0.25);
        check(std::fabs(ones - n / 2.0) < 5 * sd && odd_ones == 4 * 1024,
              "cal, no noise, threshold at 0: late decisions are a fair coin (" + std::to_string(ones) + " of " +
                  std::to_string(n) + ")");
        lane.set_codes({0, 0, -128, -128, 0});     // thr 2 mV, no noise: never late, always 0
        ones = 0;
        for (int w = 0; w < 64; ++w) { auto wd = lane.next_word(); for (int i = 0; i < 8; i += 2) ones += (wd.q >> i) & 1; }
        check(ones == 0, "cal, no noise, threshold 2 mV above: every decision 0");
    }
    // noise: cal, A_E at 2 mV = one sigma: P(n > sigma) = 0.1587
    {
        SymbolLane::Config c = lane_config(0);
        c.noise_scale = 1.0;
        c.seed = 7;
        SymbolLane lane(p, c);
        lane.set_codes({0, 0, -128, -128, 0});
        lane.set_cal(true);
        int ones = 0, n = 0;
        for (int w = 0; w < 4096; ++w) {
            auto wd = lane.next_word();
            for (int i = 0; i < 8; i += 2) { ones += (wd.q >> i) & 1; ++n; }
        }
        const double pr = 0.158655, sd = std::sqrt(n * pr * (1 - pr));
        check(std::fabs(ones - n * pr) < 5 * sd, "noise: P(y > 1 sigma) = " + std::to_string(double(ones) / n) +
                                                     " (0.1587 expected)");
        SymbolLane lane2(p, c), lane3(p, c);
        lane2.set_codes({0, 0, -128, -128, 0}); lane3.set_codes({0, 0, -128, -128, 0});
        lane2.set_cal(true); lane3.set_cal(true);
        bool same = true;
        for (int w = 0; w < 256; ++w) same &= lane2.next_word().q == lane3.next_word().q;
        check(same, "noise: the same seed gives the same words");
    }
    // idle: the far end sends zero; y = 0 against thr(A_E, 0) = 2 mV -> even bits 0 (odd forced 1)
    {
        SymbolLane lane(p, lane_config(0));
        lane.set_codes({0, 0, -128, -128, 0});
        lane.set_tx_idle(true);
        for (int w = 0; w < 2; ++w) lane.next_word();
        int even_ones = 0;
        for (int w = 0; w < 32; ++w) { auto wd = lane.next_word(); for (int i = 0; i < 8; i += 2) even_ones += (wd.q >> i) & 1; }
        check(even_ones == 0 && lane.last_tx_bit(0) == -1, "idle: zero differential, last_tx_bit -1");
    }
    // odd phase with its own cursors (code 6): even y reaches 0.20 V, odd y at most 0.14 V; every
    // data threshold near 0.17 V: ones on even UIs only
    {
        SymbolLane::Config c = lane_config(0);
        c.ctle_code = 6;
        SymbolLane lane(p, c);
        lane.set_codes({84, 85, 84, 85, 0});
        int even_ones = 0, odd_ones = 0;
        for (int w = 0; w < 64; ++w) {
            auto wd = lane.next_word();
            for (int i = 0; i < 8; ++i) ((i % 2) ? odd_ones : even_ones) += (wd.q >> i) & 1;
        }
        check(even_ones > 0 && odd_ones == 0, "odd phase samples its own cursors (" + std::to_string(even_ones) +
                                                  " even ones, " + std::to_string(odd_ones) + " odd)");
    }
    // bad configuration
    bool t1 = false, t2 = false;
    try { SymbolLane::Config c = lane_config(0); c.ctle_code = 3; SymbolLane l(p, c); } catch (const std::runtime_error&) { t1 = true; }
    try { SymbolLane l(p, lane_config(0)); l.set_codes({0, 0, 0, 0, 128}); } catch (const std::out_of_range&) { t2 = true; }
    check(t1 && t2, "SymbolLane: no pulse for the code, and a code of 128, throw");
}

void test_lms(const Params& p) {
    // err step 4.6 mV, data step 2.0 mV (ratio 2.3): h1 = 0.1 V is 50 data codes
    check(lms_h1_codes(p, 0.1, 2.3) == 50, "lms_h1_codes: the corner's own ratio gives h1 / step = 50 codes");
    check(lms_h1_codes(p, 0.1, 2.0) == 44, "lms_h1_codes: ratio 2.0 against 2.3 gives 44 codes (the W3 penalty)");
    check(lms_h1_codes(p, -0.1, 2.3) == -50, "lms_h1_codes: negative h1");
}

int run_tests(const std::string& dir) {
    try {
        test_params(dir);
        test_residual_loader(dir);
        Params p = load_params(dir + "/model_params_flat.json");
        test_residual_decision(p);
        test_decision_time(p);
        test_ctle(p);
        test_lane_prbs(p);
        test_lane_other(p);
        test_lms(p);
    } catch (const std::exception& e) {
        check(false, std::string("uncaught exception: ") + e.what());
    }
    std::printf("model_selftest: %d passed, %d failed\n", g_pass, g_fail);
    return g_fail == 0 && g_pass > 0 ? 0 : 1;
}

int run_lane(const Params& p, int words, int argc, char** argv) {
    SymbolLane::Config c;
    std::array<int, 5> codes{};
    bool cal = false, idle = false;
    for (int i = 0; i < argc; ++i) {
        std::string a = argv[i];
        auto eq = a.find('=');
        if (eq == std::string::npos) throw std::invalid_argument("lane: expected key=value, got " + a);
        std::string k = a.substr(0, eq), v = a.substr(eq + 1);
        auto list = [&](std::size_t n) {
            std::vector<double> out;
            std::stringstream ss(v);
            std::string item;
            while (std::getline(ss, item, ',')) out.push_back(std::stod(item));
            if (out.size() != n) throw std::invalid_argument("lane: " + k + " needs " + std::to_string(n) + " values");
            return out;
        };
        if (k == "code") c.ctle_code = std::stoi(v);
        else if (k == "prbs") c.prbs = std::stoi(v);
        else if (k == "seed") c.seed = std::stoull(v);
        else if (k == "offset") c.word_offset = std::stoi(v);
        else if (k == "noise") c.noise_scale = std::stod(v);
        else if (k == "codes") { auto l = list(5); for (int s = 0; s < 5; ++s) codes[s] = static_cast<int>(l[s]); }
        else if (k == "fir") { auto l = list(3); c.fir = {l[0], l[1], l[2]}; }
        else if (k == "cal") cal = v == "1";
        else if (k == "idle") idle = v == "1";
        else throw std::invalid_argument("lane: unknown key " + k);
    }
    SymbolLane lane(p, c);
    lane.set_codes(codes);
    lane.set_cal(cal);
    lane.set_tx_idle(idle);
    for (int w = 0; w < words; ++w) {
        auto wd = lane.next_word();
        std::string sent;
        for (int i = 0; i < 8; ++i) {
            int b = lane.last_tx_bit(7 - i);
            sent += b < 0 ? 'x' : char('0' + b);
        }
        std::printf("%02x %d %s\n", wd.q, wd.err_s ? 1 : 0, sent.c_str());
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        std::fprintf(stderr, "usage: model_selftest test CASES_DIR | params FILE | dtime FILE V | "
                             "impulse FILE CODE DT N | lane FILE WORDS [key=value ...]\n");
        return 2;
    }
    const std::string mode = argv[1];
    if (mode == "test") return run_tests(argv[2]);
    try {
        Params p = load_params(argv[2]);
        if (mode == "params") { std::printf("ok %s\n", p.corner.c_str()); return 0; }
        if (mode == "dtime" && argc == 4) { std::printf("%.12e\n", decision_time(p, std::stod(argv[3]))); return 0; }
        if (mode == "impulse" && argc == 6) {
            auto h = ctle_impulse(p, std::stoi(argv[3]), std::stod(argv[4]), std::stoul(argv[5]));
            for (double v : h) std::printf("%.12e\n", v);
            return 0;
        }
        if (mode == "lane" && argc >= 4) return run_lane(p, std::stoi(argv[3]), argc - 4, argv + 4);
        std::fprintf(stderr, "model_selftest: bad arguments for %s\n", mode.c_str());
        return 2;
    } catch (const std::exception& e) {
        std::printf("error: %s\n", e.what());
        return 2;
    }
}
