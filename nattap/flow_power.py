"""The routed logic's power at tt with the switching activity of the logic's own bench.

    python3 -m nattap.flow_power --results RESULTS --dir DIR

RESULTS is the flow's results folder (6_final.odb, 6_final.spef, 6_final.v: make flow writes
build/flow/results/sky130hd/rx_ctrl/base). Steps, in DIR:
 1. the logic's harness built with SAIF (build/logic/rx_ctrl_saif, make -C tb saif) trains rx_ctrl
    on the model at tt (model/params/tt.json, CTLE code 7, FIR (0, 1, 0), PRBS31) and writes the
    activity of every RTL signal over the training (start to DONE) and over DONE_CYCLES cycles after
    DONE (the gearbox and prbs_chk on the lane's words, the codes held: the lane in use);
 2. each SAIF is mapped onto the routed netlist: the ports by name, and every flop's Q pin by its
    output net, which synthesis names after the RTL register (u_lms.ce[3]); a flop whose net has
    another name is left to OpenSTA's propagation, and the count of both is printed;
 3. flow/power.tcl (OpenROAD) reads the typical Liberty, the routed database, its parasitics, the
    SDC and the mapped SAIF, and reports the power; its Total line and its annotation count are
    parsed here. A missing file, a failed run or an unparsed report fails.
Prints `name = value` lines: power_done_mw, power_train_mw (and their clock, sequential and
combinational parts), flops_mapped, flops_unmapped, pins_annotated_done, pins_annotated_train.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SAIF_BIN = ROOT / "build" / "logic" / "rx_ctrl_saif"
TT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
DONE_CYCLES = 65536          # 524 us of clk125 after DONE
GROUPS = ("Sequential", "Combinational", "Clock", "Total")


class PowerError(RuntimeError):
    """An input that is missing or can't be read, or a run that failed."""


# ---- SAIF: a small S-expression reader (the subset that Verilator writes)

_TOKEN = re.compile(r'\(|\)|"[^"]*"|(?:\\.|[^\s()\\])+')


def _parse(text):
    """The SAIF's tree: nested lists of tokens. Raises PowerError on unbalanced parentheses."""
    text = re.sub(r"//[^\n]*", "", text)
    stack = [[]]
    for m in _TOKEN.finditer(text):
        t = m.group(0)
        if t == "(":
            stack.append([])
        elif t == ")":
            if len(stack) < 2:
                raise PowerError("SAIF: a ')' without its '('")
            x = stack.pop()
            stack[-1].append(x)
        else:
            stack[-1].append(t)
    if len(stack) != 1 or len(stack[0]) != 1 or not isinstance(stack[0][0], list) \
            or not stack[0][0] or stack[0][0][0] != "SAIFILE":
        raise PowerError("SAIF: not one balanced (SAIFILE ...) form")
    return stack[0][0]


def _fmt(x):
    return x if isinstance(x, str) else "(" + " ".join(_fmt(y) for y in x) + ")"


def _unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def saif_nets(text, top="rx_ctrl"):
    """{RTL name: durations list} of every net under instance `top` (at any depth below the SAIF's
    root), with hierarchical names joined by '.' as synthesis flattens them (u_lms.ce[3]); and the
    header forms (SAIFVERSION, TIMESCALE, DURATION, ...). Raises PowerError when `top` or the
    DURATION is missing or a net has no TC."""
    tree = _parse(text)
    header = [c for c in tree[1:] if isinstance(c, list) and c and c[0] != "INSTANCE"]
    if not any(c[0] == "DURATION" for c in header):
        raise PowerError("SAIF: no DURATION")

    def find(node):
        for ch in node[1:]:
            if isinstance(ch, list) and ch and ch[0] == "INSTANCE":
                if len(ch) > 1 and _unescape(ch[1]) == top:
                    return ch
                hit = find(ch)
                if hit is not None:
                    return hit
        return None

    root = find(tree)
    if root is None:
        raise PowerError(f"SAIF: no instance {top}")
    nets = {}

    def walk(node, path):
        for ch in node[2:]:
            if isinstance(ch, list) and ch and ch[0] == "NET":
                for n in ch[1:]:
                    if not isinstance(n, list) or not n or not isinstance(n[0], str):
                        raise PowerError(f"SAIF: a garbled net under {'.'.join(path) or top}")
                    if not any(isinstance(d, list) and d and d[0] == "TC" for d in n[1:]):
                        raise PowerError(f"SAIF: net {n[0]} has no TC")
                    nets[".".join(path + [_unescape(n[0])])] = n[1:]
            elif isinstance(ch, list) and ch and ch[0] == "INSTANCE":
                walk(ch, path + [_unescape(ch[1])])

    walk(root, [])
    return nets, header


_FLOP = re.compile(r"\b(sky130_fd_sc_hd__df\w+)\s+(\\\S+|[A-Za-z_]\w*)\s*\((.*?)\);", re.S)
_Q = re.compile(r"\.Q\(\s*(\\\S+|[A-Za-z_][\w\[\]]*)\s*\)")


def flops_of(netlist):
    """[(instance, Q net)] of every sky130_fd_sc_hd flop with a Q pin in a Verilog netlist."""
    out = []
    for _, inst, conns in _FLOP.findall(netlist):
        m = _Q.search(conns)
        if m:
            out.append((inst.lstrip("\\").strip(), m.group(1).lstrip("\\").strip()))
    return out


def _esc(name):
    return re.sub(r"([^A-Za-z0-9_])", r"\\\1", name)


