// main.cpp: rx_ctrl_tb MODE ...
//   bench  --params-dir DIR [--prefix P] [--trace FILE]   the cases on DIR/P{tt,ss_hot,ss_cold,ff_cold}.json
//   spread --params-dir DIR [--prefix P] [--seeds N] [--reg ADDR=VALUE ...] [--late 1] [--prbs 7|31]
//                                                          h1 over N seeds at each corner (--late 1:
//                                                          err_s one word late, each run's end)
//   train  ...                                             see train.cpp
#include <cstdio>
#include <map>
#include <stdexcept>
#include <string>

#include "bench.h"
#include "verilated.h"

int main(int argc, char** argv) {
    const std::string mode = argc > 1 ? argv[1] : "";
    if (mode == "train") return tb::run_train(argc, argv);
    if (mode != "bench" && mode != "spread") {
        std::fprintf(stderr, "usage: rx_ctrl_tb bench|spread|train ...\n");
        return 2;
    }
    std::string dir, prefix, trace;
    int seeds = 16;
    bool late = false;
    int prbs = 7;
    std::vector<tb::RegWrite> regs;
    try {
        for (int i = 2; i < argc; ++i) {
            const std::string a = argv[i];
            if (i + 1 >= argc) throw std::runtime_error(a + " wants a value");
            const std::string v = argv[++i];
            if (a == "--late") { late = v == "1"; continue; }
            if (a == "--params-dir") dir = v;
            else if (a == "--prefix") prefix = v;
            else if (a == "--trace") trace = v;
            else if (a == "--seeds") seeds = std::stoi(v);
            else if (a == "--reg" && mode == "spread") regs.push_back(tb::parse_reg(v));
            else if (a == "--prbs" && mode == "spread") prbs = std::stoi(v);
            else throw std::runtime_error("unknown argument " + a);
        }
        if (dir.empty()) throw std::runtime_error("--params-dir is required");
        std::map<std::string, nattap::Params> tables;
        for (const char* c : {"tt", "ss_hot", "ss_cold", "ff_cold"}) {
            const std::string path = dir + "/" + prefix + c + ".json";
            tables.emplace(c, nattap::load_params(path));
            std::printf("# table %s: %s\n", c, path.c_str());
        }
        return mode == "bench" ? tb::run_bench(tables, trace) : tb::run_spread(tables, seeds, regs, late, prbs);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "rx_ctrl_tb %s: %s\n", mode.c_str(), e.what());
        return 2;
    }
}
