// training.cpp: see training.h.
#include "training.h"

namespace tb {

static int s8(int v) { return (v & 0x80) ? (v & 0xff) - 256 : (v & 0xff); }

std::string Outcome::status() const {
    if (hang) return std::string("hang in ") + state_name(state);
    if (state == DONE) return "DONE";
    if (state == FAIL) return std::string(state_name(fail_state)) + ", " + cause_name(cause);
    return state_name(state);
}

Outcome run_training(const nattap::Params& p, const LaneSetup& s, const std::vector<RegWrite>& regs,
                     int ctrl_bits, std::vector<TraceRow>* trace, const Activity* activity) {
    Harness h(p, s);
    h.keep_trace = trace != nullptr;
    h.reset();
    for (const auto& r : regs) h.write(r.addr, r.data);
    if (ctrl_bits) h.set_ctrl(ctrl_bits);
    // the bound: WAIT_CM's minimum and added wait, then each state's time-out, and some slack
    Outcome o;
    std::uint64_t bound = static_cast<std::uint64_t>(16 + h.read(R_TO_WAIT)) << 14;
    for (int r : {R_TO_CAL, R_TO_ADAPT, R_TO_CHECK})
        bound += static_cast<std::uint64_t>(h.read(r) + 1) << 14;
    o.bound = bound + 4096;
    o.ratio = h.read(R_RATIO);
    if (activity && !activity->train_path.empty()) h.saif_open(activity->train_path);
    h.start();
    while (!h.done() && !h.fail() && h.cycles() < o.bound) h.cycle();
    h.saif_close();
    o.hang = !h.done() && !h.fail();
    o.cycles = h.cycles();
    if (activity && !activity->done_path.empty() && h.done()) {
        // after DONE: the gearbox and prbs_chk on the lane's words, the codes held
        h.saif_open(activity->done_path);
        for (std::uint64_t i = 0; i < activity->done_cycles; ++i) h.cycle();
        h.saif_close();
    }
    o.codes = h.codes();
    o.cal_en_first = h.cal_en_first();
    o.flips = h.flips_done();
    const int st = h.read(R_STATUS);
    o.state = st & 7;
    o.fail_state = (st >> 4) & 7;
    o.cause = h.read(R_CAUSE) & 15;
    o.flags = h.read(R_FLAGS);
    o.slicer = h.read(R_SLICER) & 7;
    for (int i = 0; i < 5; ++i) o.trims[i] = s8(h.read(R_TRIM + i));
    o.h1 = s8(h.read(R_H1));
    o.lpp = s8(h.read(R_LPP));
    o.lmp = s8(h.read(R_LMP));
    const int lo = h.read(R_Q4_LO);
    o.lpp_q4 = s8(h.read(R_LPP_Q4)) * 16 + (lo >> 4);
    o.lmp_q4 = s8(h.read(R_LMP_Q4)) * 16 + (lo & 15);
    o.errors = static_cast<unsigned>(h.read(R_ERR_LO) | (h.read(R_ERR_HI) << 8));
    if (trace) *trace = h.trace;
    return o;
}

}  // namespace tb
