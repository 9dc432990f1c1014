// train.cpp: the training run the lane bench calls (mode `train`).
//   rx_ctrl_tb train --params FILE --ctle-code N --fir A,B,C [--cursors FILE] --out codes.json
//                    [--seed S] [--word-offset K] [--prbs 31|7] [--reg ADDR=VALUE ...] [--trace FILE]
// Trains rx_ctrl on the model (WAIT_CM, CAL, ADAPT, CHECK) with the register defaults (the CTLE
// code written to its register, then any --reg) and writes the five codes, the trims, h1 in data codes, the final
// state and the status. Exit 0 on DONE, 1 on FAIL (the file is written either way), 2 when the
// run can't be made (a bad argument or table).
// --cursors FILE: {"main": M, "cursors_v": [V, ...]}, the pulse at y one UI apart at FIR (0, 1, 0)
// (the transmitter's FIR is applied by the model); without it, the table's pulse of the code.
// --prbs: the far end's pattern for the whole training, 31 by default (the design's training
// pattern; the checker in CHECK follows it).
// --saif-train FILE, --saif-done FILE --done-cycles N: the logic's switching activity as SAIF over
// the training (start to DONE or FAIL) and over N cycles after DONE; only the harness built with
// SAIF (make -C tb saif: build/logic/rx_ctrl_saif) writes them (flow/power.tcl reads them).
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "bench.h"
#include "training.h"

