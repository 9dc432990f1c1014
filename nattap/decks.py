"""ngspice decks of the lane bench: the transistor lane between the bench transmitter and the logic.

Every deck is a plain ngspice deck: the corner's model header and the cells' netlist first (from the
sign-off tool, or the behavioural stand-ins), then spice/rx_lane.sp and the channel, then the bench.
The bench around the lane (architecture.md, interfaces):
- transmitter: each leg an open-circuit PWL behind 50 ohm with 200 fF to ground, 2.0 Vppd open
  circuit (1.0 Vppd into 100 ohm); the channel; 100 nF AC coupling per leg (tau = 10 us with 50 + 50
  ohm); the lane's pads;
- clock: ckp/ckn complementary 1 GHz CMOS squares through 50 ohm, 40 ps 20-80 % edges;
- bias: 100 uA into ibias from its own supply, so that it is counted in the energy;
- one supply a block; the DAC and CTLE codes as CMOS levels from DC sources (static register bits);
- q0..q7, err_s and clk125 each loaded by 5 fF (a logic input and its wire).
"""
from pathlib import Path

from .slicer_char import code_bits  # two's complement DAC bits, bit 0 first


ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
TCK = 2 * UI
SUPPLIES = ("vdd_pad", "vdd_ctle", "vdd_clk", "vdd_slc", "vdd_dac", "vdd_des")
DAC_GROUPS = ("cae", "cbe", "cao", "cbo", "ce")   # even A, even B, odd A, odd B, error
TX_VCM = 0.9          # V, the bench transmitter's common mode (AC coupled)
TX_AMP_OC = 0.5       # V, open-circuit amplitude of one leg for a full-scale symbol (2.0 Vppd diff)
T2080_TX = 80e-12
T2080_CK = 40e-12
# Maximum time step of the lane's transient. 20 ps against 10 ps on the same PRBS deck (tt,
# 121 ns): 344 against 551 CPU s, y within 4.1 mV (0.95 mV rms), every q, err_s and clk125
# sample equal, every supply's charge within 0.2 % (doc/architecture_changes.rst, revision 4).
TMAX_STEP = 20e-12


def pwl_source(name, plus, pts, minus="0", scale=1.0, digits=6):
    """A PWL voltage source from plus to minus, the points' values times scale, four a line."""
    items = [f"{t:.6e} {scale * v:.{digits}f}" for t, v in pts]
    lines = [f"{name} {plus} {minus} pwl("]
    for i in range(0, len(items), 4):
        lines.append("+ " + " ".join(items[i:i + 4]))
    lines.append("+ )")
    return "\n".join(lines)


def pulse_pwl(t_start, level, ui=UI, t2080=T2080_TX):
    """One symbol of open-circuit differential level `level` (V) from t_start, zero before and after.

    The pulse response of the lane for a +1 symbol on a zero baseline: by superposition the NRZ wave is
    the sum over k of s(k) p(t - k UI). Edges are linear ramps whose 20-80 % time is t2080.
    Returns (pts_p, pts_n) about TX_VCM.
    """
    tr = t2080 / 0.6
    d = [(0.0, 0.0), (t_start, 0.0), (t_start + tr, level), (t_start + ui, level),
         (t_start + ui + tr, 0.0)]
    return ([(t, TX_VCM + v / 2) for t, v in d], [(t, TX_VCM - v / 2) for t, v in d])


CHANNEL = ROOT / "channel" / "channel.sp"     # the specification's 16 dB channel (the default)


def head(header, netlist, behavioural=False, title="nattap lane bench", top=True, channel=None):
    """Title, model header and cells; with top, also rx_lane and the channel (channel/channel.sp
    unless `channel` names another netlist of subcircuit `channel`)."""
    lines = [f"* {title}", f".include {header}"]
    if behavioural:
        lines += [f".include {ROOT / 'spice' / n}.sp" for n in ("rx_pad", "rx_term")]
        lines += [f".include {ROOT / 'benches' / 'behav' / n}" for n in ("ideal.sp", "deser.sp")]
    else:
        lines.append(f".include {netlist}")
    if top:
        ch = Path(channel) if channel else CHANNEL
        if not ch.is_file():
            raise FileNotFoundError(f"{ch}: the channel netlist is missing")
        lines += [f".include {ROOT / 'spice' / 'rx_lane.sp'}", f".include {ch}"]
    return "\n".join(lines)


