#!/usr/bin/env python3
"""Generator of the nattap backplane channel, a bench model: writes channel/channel.sp.

    python3 channel/gen_channel.py                 write channel/channel.sp (16 dB at 1 GHz)
    python3 channel/gen_channel.py --loss-db 20    write channel/channel_20db.sp (the second channel)
    python3 channel/gen_channel.py --print         print the netlist and the figures, write nothing

Both channels are the same stack-up and connectors: only the backplane's length differs, solved
for the loss at 1 GHz (LOSSES: the channels the project ships and the file each goes to).

Each leg of the differential channel is a 50 ohm single-ended (odd-mode) line; the two legs
are uncoupled, so SDD21 between 2 x 50 ohm references equals the S21 of one leg between
50 ohm references. A leg is

    daughter-card trace - connector - backplane - connector - line-card trace

Line, per unit length (the W-element form with a wideband Debye dielectric):

    Z'(f) = R_dc + R_s sqrt(f) (1 + j) + j 2 pi f L          skin loss, R ~ sqrt(f)
    Y'(f) = j 2 pi f C eps(f) / Dk                           dielectric loss, G ~ f
    eps(w) = eps_inf + d_eps / (m2 - m1) log10((w2 + j w) / (w1 + j w))
                                                             (Djordjevic-Sarkar, causal)
    L = Z0 t_d,  C = t_d / Z0,  t_d = sqrt(Dk) / c0          (Z0, Dk and Df at 1 GHz)
    R_dc = rho / (w t),  R_s sqrt(f) = k_rough k_ret sqrt(pi f mu0 rho) / (2 w)

Connector: a lumped L-C-L tee.

Realisation (plain R, L, C and lossless T, so that both .ac and a long transient work):
each line is cut into cells of at most MAX_CELL_PS of delay. A cell is the cell's series
skin impedance (R_dc in series with a Foster ladder of parallel R-L branches fitted to
R_s sqrt(f) (1 + j)), its shunt dielectric admittance (series R-C branches fitted to the
lossy part of Y'), then a lossless T line carrying L and the high-frequency C. The
fits are non-negative least squares on fixed corner frequencies, weighted by each error's
share of the line's attenuation, so every element is passive. The backplane's length is solved so that the realised network's
SDD21 at 1 GHz is LOSS_TARGET_DB.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, nnls

C0 = 299792458.0          # m/s
MU0 = 4e-7 * math.pi      # H/m
RHO_CU = 1.724e-8         # ohm m, copper at 20 C
INCH = 0.0254             # m
MIL = 25.4e-6             # m
Z_REF = 50.0              # ohm, single-ended reference of each leg
F_SPEC = 1e9              # Hz, where the loss is specified and Dk, Df are quoted
LOSS_TARGET_DB = 16.0     # dB, SDD21 at F_SPEC, pads excluded (the specification's channel)
LOSSES = {16.0: "channel.sp", 20.0: "channel_20db.sp"}   # dB at F_SPEC -> file in channel/

MAX_CELL_PS = 125.0       # ps of delay per cell: the lumped loss repeats with a Bragg
                          # frequency of 1/(2 x 125 ps) = 4 GHz, where the channel is 45 dB
                          # down; against 31 ps cells the pulse moves by 0.13 % of its
                          # peak, and 50 ps cells cost 2.5 x the transient CPU
FIT_BAND = (1e6, 20e9)    # Hz, band over which the ladders are fitted
SKIN_CORNERS = (8e6, 6e7, 6e8, 8e10)    # Hz, R-L branch corners } placed (Nelder-Mead, then
DIEL_CORNERS = (1.4e8, 4e9, 7e10)       # Hz, R-C branch corners } rounded) for the least worst
                                        # attenuation error, 20 MHz to 4 GHz: 3 %
C_HF_AT = 50e9            # Hz, the T line carries the dielectric's C at this frequency
DS_W1, DS_W2 = 1e4, 1e12  # rad/s, Djordjevic-Sarkar band edges (the usual choice)


@dataclass(frozen=True)
class Stripline:
    """A 50 ohm stripline trace in FR-4, with its physical parameters."""
    name: str
    length_in: float      # inch
    z0: float = 50.0      # ohm, at 1 GHz
    dk: float = 4.2       # relative permittivity at 1 GHz
    df: float = 0.025     # loss tangent at 1 GHz (standard FR-4)
    width_mil: float = 4.0
    thick_um: float = 17.5      # half-ounce foil
    k_rough: float = 1.5        # foil roughness, skin loss factor at 1 GHz (held)
    k_ret: float = 1.5          # ground planes' share of the skin loss

    @property
    def td_per_m(self):            # s/m, delay per unit length
        return math.sqrt(self.dk) / C0

    @property
    def delay_ps_per_in(self):
        return self.td_per_m * INCH * 1e12

    @property
    def l_per_m(self):             # H/m, external inductance
        return self.z0 * self.td_per_m

    @property
    def c_per_m(self):             # F/m, capacitance at 1 GHz
        return self.td_per_m / self.z0

    @property
    def rdc_per_m(self):           # ohm/m
        return RHO_CU / (self.width_mil * MIL * self.thick_um * 1e-6)

    @property
    def rs_per_m(self):            # ohm/m/sqrt(Hz): R_ac = rs sqrt(f)
        return (self.k_rough * self.k_ret * math.sqrt(math.pi * MU0 * RHO_CU)
                / (2 * self.width_mil * MIL))

    def eps(self, f):
        """Wideband Debye permittivity (complex, e^{jwt}), equal to dk - j dk df at F_SPEC."""
        w = 2 * math.pi * np.asarray(f, dtype=float)
        ws = 2 * math.pi * F_SPEC
        span = math.log10(DS_W2) - math.log10(DS_W1)
        shape = lambda x: np.log10((DS_W2 + 1j * x) / (DS_W1 + 1j * x)) / span
        d_eps = -self.dk * self.df / shape(ws).imag
        eps_inf = self.dk - d_eps * shape(ws).real
        return eps_inf + d_eps * shape(w)

    def z_per_m(self, f):
        f = np.asarray(f, dtype=float)
        return (self.rdc_per_m + self.rs_per_m * np.sqrt(f) * (1 + 1j)
                + 2j * math.pi * f * self.l_per_m)

    def y_per_m(self, f):
        f = np.asarray(f, dtype=float)
        return 2j * math.pi * f * self.c_per_m * self.eps(f) / self.dk


@dataclass(frozen=True)
class Connector:
    """Backplane connector with its vias, as a lumped L-C-L tee."""
    name: str
    l_nh: float = 0.5     # each side: pin and via barrel
    c_pf: float = 0.5     # pad, via and pin field: sqrt(2L/C) = 45 ohm, a mildly capacitive 22 ps


CARD = dict(width_mil=4.0, thick_um=17.5)         # daughter and line cards: 4 mil, half ounce
BACKPLANE = dict(width_mil=5.0, thick_um=35.0)    # backplane: 5 mil, one ounce


def default_parts(backplane_in):
    return [
        Stripline("daughter", 3.0, **CARD),
        Connector("conn1"),
        Stripline("backplane", backplane_in, **BACKPLANE),
        Connector("conn2"),
        Stripline("linecard", 3.0, **CARD),
    ]


# ---------------------------------------------------------------- ideal two-port (equations)

def abcd_line(line, f):
    """Distributed RLGC line: [[cosh gl, Zc sinh gl], [sinh gl / Zc, cosh gl]]."""
    z, y = line.z_per_m(f), line.y_per_m(f)
    gl = np.sqrt(z * y) * line.length_in * INCH
    zc = np.sqrt(z / y)
    return np.array([[np.cosh(gl), zc * np.sinh(gl)], [np.sinh(gl) / zc, np.cosh(gl)]])


def abcd_series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.array([[one, z], [zero, one]])


def abcd_shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.array([[one, zero], [y, one]])


def abcd_tline(z0, td, f):
    th = 2 * math.pi * np.asarray(f, dtype=float) * td
    return np.array([[np.cos(th) + 0j, 1j * z0 * np.sin(th)],
                     [1j * np.sin(th) / z0, np.cos(th) + 0j]])


def abcd_connector(c, f):
    jw = 2j * math.pi * np.asarray(f, dtype=float)
    zl = jw * c.l_nh * 1e-9
    return chain(abcd_series(zl), abcd_shunt(jw * c.c_pf * 1e-12), abcd_series(zl))


def chain(*mats):
    out = mats[0]
    for m in mats[1:]:
        out = np.einsum("ijf,jkf->ikf", out, m)
    return out


def s21_from_abcd(m, z=Z_REF):
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    return 2.0 / (a + b / z + c * z + d)


def s21_ideal(f, parts):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    mats = [abcd_line(p, f) if isinstance(p, Stripline) else abcd_connector(p, f) for p in parts]
    return s21_from_abcd(chain(*mats))


# ---------------------------------------------------------------- realisation

@dataclass
class Cell:
    """One cell of a line, per cell (not per metre): ready to print."""
    line: Stripline
    n: int                 # cells in the line
    length_m: float        # cell length
    r_dc: float            # ohm
    skin: list             # (R ohm, L H, corner Hz) of each parallel R-L branch in series
    diel: list             # (R ohm, C F, corner Hz) of each series R-C branch to ground
    z0_t: float            # ohm, lossless line
    td_t: float            # s


def _fit_grid():
    return np.logspace(math.log10(FIT_BAND[0]), math.log10(FIT_BAND[1]), 400)


def _alpha(line, f):
    """Attenuation (Np/m) of the distributed line: the fits are weighted by its share."""
    return np.sqrt(line.z_per_m(f) * line.y_per_m(f)).real


def fit_skin(line):
    """R_k of parallel R-L branches (corner f_k = R_k / (2 pi L_k)) so that
    sum_k R_k (j f / f_k) / (1 + j f / f_k) ~ R_s sqrt(f) (1 + j); the error is weighted
    as a share of the line's attenuation, dR / (2 Z0 alpha)."""
    f = _fit_grid()
    target = line.rs_per_m * np.sqrt(f) * (1 + 1j)
    basis = np.array([(1j * f / fk) / (1 + 1j * f / fk) for fk in SKIN_CORNERS]).T
    wgt = 1.0 / (2 * line.z0 * _alpha(line, f))
    a = np.vstack([(basis * wgt[:, None]).real, (basis * wgt[:, None]).imag])
    b = np.concatenate([(target * wgt).real, (target * wgt).imag])
    r, _ = nnls(a, b)
    return r