namespace tb {
namespace {

std::string read_text(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw std::runtime_error("cannot read " + path);
    std::stringstream ss;
    ss << f.rdbuf();
    return ss.str();
}

// the value after "key": in a flat JSON object
std::size_t after_key(const std::string& t, const std::string& key, const std::string& path) {
    const std::size_t k = t.find("\"" + key + "\"");
    if (k == std::string::npos) throw std::runtime_error(path + ": missing key " + key);
    const std::size_t c = t.find(':', k);
    if (c == std::string::npos) throw std::runtime_error(path + ": no value for " + key);
    return c + 1;
}

double number_at(const std::string& t, std::size_t& i, const std::string& what) {
    while (i < t.size() && std::isspace(static_cast<unsigned char>(t[i]))) ++i;
    const char* b = t.c_str() + i;
    char* e = nullptr;
    const double v = std::strtod(b, &e);
    if (e == b || !std::isfinite(v)) throw std::runtime_error(what + ": not a finite number");
    i += static_cast<std::size_t>(e - b);
    return v;
}

void read_cursors(const std::string& path, std::vector<double>& cur, int& main) {
    const std::string t = read_text(path);
    std::size_t i = after_key(t, "main", path);
    const double m = number_at(t, i, path + ": main");
    if (m != static_cast<int>(m) || m < 0) throw std::runtime_error(path + ": main must be an index");
    main = static_cast<int>(m);
    i = after_key(t, "cursors_v", path);
    while (i < t.size() && std::isspace(static_cast<unsigned char>(t[i]))) ++i;
    if (i >= t.size() || t[i] != '[') throw std::runtime_error(path + ": cursors_v must be a list");
    ++i;
    cur.clear();
    for (;;) {
        cur.push_back(number_at(t, i, path + ": cursors_v"));
        while (i < t.size() && std::isspace(static_cast<unsigned char>(t[i]))) ++i;
        if (i < t.size() && t[i] == ',') { ++i; continue; }
        if (i < t.size() && t[i] == ']') break;
        throw std::runtime_error(path + ": cursors_v is not a closed list of numbers");
    }
    if (main >= static_cast<int>(cur.size())) throw std::runtime_error(path + ": main outside cursors_v");
}

std::array<double, 3> parse_fir(const std::string& s) {
    std::array<double, 3> f{};
    std::size_t i = 0;
    for (int k = 0; k < 3; ++k) {
        f[k] = number_at(s, i, "--fir");
        if (k < 2) {
            if (i >= s.size() || s[i] != ',') throw std::runtime_error("--fir wants three numbers A,B,C");
            ++i;
        }
    }
    if (i != s.size()) throw std::runtime_error("--fir wants three numbers A,B,C");
    return f;
}

}  // namespace

int run_train(int argc, char** argv) {
    std::string params, cursors, out, trace;
    Activity act;
    int ctle = -1, offset = 0, prbs = 31;
    long long seed = 1;
    std::array<double, 3> fir{{0.0, 1.0, 0.0}};
    bool have_fir = false;
    std::vector<RegWrite> regs;
    try {
        for (int i = 2; i < argc; ++i) {
            const std::string a = argv[i];
            auto val = [&]() -> std::string {
                if (i + 1 >= argc) throw std::runtime_error(a + " wants a value");
                return argv[++i];
            };
            if (a == "--params") params = val();
            else if (a == "--ctle-code") ctle = std::stoi(val());
            else if (a == "--fir") { fir = parse_fir(val()); have_fir = true; }
            else if (a == "--cursors") cursors = val();
            else if (a == "--out") out = val();
            else if (a == "--seed") seed = std::stoll(val());
            else if (a == "--word-offset") offset = std::stoi(val());
            else if (a == "--prbs") prbs = std::stoi(val());
            else if (a == "--trace") trace = val();
            else if (a == "--reg") regs.push_back(parse_reg(val()));
            else if (a == "--saif-train") act.train_path = val();
            else if (a == "--saif-done") act.done_path = val();
            else if (a == "--done-cycles") act.done_cycles = std::stoull(val());
            else throw std::runtime_error("unknown argument " + a);
        }
        if (params.empty() || out.empty() || ctle < 0 || !have_fir)
            throw std::runtime_error("train wants --params FILE --ctle-code N --fir A,B,C --out FILE");
        if (ctle > 7) throw std::runtime_error("--ctle-code must be 0..7");
        if (prbs != 7 && prbs != 31) throw std::runtime_error("--prbs must be 7 or 31");
        const nattap::Params p = nattap::load_params(params);
        LaneSetup s;
        s.lane.ctle_code = ctle;
        s.lane.fir = fir;
        s.lane.seed = static_cast<std::uint64_t>(seed);
        s.lane.word_offset = offset;
        s.lane.prbs = prbs;
        if (prbs == 31) s.lane.prbs_seed = 0x5A5A5A5u;
        if (!cursors.empty()) read_cursors(cursors, s.lane.cursors_v, s.lane.main);
        std::vector<TraceRow> tr;
        regs.insert(regs.begin(), RegWrite{R_CTLE, ctle});
        if (!act.done_path.empty() && act.done_cycles == 0)
            throw std::runtime_error("--saif-done wants --done-cycles N (N > 0)");
        const bool want_act = !act.train_path.empty() || !act.done_path.empty();
        const Outcome o = run_training(p, s, regs, prbs == 31 ? 2 : 0, trace.empty() ? nullptr : &tr,
                                       want_act ? &act : nullptr);
        std::ofstream f(out);
        f << "{\n \"generated\": \"generated by build/logic/rx_ctrl_tb train (tb/train.cpp): rx_ctrl trained on the model\",\n";
        f << " \"params\": \"" << params << "\", \"corner\": \"" << p.corner << "\", \"ctle_code\": " << ctle
          << ", \"fir\": [" << fir[0] << ", " << fir[1] << ", " << fir[2] << "], \"seed\": " << seed << ",\n";
        f << " \"cae\": " << o.codes[0] << ", \"cbe\": " << o.codes[1] << ", \"cao\": " << o.codes[2]
          << ", \"cbo\": " << o.codes[3] << ", \"ce\": " << o.codes[4] << ",\n";
        f << " \"trims\": {\"a_e\": " << o.trims[0] << ", \"b_e\": " << o.trims[1] << ", \"a_o\": " << o.trims[2]
          << ", \"b_o\": " << o.trims[3] << ", \"e\": " << o.trims[4] << "},\n";
        f << " \"h1_codes\": " << o.h1 << ", \"lpp\": " << o.lpp << ", \"lmp\": " << o.lmp << ", \"lpp_q4\": "
          << o.lpp_q4 << ", \"lmp_q4\": " << o.lmp_q4 << ", \"ratio\": " << o.ratio << ",\n";
        f << " \"state\": \"" << state_name(o.state) << "\", \"status\": \"" << o.status() << "\", \"prbs_errors\": "
          << o.errors << ", \"cycles\": " << o.cycles << "\n}\n";
        if (!f) throw std::runtime_error("cannot write " + out);
        if (!trace.empty()) {
            std::ofstream t(trace);
            t << "# generated by build/logic/rx_ctrl_tb train (tb/train.cpp): codes of rx_ctrl on the model\n";
            t << "t_ns,state,cae,cbe,cao,cbo,ce\n";
            for (const auto& r : tr)
                t << r.t_ns << "," << state_name(r.state) << "," << r.codes[0] << "," << r.codes[1] << ","
                  << r.codes[2] << "," << r.codes[3] << "," << r.codes[4] << "\n";
            if (!t) throw std::runtime_error("cannot write " + trace);
        }
        std::printf("train: %s, codes %d %d %d %d %d, h1 %d data codes\n", o.status().c_str(), o.codes[0],
                    o.codes[1], o.codes[2], o.codes[3], o.codes[4], o.h1);
        return o.state == DONE ? 0 : 1;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "rx_ctrl_tb train: %s\n", e.what());
        return 2;
    }
}

}  // namespace tb
