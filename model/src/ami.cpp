// ami.cpp: the IBIS-AMI wrapper of nattap's receiver model (IBIS 7.x, extern "C").
//
// AMI_Init    reads the parameters (nattap_rx.ami) and the table params/CORNER.json beside this
//             shared object (or params_file), and returns the channel's impulse through the CTLE
//             (Init_Returns_Impulse True); a first sampling phase from that pulse's eye.
// AMI_GetWave x(t) -> CTLE -> y(t) (+ CTLE offset); y at the sampling instants (even: clock_phase
//             + delay_s, odd: clock_phase + delay_odd_s, every 2 UI; the eye centre found on the
//             wave unless clock_phase_s is given) + noise -> the five slicers at their codes, each
//             with the table's residual offset against it (slicer_decides_residual; late
//             decisions a coin) -> b(k) = b(k-1) ? qa : qb; returns the DFE-corrected
//             slicer-input wave  y(t) - h1_applied (2 b(k-1) - 1)  over each UI, with
//             h1_applied = (thr_A(code_A) - thr_B(code_B)) / 2 of that UI's phase, and the clock
//             times (sampling instant - UI/2, IBIS's convention), ended by -1.
// AMI_Close   frees the model.
#include "nattap_model.h"

#include <dlfcn.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstring>
#include <deque>
#include <filesystem>
#include <map>
#include <memory>
#include <sstream>

