// bench.h: the logic bench's modes (bench.cpp) and the training run (train.cpp).
#pragma once
#include <map>
#include <string>

#include "nattap_model.h"
#include "training.h"

namespace tb {
int run_bench(const std::map<std::string, nattap::Params>& tables, const std::string& trace_path);
int run_spread(const std::map<std::string, nattap::Params>& tables, int seeds,
               const std::vector<RegWrite>& regs, bool late, int prbs);
RegWrite parse_reg(const std::string& s);   // ADDR=VALUE
int run_train(int argc, char** argv);
}  // namespace tb