def flop_saif(saif_text, netlist, top="rx_ctrl"):
    """A SAIF for OpenSTA's read_saif -scope TOP on the flat routed netlist: the ports (names
    without a '.') under TOP, and each flop whose Q net bears an RTL name as an instance of its
    own with its pin Q. OpenSTA looks instances up by their plain names and unescapes net names,
    so instance names are written as they are and net names escaped. Returns (text, mapped,
    unmapped). Raises PowerError when no flop maps (the names do not belong together)."""
    nets, header = saif_nets(saif_text, top)
    flops = flops_of(netlist)
    if not flops:
        raise PowerError("netlist: no sky130_fd_sc_hd flop with a Q pin")
    lines = ["(SAIFILE"] + [_fmt(h) for h in header] + [f" (INSTANCE {top}", "  (NET"]
    lines += [f"   ({_esc(k)} {' '.join(_fmt(d) for d in v)})" for k, v in nets.items() if "." not in k]
    lines.append("  )")
    mapped = 0
    for inst, q in flops:
        if q in nets:
            if re.search(r"[\s()]", inst):
                raise PowerError(f"netlist: flop instance name {inst!r} can't be written to a SAIF")
            lines.append(f"  (INSTANCE {inst} (NET (Q {' '.join(_fmt(d) for d in nets[q])})))")
            mapped += 1
    if mapped == 0:
        raise PowerError("no flop's Q net matches a signal of the SAIF")
    lines += [" )", ")"]
    return "\n".join(lines) + "\n", mapped, len(flops) - mapped


# ---- OpenSTA's report_power

_ROW = re.compile(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


def parse_power(text):
    """{group: total W} for Sequential, Combinational, Clock and Total from report_power, and the
    count of annotated pins ("Annotated N pin activities."). Raises PowerError on a missing group,
    a number that does not read, a total that is not the sum of the groups within 1 %, or no
    annotation line or end line."""
    if "nattap_power end" not in text:
        raise PowerError("power report: no end line (power.tcl did not finish)")
    m = re.search(r"Annotated (\d+) pin activities", text)
    if not m:
        raise PowerError("power report: no 'Annotated N pin activities' line")
    out = {"pins_annotated": int(m.group(1))}
    for line in text.splitlines():
        r = _ROW.match(line.strip())
        if r and r.group(1) in GROUPS:
            try:
                out[r.group(1)] = float(r.group(5))
            except ValueError:
                raise PowerError(f"power report: unparsed line {line.strip()!r}") from None
    missing = [g for g in GROUPS if g not in out]
    if missing:
        raise PowerError(f"power report: no {', '.join(missing)} line")
    parts = out["Sequential"] + out["Combinational"] + out["Clock"]
    if not out["Total"] > 0 or abs(parts - out["Total"]) > 0.01 * out["Total"]:
        raise PowerError(f"power report: the groups sum to {parts:.4g} W against a total of "
                         f"{out['Total']:.4g} W")
    return out


def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as e:
        raise PowerError(f"{path}: {e.strerror or e}") from e


def run_power(results, saif, workdir, name):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PowerError("PDK_ROOT is not set")
    env = dict(os.environ, POWER_LIB=str(Path(pdk) / TT_LIB), SDC=str(ROOT / "flow" / "rx_ctrl.sdc"),
               RESULTS=str(results), SAIF=str(saif))
    log = Path(workdir) / f"power_{name}.log"
    with open(log, "w") as fh:
        p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "power.tcl")],
                           env=env, stdout=fh, stderr=subprocess.STDOUT, cwd=workdir, timeout=1800)
    if p.returncode != 0:
        raise PowerError(f"openroad exited with {p.returncode} (see {log})")
    return parse_power(_read(log))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--results", default=str(ROOT / "build" / "flow" / "results" / "sky130hd" / "rx_ctrl" / "base"))
    ap.add_argument("--dir", default=str(ROOT / "build" / "flow_power"))
    ap.add_argument("--done-cycles", type=int, default=DONE_CYCLES)
    a = ap.parse_args(argv)
    results, wd = Path(a.results).resolve(), Path(a.dir).resolve()
    for f in ("6_final.odb", "6_final.spef", "6_final.v"):
        if not (results / f).is_file():
            raise PowerError(f"{results / f} is missing (make flow)")
    if not SAIF_BIN.is_file():
        raise PowerError(f"{SAIF_BIN} is not built (make -C tb saif)")
    wd.mkdir(parents=True, exist_ok=True)
    cmd = [str(SAIF_BIN), "train", "--params", str(ROOT / "model" / "params" / "tt.json"), "--ctle-code", "7",
           "--fir", "0,1,0", "--out", "codes.json", "--saif-train", "train.saif", "--saif-done", "done.saif",
           "--done-cycles", str(a.done_cycles)]
    p = subprocess.run(cmd, cwd=wd, capture_output=True, text=True, timeout=1800)
    (wd / "train.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise PowerError(f"the harness's training ended with {p.returncode}: {p.stdout.strip()} {p.stderr.strip()}")
    print(f"# training on the model at tt: {p.stdout.strip()}", flush=True)
    netlist = _read(results / "6_final.v")
    for name in ("done", "train"):
        text, mapped, unmapped = flop_saif(_read(wd / f"{name}.saif"), netlist)
        (wd / f"{name}_flops.saif").write_text(text)
        pw = run_power(results, wd / f"{name}_flops.saif", wd, name)
        if name == "done":
            print(f"flops_mapped = {mapped}", flush=True)
            print(f"flops_unmapped = {unmapped}", flush=True)
        print(f"pins_annotated_{name} = {pw['pins_annotated']}", flush=True)
        for g in GROUPS:
            print(f"power_{name}_{g.lower()}_mw = {pw[g] * 1e3:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