def bench(pts_p, pts_n, settings, t_ck0, tstop, save_extra=(), cal_en=0, clock=True,
          front_only=False):
    """The bench around rx_lane: supplies, transmitter, channel, coupling, clock, bias, codes, loads.

    settings: dict with 'ctle_code' (0..7) and 'dac' {group: signed code}. t_ck0: time of the first
    rising midpoint of the bench's ckp source.
    """
    L = ["* supplies, one a block, and the bias supply",
         *[f"v{s} {s} 0 dc {{vdd}}" for s in SUPPLIES],
         "vvdd_bias vdd_bias 0 dc {vdd}",
         "iibias vdd_bias ibias dc 100u",
         "* transmitter: open-circuit legs behind 50 ohm, 200 fF per leg",
         pwl_source("vtxp", "txop", pts_p), pwl_source("vtxn", "txon", pts_n),
         "rtxp txop txp 50", "rtxn txon txn 50", "ctxp txp 0 200f", "ctxn txn 0 200f",
         "xch txp txn rxp rxn channel",
         "* AC coupling, 100 nF a leg",
         "cacp rxp padp 100n", "cacn rxn padn 100n"]
    tr = T2080_CK / 0.6
    td = t_ck0 - tr / 2
    while td < 0:
        td += TCK
    pw = TCK / 2 - tr
    if clock:
        L += ["* clock: 1 GHz complementary CMOS through 50 ohm, 40 ps 20-80 % edges",
              f"vckp ckps 0 pulse(0 {{vdd}} {td:.6e} {tr:.4e} {tr:.4e} {pw:.4e} {TCK:.4e})",
              f"vckn ckns 0 pulse({{vdd}} 0 {td:.6e} {tr:.4e} {tr:.4e} {pw:.4e} {TCK:.4e})"]
    else:
        L += ["* clock held: slicers in precharge", "vckp ckps 0 dc 0", "vckn ckns 0 dc {vdd}"]
    L += ["rckp ckps ckp 50", "rckn ckns ckn 50"]
    cc = int(settings["ctle_code"])
    L.append("* register bits: CTLE code, cal_en, five DAC codes")
    for i in range(3):
        L.append(f"vctle_c{i} ctle_c{i} 0 dc {'{vdd}' if (cc >> i) & 1 else 0}")
    L.append(f"vcal_en cal_en 0 dc {'{vdd}' if cal_en else 0}")
    for g in DAC_GROUPS:
        for i, b in enumerate(code_bits(settings["dac"][g])):
            L.append(f"v{g}{i} {g}{i} 0 dc {'{vdd}' if b else 0}")
    codes = " ".join(f"{g}{i}" for g in DAC_GROUPS for i in range(8))
    q = " ".join(f"q{i}" for i in range(8))
    if front_only:
        # rx_front alone: its slicer clocks held low (precharge) through 50 ohm
        L += ["xlane padp padn ck_e ck_o ibias ctle_c0 ctle_c1 ctle_c2 cal_en", f"+ {codes}",
              "+ qa_e qb_e qa_o qb_o e yp yn vdd_pad vdd_ctle vdd_slc vdd_dac 0 rx_front",
              "rcke ck_e 0 50", "rcko ck_o 0 50", "* the deserialiser's inputs"]
        L += [f"cl_{n} {n} 0 10f" for n in ("qa_e", "qb_e", "qa_o", "qb_o", "e")]
        saves = ["v(yp)", "v(yn)", "v(padp)", "v(padn)"]
    else:
        L += ["xlane padp padn ckp ckn ibias ctle_c0 ctle_c1 ctle_c2 cal_en",
              f"+ {codes}", f"+ {q} err_s clk125",
              "+ vdd_pad vdd_ctle vdd_clk vdd_slc vdd_dac vdd_des 0 rx_lane",
              "* the logic's inputs"]
        L += [f"cl_{n} {n} 0 5f" for n in [f"q{i}" for i in range(8)] + ["err_s", "clk125"]]
        saves = (["v(xlane.yp)", "v(xlane.yn)", "v(padp)", "v(padn)", "v(err_s)", "v(clk125)",
                  "v(xlane.ck_e)", "v(xlane.ck_o)", "v(ckps)", "v(xlane.qa_e)", "v(xlane.qb_e)",
                  "v(xlane.qa_o)", "v(xlane.qb_o)", "v(xlane.e)"] + [f"v(q{i})" for i in range(8)]
                 + [f"i(v{s})" for s in SUPPLIES] + ["i(vvdd_bias)"])
    L += [f".save {' '.join(saves + list(save_extra))}",
          f".tran 5p {tstop:.6e} 0 {TMAX_STEP:.0e}",
          "* KLU halves the run time of the lane. Trapezoidal integration (doc/failures.rst L5)",
          ".options klu",
          ".end"]
    return "\n".join(L)
