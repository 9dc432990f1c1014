// training.h: one training run of rx_ctrl on the model (reset, registers, start, until DONE or
// FAIL), and what it ends with.
#pragma once
#include <array>
#include <string>
#include <vector>

#include "harness.h"

namespace tb {

struct RegWrite { int addr, data; };

struct Outcome {
    int state = 0, fail_state = 0, cause = 0, flags = 0, slicer = 0;
    std::array<int, 5> codes{};          // cae cbe cao cbo ce
    std::array<int, 5> trims{};          // A_E B_E A_O B_O E, as CAL found them
    int h1 = 0, lpp = 0, lmp = 0, ratio = 0;
    int lpp_q4 = 0, lmp_q4 = 0;          // the levels as lms holds them, 1/16 error code
    unsigned errors = 0;
    std::uint64_t cycles = 0;            // from reset's release to DONE or FAIL
    std::int64_t cal_en_first = -1;      // cycle of cal_en's first rise
    std::uint64_t bound = 0;             // the cycle bound the registers' time-outs give
    bool hang = false;                   // neither DONE nor FAIL within the bound
    int flips = 0;
    std::string status() const;          // "DONE", or "STATE, cause"
};

// The logic's activity as SAIF (the harness built with SAIF): over the training from start to
// DONE or FAIL (train_path), and over done_cycles cycles after DONE (done_path); empty: none.
struct Activity {
    std::string train_path, done_path;
    std::uint64_t done_cycles = 0;
};

// ctrl_bits: register 0's bits 1 (PRBS31) and 2 (force FAIL); trace: keep the code trace
Outcome run_training(const nattap::Params& p, const LaneSetup& s, const std::vector<RegWrite>& regs,
                     int ctrl_bits, std::vector<TraceRow>* trace = nullptr,
                     const Activity* activity = nullptr);

}  // namespace tb
