"""Area estimates of the lane's blocks from their schematics, scaled by the drawn slicer pair.

    python3 -m nattap.area [--drawn-um2 A] [spice/*.sp ...]

Only slicer_pair is drawn; its area comes from the sign-off run (slicer_pair.area_um2). Every
other block's area here is an estimate, made so:
- MOS devices (every sky130_fd_pr__*fet*): a footprint of W x (L + 0.58 um) a device (the gate
  and one contacted diffusion strip of the kit's minimum), summed over the block, times K_MOS, the
  drawn slicer pair's area over its own devices' footprint by the same rule (routing, wells, taps
  and spacing as that layout needs them);
- res_high_po_W (l in um): (W + 0.6) x (l + 2.3) um a resistor (the body, its poly heads and
  contacts, and the implant's spacing), times 1.3 for the spacing between units;
- cap_mim_m3_1 (w, l in um): (w + 0.6) x (l + 0.6) um, times 1.2.
Devices are counted through the subcircuit hierarchy (each instance's parameters evaluated);
pads are not devices of these schematics and are not counted. A device line this file cannot read
(a model it does not know, a size it cannot evaluate) fails the estimate: it names the line.
"""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("rx_pad", "rx_term", "ctle", "thdac", "slicer_pair", "slicer_err", "clkbuf", "deser")
COUNT_IN_LANE = {"rx_pad": 1, "rx_term": 1, "ctle": 1, "thdac": 5, "slicer_pair": 2, "slicer_err": 1,
                 "clkbuf": 1, "deser": 1}
MOS_EXTRA_L_UM = 0.58
RES_EXTRA_W_UM, RES_EXTRA_L_UM, RES_SPACING = 0.6, 2.3, 1.3
MIM_EXTRA_UM, MIM_SPACING = 0.6, 1.2


class AreaError(ValueError):
    pass


def parse(text):
    """{subckt name: (ports, default params, [(name, nodes+rest tokens, params)])} of a netlist."""
    lines = []
    for ln in text.splitlines():
        ln = ln.split(";", 1)[0].rstrip()
        if not ln.strip() or ln.lstrip().startswith("*"):
            continue
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    cells, cur = {}, None
    for ln in lines:
        t = ln.split()
        if t[0].lower() == ".subckt":
            name = t[1].lower()
            ports, defaults = [], {}
            rest = t[2:]
            if "params:" in [x.lower() for x in rest]:
                i = [x.lower() for x in rest].index("params:")
                ports, prm = rest[:i], rest[i + 1:]
            else:
                ports, prm = [x for x in rest if "=" not in x], [x for x in rest if "=" in x]
            for p in prm:
                k, v = p.split("=", 1)
                defaults[k.lower()] = v
            cur = cells.setdefault(name, (ports, defaults, []))
        elif t[0].lower().startswith(".ends"):
            cur = None
        elif cur is not None and t[0][0].lower() == "x":
            pos = [x for x in t[1:] if "=" not in x]
            prm = {x.split("=", 1)[0].lower(): x.split("=", 1)[1] for x in t[1:] if "=" in x}
            cur[2].append((t[0], pos, prm))
    return cells


def _eval(expr, env, where):
    e = expr.strip().strip("{}'\"")
    if not re.fullmatch(r"[0-9a-zA-Z_.+\-*/() eE]+", e):
        raise AreaError(f"{where}: cannot evaluate {expr!r}")
    try:
        v = eval(e, {"__builtins__": {}}, dict(env))        # digits, names and + - * / only
    except Exception as exc:
        raise AreaError(f"{where}: cannot evaluate {expr!r} ({exc})") from None
    if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
        raise AreaError(f"{where}: {expr!r} is not a positive size")
    return float(v)


def device_area(model, prm, env, where):
    """(kind, footprint um2 before the kind's factor) of one kit device."""
    m = model.lower()
    if re.fullmatch(r"sky130_fd_pr__(n|p|esd_n|esd_p)fet\w*", m):
        w, l = _eval(prm.get("w", ""), env, where), _eval(prm.get("l", ""), env, where)
        return "mos", w * (l + MOS_EXTRA_L_UM)
    r = re.fullmatch(r"sky130_fd_pr__res_high_po_(\d)p(\d+)", m)
    if r:
        w = float(f"{r.group(1)}.{r.group(2)}")
        l = _eval(prm.get("l", ""), env, where)
        return "res", (w + RES_EXTRA_W_UM) * (l + RES_EXTRA_L_UM) * RES_SPACING
    if m == "sky130_fd_pr__cap_mim_m3_1":
        w, l = _eval(prm.get("w", ""), env, where), _eval(prm.get("l", ""), env, where)
        return "mim", (w + MIM_EXTRA_UM) * (l + MIM_EXTRA_UM) * MIM_SPACING
    raise AreaError(f"{where}: no footprint rule for {model}")


def footprint(cells, name, env=None, depth=0):
    """{'mos', 'res', 'mim': um2} of one instance of subcircuit name."""
    if depth > 20:
        raise AreaError(f"{name}: the hierarchy is deeper than 20")
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    ports, defaults, insts = cells[name]
    scope = {k: _eval(v, {}, f"{name} default {k}") for k, v in defaults.items()}
    scope.update(env or {})
    out = {"mos": 0.0, "res": 0.0, "mim": 0.0}
    for iname, pos, prm in insts:
        model = pos[-1].lower()
        where = f"{name}/{iname}"
        mult = _eval(prm["m"], scope, where) if "m" in prm else 1.0
        if model in cells:
            sub = {k: _eval(v, scope, where) for k, v in prm.items() if k != "m"}
            f = footprint(cells, model, sub, depth + 1)
            for k in out:
                out[k] += mult * f[k]
        else:
            kind, a = device_area(model, prm, scope, where)
            out[kind] += mult * a
    return out


def estimate(cells, drawn_pair_um2):
    """{block: (um2 of one instance, 'drawn' or 'estimate')}, and K_MOS."""
    fp = {b: footprint(cells, b) for b in BLOCKS}
    pair = fp["slicer_pair"]
    if pair["res"] or pair["mim"] or not pair["mos"] > 0:
        raise AreaError("slicer_pair must hold MOS devices only for the scale")
    if not (drawn_pair_um2 and drawn_pair_um2 > 0):
        raise AreaError("the drawn slicer pair's area must be positive")
    k = drawn_pair_um2 / pair["mos"]
    out = {}
    for b in BLOCKS:
        if b == "slicer_pair":
            out[b] = (drawn_pair_um2, "drawn")
        else:
            out[b] = (k * fp[b]["mos"] + fp[b]["res"] + fp[b]["mim"], "estimate")
    return out, k


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--drawn-um2", type=float, required=True,
                    help="slicer_pair.area_um2 from the sign-off run of signoff/slicer_pair.toml")
    ap.add_argument("files", nargs="*")
    a = ap.parse_args(argv)
    files = a.files or sorted(str(p) for p in (ROOT / "spice").glob("*.sp"))
    cells = parse("\n".join(Path(f).read_text() for f in files))
    try:
        est, k = estimate(cells, a.drawn_um2)
    except AreaError as exc:
        print(f"area: {exc}", file=sys.stderr)
        return 1
    total = 0.0
    print(f"K_MOS = {k:.2f} (drawn slicer pair over its devices' footprint)")
    for b in BLOCKS:
        um2, how = est[b]
        n = COUNT_IN_LANE[b]
        total += n * um2
        print(f"{b:12s} {um2:10.0f} um2 x {n}  ({how})")
    print(f"lane total  {total:10.0f} um2 (estimate; pads not counted)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