def fit_diel(line):
    """High-frequency C per metre for the T line, and conductances g_k of series R-C branches
    (corner f_k = g_k / (2 pi C_k)) fitting the rest of Y': sum g_k (j f/f_k) / (1 + j f/f_k);
    the error is weighted as a share of the line's attenuation, dG Z0 / (2 alpha)."""
    f = _fit_grid()
    c_hf = line.c_per_m * line.eps(C_HF_AT).real / line.dk
    rest = line.y_per_m(f) - 2j * math.pi * f * c_hf
    basis = np.array([(1j * f / fk) / (1 + 1j * f / fk) for fk in DIEL_CORNERS]).T
    wgt = line.z0 / (2 * _alpha(line, f))
    a = np.vstack([(basis * wgt[:, None]).real, (basis * wgt[:, None]).imag])
    b = np.concatenate([(rest * wgt).real, (rest * wgt).imag])
    g, _ = nnls(a, b)
    return c_hf, g


def realise(line):
    td_total = line.td_per_m * line.length_in * INCH
    n = max(1, math.ceil(td_total * 1e12 / MAX_CELL_PS - 1e-9))
    dl = line.length_in * INCH / n
    r_sk = fit_skin(line)
    c_hf, g = fit_diel(line)
    skin = [(rk * dl, rk * dl / (2 * math.pi * fk), fk) for rk, fk in zip(r_sk, SKIN_CORNERS) if rk > 0]
    diel = [(1.0 / (gk * dl), gk * dl / (2 * math.pi * fk), fk) for gk, fk in zip(g, DIEL_CORNERS) if gk > 0]
    return Cell(line, n, dl, line.rdc_per_m * dl, skin, diel,
                math.sqrt(line.l_per_m / c_hf), math.sqrt(line.l_per_m * c_hf) * dl)


