// slicer.cpp: the slicers' threshold against code, their decision time, and the logic's h1
// conversion with one step ratio for every corner.
#include "nattap_model.h"

#include <cmath>
#include <limits>

namespace nattap {

// thr_s(code): the measured DAC transfer times the slicer's gain, plus its own offset (the table
// holds every code, so the range clip and each step are the transistors').
double threshold(const Params& p, Slicer s, int code) {
    if (s < A_E || s > E) throw std::out_of_range("threshold: slicer index " + std::to_string(int(s)));
    if (code < -128 || code > 127) throw std::out_of_range("threshold: code " + std::to_string(code) + " outside -128..127");
    return p.thr_v[s][code + 128];
}

// t(v) = t0 + tau ln(vref / |v|)
double decision_time(const Params& p, double v) {
    if (v == 0.0) return std::numeric_limits<double>::infinity();
    return p.t0_s + p.tau_s * std::log(p.vref_v / std::fabs(v));
}

bool slicer_decides(const Params& p, Slicer s, int code, double y, std::mt19937_64& rng, bool* was_late) {
    const double v = y - threshold(p, s, code);
    const bool is_late = late(p, v);
    if (was_late) *was_late = is_late;
    if (is_late) return (rng() >> 63) != 0;          // fair coin
    return v > 0.0;
}

// The untrimmable offset: the logic's trim (offset_cal) nulls each slicer's offset on the nominal
// transistors, and the offset bench measures what mismatch leaves after it, of either sign and
// unseen by any trim. Its worst magnitude r moves the threshold against the decision:
// v' = v - r sign(v). A decision within r of the threshold goes wrong; late on v'.
bool slicer_decides_residual(const Params& p, Slicer s, int code, double y, std::mt19937_64& rng, bool* was_late) {
    const double v = y - threshold(p, s, code);
    const double sgn = v > 0.0 ? 1.0 : (v < 0.0 ? -1.0 : 0.0);
    const double va = v - p.residual_v * sgn;
    const bool is_late = late(p, va);
    if (was_late) *was_late = is_late;
    if (is_late) return (rng() >> 63) != 0;          // fair coin
    return va > 0.0;
}

double standard_normal(std::mt19937_64& rng) {
    constexpr double kTwoPi = 6.283185307179586476925286766559;
    const double u1 = ((rng() >> 11) + 1.0) * (1.0 / 9007199254740993.0);   // (0, 1]
    const double u2 = (rng() >> 11) * (1.0 / 9007199254740992.0);            // [0, 1)
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(kTwoPi * u2);
}

double data_step_v(const Params& p, Slicer s) {
    return (threshold(p, s, 63) - threshold(p, s, -64)) / 127.0;
}

// lms (W3, W4): levels in error codes with four fractional bits, L++ - L-+ = 2 h1 / err_step;
// h1 codes = round((L++ - L-+) R / 128), R = round(64 design_ratio).
int lms_h1_codes(const Params& p, double h1_v, double design_ratio) {
    if (!(design_ratio > 0.0)) throw std::invalid_argument("lms_h1_codes: design ratio must be > 0");
    const double err_step = data_step_v(p, E);
    if (err_step == 0.0) throw std::runtime_error("lms_h1_codes: the error slicer's table has no step");
    const double dl = std::round(16.0 * 2.0 * h1_v / err_step) / 16.0;   // L++ - L-+, 1/16 code
    const double r = std::round(64.0 * design_ratio);
    return static_cast<int>(std::lround(dl * r / 128.0));
}

}  // namespace nattap