namespace {

using namespace nattap;
namespace fs = std::filesystem;

// ---- the parameter string: (root (name value) ...) ----

struct Sx {
    bool list = false;
    std::string atom;
    std::vector<Sx> items;
};

class SxReader {
public:
    explicit SxReader(const std::string& s) : s_(s) {}
    Sx read() {
        Sx v = node();
        ws();
        if (i_ != s_.size()) throw std::runtime_error("AMI parameters: text after the closing parenthesis");
        return v;
    }
private:
    const std::string& s_;
    std::size_t i_ = 0;
    void ws() { while (i_ < s_.size() && std::isspace(static_cast<unsigned char>(s_[i_]))) ++i_; }
    Sx node() {
        ws();
        if (i_ >= s_.size()) throw std::runtime_error("AMI parameters: unexpected end");
        Sx v;
        if (s_[i_] == '(') {
            v.list = true;
            ++i_;
            for (;;) {
                ws();
                if (i_ >= s_.size()) throw std::runtime_error("AMI parameters: missing ')'");
                if (s_[i_] == ')') { ++i_; return v; }
                v.items.push_back(node());
            }
        }
        if (s_[i_] == ')') throw std::runtime_error("AMI parameters: unexpected ')'");
        if (s_[i_] == '"') {
            std::size_t e = s_.find('"', i_ + 1);
            if (e == std::string::npos) throw std::runtime_error("AMI parameters: unterminated string");
            v.atom = s_.substr(i_ + 1, e - i_ - 1);
            i_ = e + 1;
            return v;
        }
        std::size_t b = i_;
        while (i_ < s_.size() && !std::isspace(static_cast<unsigned char>(s_[i_])) && s_[i_] != '(' && s_[i_] != ')') ++i_;
        v.atom = s_.substr(b, i_ - b);
        return v;
    }
};

struct Settings {
    std::string corner = "tt", params_file, h1_source = "codes";
    int ctle_code = 7;
    std::array<int, 5> codes{};
    double h1_mv = 0.0, lms_ratio = 0.0;
    double clock_phase_s = -1.0, clock_delay_s = -1.0, clock_delay_odd_s = -1.0;
    int eye_skip_ui = 64, eye_ui = 256;
    double noise_scale = 1.0;
    long seed = 1;
};

long to_int(const std::string& name, const std::string& v, long lo, long hi) {
    std::size_t used = 0;
    long x = 0;
    try { x = std::stol(v, &used); } catch (...) { used = 0; }
    if (used != v.size() || v.empty()) throw std::runtime_error("AMI parameter " + name + ": not an integer: " + v);
    if (x < lo || x > hi)
        throw std::runtime_error("AMI parameter " + name + " = " + v + " outside " + std::to_string(lo) + ".." + std::to_string(hi));
    return x;
}

double to_float(const std::string& name, const std::string& v, double lo, double hi) {
    std::size_t used = 0;
    double x = 0;
    try { x = std::stod(v, &used); } catch (...) { used = 0; }
    if (used != v.size() || v.empty() || !std::isfinite(x)) throw std::runtime_error("AMI parameter " + name + ": not a number: " + v);
    if (x < lo || x > hi) throw std::runtime_error("AMI parameter " + name + " = " + v + " out of range");
    return x;
}

Settings parse_settings(const char* text) {
    Settings st;
    if (!text) return st;
    Sx root = SxReader(text).read();
    if (!root.list || root.items.empty() || root.items[0].list)
        throw std::runtime_error("AMI parameters: expected (root_name (name value) ...)");
    for (std::size_t i = 1; i < root.items.size(); ++i) {
        const Sx& it = root.items[i];
        if (!it.list || it.items.size() != 2 || it.items[0].list || it.items[1].list)
            throw std::runtime_error("AMI parameters: item " + std::to_string(i) + " is not (name value)");
        const std::string& n = it.items[0].atom;
        const std::string& v = it.items[1].atom;
        if (n == "corner") st.corner = v;
        else if (n == "params_file") st.params_file = v;
        else if (n == "ctle_code") st.ctle_code = static_cast<int>(to_int(n, v, 0, 7));
        else if (n == "cae") st.codes[A_E] = static_cast<int>(to_int(n, v, -128, 127));
        else if (n == "cbe") st.codes[B_E] = static_cast<int>(to_int(n, v, -128, 127));
        else if (n == "cao") st.codes[A_O] = static_cast<int>(to_int(n, v, -128, 127));
        else if (n == "cbo") st.codes[B_O] = static_cast<int>(to_int(n, v, -128, 127));
        else if (n == "ce") st.codes[E] = static_cast<int>(to_int(n, v, -128, 127));
        else if (n == "h1_source") {
            if (v != "codes" && v != "h1_mv") throw std::runtime_error("AMI parameter h1_source must be codes or h1_mv, is " + v);
            st.h1_source = v;
        }
        else if (n == "h1_mv") st.h1_mv = to_float(n, v, -400.0, 400.0);
        else if (n == "lms_ratio") st.lms_ratio = to_float(n, v, 0.0, 8.0);
        else if (n == "clock_phase_s") st.clock_phase_s = to_float(n, v, -1.0, 1e-6);
        else if (n == "clock_delay_s") st.clock_delay_s = to_float(n, v, -1.0, 1e-9);
        else if (n == "clock_delay_odd_s") st.clock_delay_odd_s = to_float(n, v, -1.0, 2e-9);
        else if (n == "eye_skip_ui") st.eye_skip_ui = static_cast<int>(to_int(n, v, 0, 100000));
        else if (n == "eye_ui") st.eye_ui = static_cast<int>(to_int(n, v, 16, 100000));
        else if (n == "noise_scale") st.noise_scale = to_float(n, v, 0.0, 10.0);
        else if (n == "seed") st.seed = to_int(n, v, 1, 2147483647L);
        else throw std::runtime_error("AMI parameters: unknown parameter " + n);
    }
    return st;
}

fs::path so_dir() {
    Dl_info info;
    if (dladdr(reinterpret_cast<void*>(&parse_settings), &info) && info.dli_fname)
        return fs::absolute(fs::path(info.dli_fname)).parent_path();
    return fs::current_path();
}

std::string fmt(double x) {
    std::ostringstream s;
    s.precision(9);
    s << x;
    return s.str();
}

// ---- the model ----

struct Model {
    Params p;
    std::string table;
    Settings st;
    double dt = 0, ui = 0, d_oe = 0, delay_e = 0;
    double design_ratio = 0;
    std::array<double, 2> h1{};             // applied h1, even and odd phase (V)
    std::array<double, 2> mid{};            // (thr_A + thr_B) / 2, even and odd
    std::unique_ptr<Ctle> ctle;
    std::mt19937_64 rng;
    double noise_sigma = 0;
    // sampling
    double t_e = 0;                         // an even sampling instant (the grid's anchor)
    bool phase_found = false;
    std::vector<double> eye_buf;
    long long g = 0;                        // samples processed
    double y_prev = 0;
    double t_next = 0;
    bool next_even = true;
    int prev_bit = 0;
    double corr = 0;
    std::deque<std::pair<double, double>> switches;   // (time, correction from then on)
    long long decisions = 0, late_count = 0;
    std::string msg, out;
};

// the data codes: given, or each data slicer's trim (the code whose threshold is nearest zero)
// plus or minus the logic's conversion of h1 (lms_h1_codes with one design ratio)
int trim_code(const Params& p, Slicer s) {
    int best = 0;
    for (int c = -128; c <= 127; ++c)
        if (std::fabs(threshold(p, s, c)) < std::fabs(threshold(p, s, best))) best = c;
    return best;
}

double corner_tables_mean_ratio(const fs::path& dir) {
    double sum = 0;
    for (const char* c : {"tt", "ss_hot", "ss_cold", "ff_cold"}) {
        fs::path f = dir / (std::string(c) + ".json");
        if (!fs::exists(f))
            throw std::runtime_error("lms_ratio 0 takes the mean of the four corner tables, and " + f.string() + " is missing");
        sum += load_params(f.string()).step_ratio;
    }
    return sum / 4.0;
}

void set_codes(Model& m) {
    const Params& p = m.p;
    if (m.st.h1_source == "h1_mv") {
        m.design_ratio = m.st.lms_ratio > 0 ? m.st.lms_ratio : corner_tables_mean_ratio(fs::path(m.table).parent_path());
        const int n = lms_h1_codes(p, m.st.h1_mv * 1e-3, m.design_ratio);
        auto clip = [](int c) { return std::max(-128, std::min(127, c)); };
        m.st.codes[A_E] = clip(trim_code(p, A_E) + n);
        m.st.codes[B_E] = clip(trim_code(p, B_E) - n);
        m.st.codes[A_O] = clip(trim_code(p, A_O) + n);
        m.st.codes[B_O] = clip(trim_code(p, B_O) - n);
    }
    for (int ph = 0; ph < 2; ++ph) {
        const Slicer a = ph == 0 ? A_E : A_O, b = ph == 0 ? B_E : B_O;
        const double ta = threshold(p, a, m.st.codes[a]), tb = threshold(p, b, m.st.codes[b]);
        m.h1[ph] = (ta - tb) / 2.0;
        m.mid[ph] = (ta + tb) / 2.0;
    }
}

// The pulse's eye centre from an impulse (V/s a sample): p(t) = sum over one UI of h dt; the
// sampling instant maximising p0 - sum |p_n| over n other than 0 and 1 (h1 cancelled by the DFE).
double pulse_eye_instant(const std::vector<double>& h, double dt, double ui) {
    const long spui = std::max(1L, std::lround(ui / dt));
    const long n = static_cast<long>(h.size());
    std::vector<double> pulse(n, 0.0);
    double run = 0;
    for (long i = 0; i < n; ++i) {
        run += h[i] * dt;
        if (i >= spui) run -= h[i - spui] * dt;
        pulse[i] = run;
    }
    // candidates within a UI of the pulse's peak
    const long peak = static_cast<long>(std::max_element(pulse.begin(), pulse.end()) - pulse.begin());
    long best = -1;
    double best_m = -1e300;
    for (long i = std::max(0L, peak - spui); i < std::min(n, peak + spui + 1); ++i) {
        if (pulse[i] <= 0) continue;
        double m = pulse[i];
        for (long j = i - spui; j >= 0; j -= spui) m -= std::fabs(pulse[j]);
        for (long j = i + 2 * spui; j < n; j += spui) m -= std::fabs(pulse[j]);
        if (m > best_m) { best_m = m; best = i; }
    }
    return best < 0 ? ui / 2 : best * dt;
}

double buf_at(const std::vector<double>& ys, double t, double dt) {
    const double x = t / dt;
    long i0 = static_cast<long>(std::floor(x));
    if (i0 < 0) return ys.front();
    if (i0 + 1 >= static_cast<long>(ys.size())) return ys.back();
    const double f = x - i0;
    return ys[i0] + f * (ys[i0 + 1] - ys[i0]);
}

// The eye centre on the wave: for each candidate even instant over 2 UI (a sample apart), the
// DFE decisions over eye_ui UIs (no noise) and the inner eye height min(v | 1) + min(-v | 0),
// v = y - thr of the selected slicer; the instant of the largest height (the middle of a flat top).
double wave_eye_instant(const Model& m) {
    const double T0 = m.st.eye_skip_ui * m.ui;
    const long nc = std::max(2L, std::lround(2.0 * m.ui / m.dt));
    std::vector<double> h(nc);
    for (long c = 0; c < nc; ++c) {
        const double phi = T0 + c * (2.0 * m.ui / nc);
        double min1 = 1e300, min0 = 1e300;
        int prev = 0;
        for (int k = 0; k < m.st.eye_ui; ++k) {
            const bool even = (k % 2) == 0;
            const double t = phi + (k / 2) * 2.0 * m.ui + (even ? 0.0 : m.d_oe);
            const double y = buf_at(m.eye_buf, t, m.dt);
            const Slicer s = even ? (prev ? A_E : B_E) : (prev ? A_O : B_O);
            const double v = y - threshold(m.p, s, m.st.codes[s]);
            prev = v > 0;
            if (prev) min1 = std::min(min1, v); else min0 = std::min(min0, -v);
        }
        h[c] = (min1 > 1e299 || min0 > 1e299) ? -1e300 : min1 + min0;
    }
    long best = static_cast<long>(std::max_element(h.begin(), h.end()) - h.begin());
    const double tol = 1e-9 + 1e-6 * std::fabs(h[best]);
    long lo = 0, hi = 0;      // the flat top around best, circular
    while (lo < nc - 1 && h[(best - lo - 1 + nc) % nc] >= h[best] - tol) ++lo;
    while (hi < nc - 1 - lo && h[(best + hi + 1) % nc] >= h[best] - tol) ++hi;
    const double centre = best + (hi - lo) / 2.0;
    return T0 + centre * (2.0 * m.ui / nc);
}

// the first sampling instant after t on the grid anchored at t_e (even) and t_e + d_oe (odd)
void schedule_after(Model& m, double t) {
    const double P = 2.0 * m.ui;
    double e = m.t_e + P * std::ceil((t - m.t_e) / P + 1e-12);
    double o = m.t_e + m.d_oe + P * std::ceil((t - m.t_e - m.d_oe) / P + 1e-12);
    while (e <= t) e += P;
    while (o <= t) o += P;
    m.next_even = e <= o;
    m.t_next = m.next_even ? e : o;
}

// Each slicer decides with the untrimmable residual offset against it (the transistors' own after
// the logic's trim, at the codes given or converted here, never trimmed by the model itself).
void decide_at(Model& m, double t, double y, double* clock, long& nclock) {
    const double yn = y + m.noise_sigma * standard_normal(m.rng);
    const bool even = m.next_even;
    bool la = false, lb = false, le = false;
    const Slicer a = even ? A_E : A_O, b = even ? B_E : B_O;
    const bool qa = slicer_decides_residual(m.p, a, m.st.codes[a], yn, m.rng, &la);
    const bool qb = slicer_decides_residual(m.p, b, m.st.codes[b], yn, m.rng, &lb);
    if (even) slicer_decides_residual(m.p, E, m.st.codes[E], yn, m.rng, &le);
    const int bit = m.prev_bit ? qa : qb;
    m.late_count += (m.prev_bit ? la : lb);
    m.prev_bit = bit;
    ++m.decisions;
    if (clock) clock[nclock++] = t - m.ui / 2.0;
    // next instant, and the correction of the next UI from the midpoint between the two
    const double t_prev = t;
    if (even) { m.t_next = t + m.d_oe; m.next_even = false; }
    else { m.t_next = t - m.d_oe + 2.0 * m.ui; m.next_even = true; }
    const int ph = m.next_even ? 0 : 1;
    m.switches.emplace_back((t_prev + m.t_next) / 2.0, m.h1[ph] * (2 * bit - 1));
}

void init_model(Model& m, double* impulse, long row_size, long aggressors, double dt, double ui, const char* params_in) {
    m.st = parse_settings(params_in);
    m.table = !m.st.params_file.empty() ? m.st.params_file : (so_dir() / "params" / (m.st.corner + ".json")).string();
    m.p = load_params(m.table);
    if (!(ui > 0) || std::fabs(ui - m.p.ui_s) > 0.01 * m.p.ui_s)
        throw std::runtime_error("bit_time " + fmt(ui) + " s: the model is characterised at UI " + fmt(m.p.ui_s) + " s");
    if (!(dt > 0) || dt > ui / 2) throw std::runtime_error("sample_interval " + fmt(dt) + " s: at least two samples a UI");
    m.dt = dt;
    m.ui = ui;
    m.delay_e = m.st.clock_delay_s >= 0 ? m.st.clock_delay_s : m.p.clock_delay_s;
    const double delay_o = m.st.clock_delay_odd_s >= 0 ? m.st.clock_delay_odd_s : m.p.clock_delay_odd_s;
    m.d_oe = std::fmod(delay_o - m.delay_e, 2.0 * ui);
    if (m.d_oe <= 0 || m.d_oe >= 2.0 * ui) throw std::runtime_error("the odd instant must fall within 2 UI after the even one");
    set_codes(m);
    m.ctle = std::make_unique<Ctle>(m.p, m.st.ctle_code, dt);
    m.rng.seed(static_cast<std::uint64_t>(m.st.seed));
    m.noise_sigma = m.st.noise_scale * m.p.ctle[m.st.ctle_code].noise_out_vrms;

    // Init_Returns_Impulse: every row through the CTLE's linear part
    std::vector<double> row0;
    for (long r = 0; r <= aggressors; ++r) {
        Ctle f(m.p, m.st.ctle_code, dt);
        double* h = impulse + r * row_size;
        for (long i = 0; i < row_size; ++i) h[i] = f.step_linear(h[i]);
        if (r == 0) row0.assign(h, h + row_size);
    }
    // first sampling grid: given, or the pulse's eye (until the wave's eye is found)
    if (m.st.clock_phase_s >= 0) {
        m.t_e = m.st.clock_phase_s + m.delay_e;
        m.phase_found = true;
    } else {
        m.t_e = pulse_eye_instant(row0, dt, ui);
    }
    m.t_e = std::fmod(m.t_e, 2.0 * ui);
    schedule_after(m, -1e-15);
    m.corr = m.h1[m.next_even ? 0 : 1] * -1.0;          // b(-1) = 0

    std::ostringstream o;
    o << "(nattap_rx (table \"" << m.table << "\") (corner \"" << m.p.corner << "\") (ctle_code " << m.st.ctle_code
      << ") (cae " << m.st.codes[A_E] << ") (cbe " << m.st.codes[B_E] << ") (cao " << m.st.codes[A_O] << ") (cbo "
      << m.st.codes[B_O] << ") (ce " << m.st.codes[E] << ") (h1_applied_e_mv " << fmt(1e3 * m.h1[0])
      << ") (h1_applied_o_mv " << fmt(1e3 * m.h1[1]) << ") (offset_e_mv " << fmt(1e3 * m.mid[0]) << ") (offset_o_mv "
      << fmt(1e3 * m.mid[1]) << ") (lms_ratio " << fmt(m.design_ratio) << ") (residual_mv " << fmt(1e3 * m.p.residual_v)
      << "))";
    m.out = o.str();
    m.msg = "nattap_rx: table " + m.table + " (corner " + m.p.corner + "), CTLE code " + std::to_string(m.st.ctle_code) +
            ", h1 applied " + fmt(1e3 * m.h1[0]) + " / " + fmt(1e3 * m.h1[1]) + " mV (even / odd), residual offset " +
            fmt(1e3 * m.p.residual_v) + " mV against every decision";
}

void getwave(Model& m, double* wave, long n, double* clock) {
    long nclock = 0;
    const double P = 2.0 * m.ui;
    const long need = static_cast<long>(std::ceil((m.st.eye_skip_ui + m.st.eye_ui + 6) * m.ui / m.dt));
    for (long i = 0; i < n; ++i, ++m.g) {
        const double t = m.g * m.dt;
        const double y = m.ctle->step(wave[i]) + m.p.ctle_offset_v;
        while (m.t_next <= t) {
            const double f = (m.t_next - (t - m.dt)) / m.dt;
            decide_at(m, m.t_next, m.y_prev + f * (y - m.y_prev), clock, nclock);
        }
        while (!m.switches.empty() && m.switches.front().first <= t) {
            m.corr = m.switches.front().second;
            m.switches.pop_front();
        }
        wave[i] = y - m.corr;
        m.y_prev = y;
        if (!m.phase_found) {
            m.eye_buf.push_back(y);
            if (static_cast<long>(m.eye_buf.size()) >= need) {
                m.t_e = std::fmod(wave_eye_instant(m), P);
                m.phase_found = true;
                m.eye_buf.clear();
                m.eye_buf.shrink_to_fit();
                schedule_after(m, t);
            }
        }
    }
    if (clock) clock[nclock] = -1.0;
    const double ckp = std::fmod(std::fmod(m.t_e - m.delay_e, P) + P, P);
    std::ostringstream o;
    o << "(nattap_rx (decisions " << m.decisions << ") (late_decisions " << m.late_count << ") (h1_applied_e_mv "
      << fmt(1e3 * m.h1[0]) << ") (h1_applied_o_mv " << fmt(1e3 * m.h1[1]) << ") (eye_found "
      << (m.phase_found ? "True" : "False") << ") (sampling_instant_s " << fmt(m.t_e) << ") (clock_phase_s " << fmt(ckp)
      << "))";
    m.out = o.str();
}

thread_local std::string g_error;

}  // namespace

