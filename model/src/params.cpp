// params.cpp: load_params, the strict reader of model/params/CORNER.json.
// Every key the model uses is required; a missing, garbled or out-of-range entry throws
// std::runtime_error naming the file and the key (for instance "ctle.codes[3].poles[1]").
// Keys the model does not use are ignored; the figures noise_in_nv_rthz, fit_rms_db, duty_pct and
// skew_s are optional, and checked to be numbers where present.
#include "nattap_model.h"
#include "json.h"

#include <cmath>
#include <fstream>
#include <sstream>

namespace nattap {
namespace {

using json::Value;

class Table {
public:
    explicit Table(std::string file) : file_(std::move(file)) {}

    [[noreturn]] void fail(const std::string& key, const std::string& what) const {
        throw std::runtime_error(file_ + ": key '" + key + "': " + what);
    }

    const Value& get(const Value& obj, const std::string& path, const std::string& key) const {
        const std::string full = path.empty() ? key : path + "." + key;
        if (obj.kind != Value::Object) fail(path.empty() ? "(top level)" : path, "is not an object");
        const Value* v = obj.find(key);
        if (!v) fail(full, "missing");
        return *v;
    }

    double number(const Value& v, const std::string& key) const {
        if (v.kind != Value::Number) fail(key, std::string("is ") + json::kind_name(v.kind) + ", not a number");
        return v.num;
    }

    double num(const Value& obj, const std::string& path, const std::string& key) const {
        return number(get(obj, path, key), path.empty() ? key : path + "." + key);
    }

    double positive(const Value& obj, const std::string& path, const std::string& key) const {
        double d = num(obj, path, key);
        if (!(d > 0.0)) fail(path.empty() ? key : path + "." + key, "must be > 0, is " + fmt(d));
        return d;
    }

    double nonneg(const Value& obj, const std::string& path, const std::string& key) const {
        double d = num(obj, path, key);
        if (d < 0.0) fail(path.empty() ? key : path + "." + key, "must be >= 0, is " + fmt(d));
        return d;
    }

    int integer(const Value& obj, const std::string& path, const std::string& key, int lo, int hi) const {
        const std::string full = path.empty() ? key : path + "." + key;
        double d = num(obj, path, key);
        if (d != std::floor(d) || d < lo || d > hi)
            fail(full, "must be an integer in " + std::to_string(lo) + ".." + std::to_string(hi) + ", is " + fmt(d));
        return static_cast<int>(d);
    }

    std::string str(const Value& obj, const std::string& path, const std::string& key) const {
        const Value& v = get(obj, path, key);
        if (v.kind != Value::String)
            fail(path.empty() ? key : path + "." + key, std::string("is ") + json::kind_name(v.kind) + ", not a string");
        return v.str;
    }

    const Value& array(const Value& obj, const std::string& path, const std::string& key) const {
        const Value& v = get(obj, path, key);
        if (v.kind != Value::Array)
            fail(path.empty() ? key : path + "." + key, std::string("is ") + json::kind_name(v.kind) + ", not an array");
        return v;
    }

    void optional_number(const Value& obj, const std::string& path, const std::string& key) const {
        if (const Value* v = obj.find(key)) number(*v, path + "." + key);
    }

    std::vector<double> numbers(const Value& arr, const std::string& key) const {
        std::vector<double> out;
        out.reserve(arr.arr.size());
        for (std::size_t i = 0; i < arr.arr.size(); ++i)
            out.push_back(number(arr.arr[i], key + "[" + std::to_string(i) + "]"));
        return out;
    }