def abcd_cell(cell, f):
    f = np.asarray(f, dtype=float)
    jw = 2j * math.pi * f
    z = cell.r_dc + sum(r * jw * l / (r + jw * l) for r, l, _ in cell.skin)
    y = sum(jw * c / (1 + jw * r * c) for r, c, _ in cell.diel)
    return chain(abcd_series(z + 0 * f), abcd_shunt(y + 0 * f), abcd_tline(cell.z0_t, cell.td_t, f))


def s21_realised(f, parts):
    """S21 of the netlist that write_netlist() prints, from its own element values."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    mats = []
    for p in parts:
        if isinstance(p, Stripline):
            cell = realise(p)
            m1 = abcd_cell(cell, f)
            m = m1
            for _ in range(cell.n - 1):
                m = chain(m, m1)
            mats.append(m)
        else:
            mats.append(abcd_connector(p, f))
    return s21_from_abcd(chain(*mats))


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def solve_backplane(target_db=LOSS_TARGET_DB):
    """Backplane length (inch, to 0.01 in) giving target_db of realised loss at F_SPEC."""
    err = lambda x: loss_db(s21_realised(F_SPEC, default_parts(x)))[0] - target_db
    x = brentq(err, 5.0, 80.0, xtol=1e-4)
    return round(x, 2)


def group_delay(f, s21):
    ph = np.unwrap(np.angle(s21))
    return -np.gradient(ph, 2 * math.pi * np.asarray(f))


# ---------------------------------------------------------------- netlist

def eng(x):
    """SPICE number with 6 significant digits and an SI suffix."""
    if x == 0:
        return "0"
    for exp, suf in ((1e9, "g"), (1e6, "meg"), (1e3, "k"), (1.0, ""), (1e-3, "m"),
                     (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a")):
        if abs(x) >= exp * 0.9999995:
            return f"{x / exp:.6g}{suf}"
    return f"{x:.6g}"


def fmt_hz(f):
    for exp, suf in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if f >= exp:
            return f"{f / exp:g} {suf}"
    return f"{f:g} Hz"


def cell_subckt(cell):
    ln = cell.line
    name = f"channel_{ln.name}_cell"
    out = [f".subckt {name} a b",
           f"* {cell.length_m / INCH * 1000:.1f} mil of {ln.name} stripline ({ln.width_mil:g} mil, "
           f"{ln.thick_um:g} um Cu, Dk {ln.dk:g}, Df {ln.df:g}), {cell.td_t * 1e12:.2f} ps",
           f"r0 a s1 {eng(cell.r_dc)} ; DC resistance rho/(w t) of the cell"]
    k = 1
    for r, l, fk in cell.skin:
        nxt = f"s{k + 1}" if k < len(cell.skin) else "m"
        out.append(f"rs{k} s{k} {nxt} {eng(r)} ; skin branch, corner {fmt_hz(fk)}")
        out.append(f"ls{k} s{k} {nxt} {eng(l)}")
        k += 1
    for k, (r, c, fk) in enumerate(cell.diel, 1):
        out.append(f"rd{k} m d{k} {eng(r)} ; dielectric branch, corner {fmt_hz(fk)}")
        out.append(f"cd{k} d{k} 0 {eng(c)}")
    out.append(f"t1 m 0 b 0 z0={eng(cell.z0_t)} td={eng(cell.td_t)} rel=10 ; L and high-frequency C")
    out.append(f".ends {name}")
    return name, out


def netlist(backplane_in=None, loss_db_target=LOSS_TARGET_DB):
    if backplane_in is None:
        backplane_in = solve_backplane(loss_db_target)
    parts = default_parts(backplane_in)
    f = np.array([F_SPEC])
    loss_real = loss_db(s21_realised(f, parts))[0]
    loss_eq = loss_db(s21_ideal(f, parts))[0]
    fg = np.array([F_SPEC - 1e6, F_SPEC + 1e6])
    s = s21_realised(fg, parts)
    gd = -(np.angle(s[1] / s[0])) / (2 * math.pi * 2e6)
    lines = [
        f"* {LOSSES.get(loss_db_target, 'channel')}: nattap differential backplane channel "
        "(bench model, 100 ohm differential,",
        "* each leg a 50 ohm odd-mode stripline, legs uncoupled, ground is node 0).",
        "* GENERATED by channel/gen_channel.py: do not edit. Regenerate from the project root with",
        "*   python3 channel/gen_channel.py" + ("" if loss_db_target == LOSS_TARGET_DB
                                               else f" --loss-db {loss_db_target:g}"),
        "* Leg: " + ", ".join(
            f"{p.name} {p.length_in:g} in" if isinstance(p, Stripline)
            else f"{p.name} {p.l_nh:g} nH - {p.c_pf:g} pF - {p.l_nh:g} nH" for p in parts),
        f"* SDD21 at 1 GHz, 2 x 50 ohm references: {loss_real:.3f} dB (this netlist), "
        f"{loss_eq:.3f} dB (distributed equations)",
        f"* group delay at 1 GHz: {gd * 1e9:.3f} ns. No AC coupling and no pads inside.",
        "",
    ]
    leg = [".subckt channel_leg in out"]
    node, k = "in", 0
    for i, p in enumerate(parts):
        last = i == len(parts) - 1
        if isinstance(p, Stripline):
            cell = realise(p)
            name, body = cell_subckt(cell)
            lines += body + [""]
            leg.append(f"* {p.name}: {p.length_in:g} in, {cell.n} cells, "
                       f"{p.delay_ps_per_in:.1f} ps/in, Z0 {p.z0:g} ohm")
            for j in range(cell.n):
                k += 1
                nxt = "out" if (last and j == cell.n - 1) else f"n{k}"
                leg.append(f"x{p.name}{j + 1} {node} {nxt} {name}")
                node = nxt
        else:
            k += 1
            nxt = "out" if last else f"n{k}"
            leg.append(f"x{p.name} {node} {nxt} channel_connector")
            node = nxt
    con = parts[1]
    lines += [".subckt channel_connector a b",
              f"l1 a m {eng(con.l_nh * 1e-9)} ; pin and via barrel",
              f"c1 m 0 {eng(con.c_pf * 1e-12)} ; pads, vias and pin field",
              f"l2 m b {eng(con.l_nh * 1e-9)}",
              ".ends channel_connector", ""]
    lines += leg + [".ends channel_leg", "",
                    ".subckt channel txp txn rxp rxn",
                    "xp txp rxp channel_leg ; legs uncoupled: SDD21 = S21 of one leg",
                    "xn txn rxn channel_leg",
                    ".ends channel", ""]
    return "\n".join(lines)


def netlist_path(loss_db_target=LOSS_TARGET_DB):
    if loss_db_target not in LOSSES:
        raise ValueError(f"no channel file for {loss_db_target:g} dB: the project ships "
                         f"{sorted(LOSSES)} dB")
    return os.path.join(os.path.dirname(os.path.abspath(__file__)), LOSSES[loss_db_target])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--print", action="store_true", help="print the netlist, write nothing")
    ap.add_argument("--loss-db", type=float, default=LOSS_TARGET_DB,
                    help=f"SDD21 at 1 GHz, one of {sorted(LOSSES)} (default {LOSS_TARGET_DB:g})")
    args = ap.parse_args(argv)
    if args.loss_db not in LOSSES:
        ap.error(f"--loss-db {args.loss_db:g}: the project ships {sorted(LOSSES)} dB")
    text = netlist(loss_db_target=args.loss_db)
    if args.print:
        sys.stdout.write(text)
        return 0
    with open(netlist_path(args.loss_db), "w") as fh:
        fh.write(text)
    print(f"wrote {netlist_path(args.loss_db)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