extern "C" {

long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char* AMI_parameters_in, char** AMI_parameters_out, void** AMI_memory_handle, char** msg) {
    if (AMI_memory_handle) *AMI_memory_handle = nullptr;
    try {
        if (!impulse_matrix || row_size <= 0 || aggressors < 0) throw std::runtime_error("no impulse matrix");
        auto m = std::make_unique<Model>();
        init_model(*m, impulse_matrix, row_size, aggressors, sample_interval, bit_time, AMI_parameters_in);
        if (AMI_parameters_out) *AMI_parameters_out = const_cast<char*>(m->out.c_str());
        if (msg) *msg = const_cast<char*>(m->msg.c_str());
        if (AMI_memory_handle) *AMI_memory_handle = m.release();
        return 1;
    } catch (const std::exception& e) {
        g_error = std::string("nattap_rx AMI_Init error: ") + e.what();
        if (msg) *msg = const_cast<char*>(g_error.c_str());
        if (AMI_parameters_out) *AMI_parameters_out = const_cast<char*>("(nattap_rx)");
        return 0;
    }
}

long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out, void* AMI_memory) {
    if (!AMI_memory || !wave || wave_size < 0) return 0;
    Model& m = *static_cast<Model*>(AMI_memory);
    try {
        getwave(m, wave, wave_size, clock_times);
        if (AMI_parameters_out) *AMI_parameters_out = const_cast<char*>(m.out.c_str());
        return 1;
    } catch (const std::exception& e) {
        m.out = std::string("(nattap_rx (error \"") + e.what() + "\"))";
        if (AMI_parameters_out) *AMI_parameters_out = const_cast<char*>(m.out.c_str());
        return 0;
    }
}

long AMI_Close(void* AMI_memory) {
    delete static_cast<Model*>(AMI_memory);
    return 1;
}

}  // extern "C"