    static std::string fmt(double d) { std::ostringstream s; s << d; return s.str(); }

private:
    std::string file_;
};

// s-plane roots, [[re, im], ...]; complex roots with their conjugates both listed.
std::vector<std::complex<double>> roots(const Table& t, const Value& code, const std::string& path,
                                        const std::string& key, bool poles) {
    const std::string full = path + "." + key;
    const Value& arr = t.array(code, path, key);
    std::vector<std::complex<double>> out;
    for (std::size_t i = 0; i < arr.arr.size(); ++i) {
        const std::string ki = full + "[" + std::to_string(i) + "]";
        const Value& r = arr.arr[i];
        if (r.kind != Value::Array || r.arr.size() != 2) t.fail(ki, "must be [re, im]");
        std::complex<double> z(t.number(r.arr[0], ki + "[0]"), t.number(r.arr[1], ki + "[1]"));
        if (poles && !(z.real() < 0.0)) t.fail(ki, "a pole must lie in the left half plane (re < 0)");
        if (std::abs(z) == 0.0) t.fail(ki, "a root at s = 0 has no (1 - s/r) form");
        out.push_back(z);
    }
    // conjugate pairs
    std::vector<bool> used(out.size(), false);
    for (std::size_t i = 0; i < out.size(); ++i) {
        if (used[i] || out[i].imag() == 0.0) continue;
        bool found = false;
        for (std::size_t j = 0; j < out.size() && !found; ++j) {
            if (j == i || used[j] || out[j].imag() == 0.0) continue;
            if (std::abs(out[j] - std::conj(out[i])) <= 1e-9 * std::abs(out[i])) {
                used[i] = used[j] = true;
                found = true;
            }
        }
        if (!found) t.fail(full + "[" + std::to_string(i) + "]", "complex root without its conjugate");
    }
    return out;
}

}  // namespace

Params load_params(const std::string& path) {
    std::ifstream f(path, std::ios::binary);
    if (!f) throw std::runtime_error(path + ": cannot open the parameter table");
    std::stringstream ss;
    ss << f.rdbuf();
    Value doc;
    try {
        doc = json::parse(ss.str());
    } catch (const json::JsonError& e) {
        throw std::runtime_error(path + ": garbled JSON: " + e.what());
    }
    Table t(path);
    if (doc.kind != Value::Object) t.fail("(top level)", "is not an object");

    Params p;
    p.generated = t.str(doc, "", "generated");
    p.corner = t.str(doc, "", "corner");
    if (p.corner.empty()) t.fail("corner", "is empty");
    p.vdd_v = t.positive(doc, "", "vdd_v");
    p.temp_c = t.num(doc, "", "temp_c");
    p.ui_s = t.positive(doc, "", "ui_s");

    // CTLE
    const Value& ctle = t.get(doc, "", "ctle");
    p.ctle_ocm_v = t.num(ctle, "ctle", "ocm_v");
    p.ctle_offset_v = t.num(ctle, "ctle", "offset_v");
    p.ysat_v = t.positive(ctle, "ctle", "ysat_v");
    const Value& codes = t.array(ctle, "ctle", "codes");
    p.ctle.assign(8, CtleCode{});
    std::array<bool, 8> seen{};
    for (std::size_t i = 0; i < codes.arr.size(); ++i) {
        const std::string ci = "ctle.codes[" + std::to_string(i) + "]";
        const Value& c = codes.arr[i];
        int code = t.integer(c, ci, "code", 0, 7);
        if (seen[code]) t.fail(ci + ".code", "code " + std::to_string(code) + " listed twice");
        seen[code] = true;
        CtleCode cc;
        cc.code = code;
        cc.k = t.positive(c, ci, "k");
        cc.zeros = roots(t, c, ci, "zeros", false);
        cc.poles = roots(t, c, ci, "poles", true);
        if (cc.zeros.size() > cc.poles.size())
            t.fail(ci + ".zeros", "more zeros (" + std::to_string(cc.zeros.size()) + ") than poles (" +
                                      std::to_string(cc.poles.size()) + "): not a proper response");
        cc.noise_out_vrms = t.nonneg(c, ci, "noise_out_vrms");
        t.optional_number(c, ci, "noise_in_nv_rthz");
        t.optional_number(c, ci, "fit_rms_db");
        p.ctle[code] = cc;
    }
    for (int code = 0; code < 8; ++code)
        if (!seen[code]) t.fail("ctle.codes", "code " + std::to_string(code) + " missing (codes 0..7 required)");

    // the .ibs analog
    const Value& ibs = t.get(doc, "", "ibs");
    p.c_comp_f = t.nonneg(ibs, "ibs", "c_comp_f");
    p.r_leg_ohm = t.positive(ibs, "ibs", "r_leg_ohm");
    p.vcm_v = t.num(ibs, "ibs", "vcm_v");

    // slicers
    const Value& sl = t.get(doc, "", "slicers");
    const Value& order = t.array(sl, "slicers", "order");
    static const char* kOrder[5] = {"a_e", "b_e", "a_o", "b_o", "e"};
    if (order.arr.size() != 5) t.fail("slicers.order", "must list the 5 slicers a_e b_e a_o b_o e");
    for (int s = 0; s < 5; ++s)
        if (order.arr[s].kind != Value::String || order.arr[s].str != kOrder[s])
            t.fail("slicers.order[" + std::to_string(s) + "]", std::string("must be \"") + kOrder[s] + "\"");
    const Value& thr = t.array(sl, "slicers", "thr_v");
    if (thr.arr.size() != 5) t.fail("slicers.thr_v", "must hold 5 lists (a_e b_e a_o b_o e), holds " +
                                                         std::to_string(thr.arr.size()));
    for (int s = 0; s < 5; ++s) {
        const std::string ks = "slicers.thr_v[" + std::to_string(s) + "]";
        const Value& row = thr.arr[s];
        if (row.kind != Value::Array) t.fail(ks, "is not an array");
        if (row.arr.size() != static_cast<std::size_t>(kCodes))
            t.fail(ks, "must be 256 long (codes -128..127), is " + std::to_string(row.arr.size()));
        std::vector<double> v = t.numbers(row, ks);
        for (int i = 0; i < kCodes; ++i) p.thr_v[s][i] = v[i];
    }
    p.residual_v = t.nonneg(sl, "slicers", "residual_v");      // bench offset's worst, after the trim
    p.step_ratio = t.positive(doc, "", "step_ratio");

    // decision time
    const Value& d = t.get(doc, "", "decision");
    p.t0_s = t.num(d, "decision", "t0_s");
    p.tau_s = t.nonneg(d, "decision", "tau_s");
    p.vref_v = t.positive(d, "decision", "vref_v");
    p.t_avail_s = t.positive(d, "decision", "t_avail_s");

    // clock path: one sampling instant a phase
    const Value& ck = t.get(doc, "", "clock");
    p.clock_delay_s = t.num(ck, "clock", "delay_s");
    p.clock_delay_odd_s = t.num(ck, "clock", "delay_odd_s");
    if (!(p.clock_delay_odd_s > p.clock_delay_s))
        t.fail("clock.delay_odd_s", "must be later than clock.delay_s (the odd instant follows the even one)");
    if (const Value* v = ck.find("duty_pct")) p.clock_duty_pct = t.number(*v, "clock.duty_pct");
    if (const Value* v = ck.find("skew_s")) p.clock_skew_s = t.number(*v, "clock.skew_s");

    // pulse cursors at y
    const Value& pu = t.get(doc, "", "pulse");
    const Value& fir = t.array(pu, "pulse", "fir");
    if (fir.arr.size() != 3) t.fail("pulse.fir", "must hold 3 taps c(-1) c(0) c(1)");
    std::vector<double> fv = t.numbers(fir, "pulse.fir");
    p.pulse_fir = {fv[0], fv[1], fv[2]};
    const Value& pc = t.array(pu, "pulse", "codes");
    std::array<bool, 8> pseen{};
    for (std::size_t i = 0; i < pc.arr.size(); ++i) {
        const std::string ci = "pulse.codes[" + std::to_string(i) + "]";
        const Value& c = pc.arr[i];
        PulseCursors pcur;
        pcur.code = t.integer(c, ci, "code", 0, 7);
        if (pseen[pcur.code]) t.fail(ci + ".code", "code " + std::to_string(pcur.code) + " listed twice");
        pseen[pcur.code] = true;
        pcur.phase_s = t.num(c, ci, "phase_s");
        pcur.cursors_v = t.numbers(t.array(c, ci, "cursors_v"), ci + ".cursors_v");
        if (pcur.cursors_v.empty()) t.fail(ci + ".cursors_v", "is empty");
        pcur.main = t.integer(c, ci, "main", 0, static_cast<int>(pcur.cursors_v.size()) - 1);
        if (c.find("cursors_odd_v")) {
            pcur.cursors_odd_v = t.numbers(t.array(c, ci, "cursors_odd_v"), ci + ".cursors_odd_v");
            if (pcur.cursors_odd_v.size() != pcur.cursors_v.size())
                t.fail(ci + ".cursors_odd_v", "must be as long as cursors_v");
            pcur.phase_odd_s = t.num(c, ci, "phase_odd_s");
        }
        p.pulse.push_back(pcur);
    }
    return p;
}

}  // namespace nattap
