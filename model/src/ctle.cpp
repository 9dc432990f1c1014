// ctle.cpp: the CTLE of one code as a discrete-time filter.
//   H(s) = k prod(1 - s/z_i) / prod(1 - s/p_j)
// in second-order sections (each a group of at most two poles and two zeros, conjugates together),
// each mapped by the bilinear transform pre-warped at f0 = 1 GHz:
//   s = K (1 - z^-1) / (1 + z^-1),  K = w0 / tan(w0 dt / 2),  w0 = 2 pi f0
// then the compression y = ysat tanh(y_lin / ysat).
#include "nattap_model.h"

#include <algorithm>
#include <cmath>

namespace nattap {

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr double kF0 = 1e9;                   // pre-warping frequency: the Nyquist of 2 GBd

// 1 + a s + b s^2, the product of (1 - s/r) over a group of one real root or a conjugate pair
// (or two real roots); degree 0 for an empty group.
struct Poly2 {
    double a = 0.0, b = 0.0;
    int degree = 0;
};

Poly2 factor(const std::vector<std::complex<double>>& group) {
    Poly2 q;
    if (group.size() == 1) {                    // 1 - s/r
        q.a = -1.0 / group[0].real();
        q.degree = 1;
    } else if (group.size() == 2) {             // (1 - s/r1)(1 - s/r2) = 1 - s (1/r1 + 1/r2) + s^2 / (r1 r2)
        std::complex<double> sum = 1.0 / group[0] + 1.0 / group[1];
        std::complex<double> prod = 1.0 / (group[0] * group[1]);
        q.a = -sum.real();
        q.b = prod.real();
        q.degree = 2;
    }
    return q;
}

// Groups of at most two roots: each conjugate pair together, the real roots two by two;
// the groups of degree 2 first.
std::vector<std::vector<std::complex<double>>> groups(const std::vector<std::complex<double>>& roots) {
    std::vector<std::vector<std::complex<double>>> out;
    std::vector<std::complex<double>> reals;
    for (const auto& r : roots) {
        if (r.imag() > 0.0) out.push_back({r, std::conj(r)});
        else if (r.imag() == 0.0) reals.push_back(r);
    }
    std::sort(reals.begin(), reals.end(), [](auto x, auto y) { return std::abs(x) < std::abs(y); });
    for (std::size_t i = 0; i + 1 < reals.size(); i += 2) out.push_back({reals[i], reals[i + 1]});
    if (reals.size() % 2) out.push_back({reals.back()});
    return out;
}

// Polynomial product in z^-1.
std::vector<double> mul(const std::vector<double>& x, const std::vector<double>& y) {
    std::vector<double> r(x.size() + y.size() - 1, 0.0);
    for (std::size_t i = 0; i < x.size(); ++i)
        for (std::size_t j = 0; j < y.size(); ++j) r[i + j] += x[i] * y[j];
    return r;
}

// Bilinear map of 1 + a s + b s^2 (degree <= n) times (1 + z^-1)^n: coefficients of z^0..z^-n,
//   sum_i c_i K^i (1 - z^-1)^i (1 + z^-1)^(n - i),  c = (1, a, b).
std::array<double, 3> bilinear(const Poly2& q, double K, int n) {
    const double c[3] = {1.0, q.a * K, q.b * K * K};
    std::array<double, 3> out{0.0, 0.0, 0.0};
    for (int i = 0; i <= q.degree; ++i) {
        std::vector<double> t{c[i]};
        for (int m = 0; m < i; ++m) t = mul(t, {1.0, -1.0});
        for (int m = 0; m < n - i; ++m) t = mul(t, {1.0, 1.0});
        for (std::size_t j = 0; j < t.size(); ++j) out[j] += t[j];
    }
    return out;
}

}  // namespace

Ctle::Ctle(const Params& p, int code, double dt) {
    if (code < 0 || code > 7 || p.ctle.size() != 8) throw std::out_of_range("Ctle: code must be 0..7");
    const double w0 = 2.0 * kPi * kF0;
    if (!(dt > 0.0) || w0 * dt / 2.0 >= kPi / 2.0)
        throw std::invalid_argument("Ctle: the step must be > 0 and below 0.5 ns (sampling above 2 GHz)");
    const CtleCode& c = p.ctle[code];
    const double K = w0 / std::tan(w0 * dt / 2.0);

    auto pg = groups(c.poles);
    auto zg = groups(c.zeros);
    if (zg.size() > pg.size()) throw std::invalid_argument("Ctle: more zero groups than pole groups");
    for (std::size_t i = 0; i < pg.size(); ++i) {
        Poly2 den = factor(pg[i]);
        Poly2 num = i < zg.size() ? factor(zg[i]) : Poly2{};
        if (num.degree > den.degree) throw std::invalid_argument("Ctle: a section with more zeros than poles");
        // both sides times (1 + z^-1)^degree(den): DC (z = 1) stays exactly 1 a section
        auto B = bilinear(num, K, den.degree);
        auto A = bilinear(den, K, den.degree);
        Biquad q{B[0] / A[0], B[1] / A[0], B[2] / A[0], A[1] / A[0], A[2] / A[0]};
        sections_.push_back(q);
    }
    gain_ = c.k;
    ysat_ = p.ysat_v;
}

void Ctle::reset() {
    for (auto& s : sections_) s.z1 = s.z2 = 0.0;
}

// Direct form II transposed, section after section.
double Ctle::step_linear(double x) {
    double v = x;
    for (auto& s : sections_) {
        const double y = s.b0 * v + s.z1;
        s.z1 = s.b1 * v - s.a1 * y + s.z2;
        s.z2 = s.b2 * v - s.a2 * y;
        v = y;
    }
    return gain_ * v;
}

double Ctle::step(double x) { return ysat_ * std::tanh(step_linear(x) / ysat_); }

std::vector<double> ctle_impulse(const Params& p, int code, double dt, std::size_t n) {
    Ctle f(p, code, dt);
    std::vector<double> h(n, 0.0);
    for (std::size_t i = 0; i < n; ++i) h[i] = f.step_linear(i == 0 ? 1.0 / dt : 0.0);
    return h;
}

}  // namespace nattap
