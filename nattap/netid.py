"""Which netlist a recorded figure was measured on: digests of named subcircuits.

A figure that a bench records outside the sign-off run (bench offset's residual at each corner,
make offset-corners) is valid only for the cells it was measured on. cell_digests() gives each
named subcircuit's digest as the netlist defines it first (the definition ngspice uses; the
sign-off tool repeats a child's definition in each parent), over its lines with comments and
blank lines dropped, case folded and white space collapsed, so that a figure recorded on one run's
netlist can be checked against another run's.
"""
import hashlib
import re

SLICER_CELLS = ("strongarm", "srlatch", "slicer_pair", "slicer_err", "thdac")

_SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)[^\n]*\n(?:.*?\n)*?[ \t]*\.ends\b[^\n]*$",
                     re.M | re.I)


def _normal(block):
    lines = []
    for ln in block.splitlines():
        s = " ".join(ln.split()).lower()
        if not s or s.startswith("*"):
            continue
        s = s.split(" ;", 1)[0].split("$ ", 1)[0].strip()   # inline comments
        lines.append(s)
    return "\n".join(lines) + "\n"


def cell_digests(text, names=SLICER_CELLS):
    """{name: 16 hex digits} of each named subcircuit's first definition in text.

    Raises ValueError when a name has no definition, or text holds no subcircuit at all."""
    if not isinstance(text, str) or ".subckt" not in text.lower():
        raise ValueError("cell_digests: the netlist holds no subcircuit")
    first = {}
    for m in _SUBCKT.finditer(text):
        n = m.group(1).lower()
        if re.search(r"^[ \t]*\.subckt\b", m.group(0).split("\n", 1)[1], re.M | re.I):
            raise ValueError("cell_digests: subcircuit %s has no .ends of its own" % n)
        if n not in first:
            first[n] = m.group(0)
    missing = [n for n in names if n.lower() not in first]
    if missing:
        raise ValueError("cell_digests: no definition of %s in the netlist" % ", ".join(missing))
    return {n: hashlib.sha256(_normal(first[n.lower()]).encode()).hexdigest()[:16] for n in names}
