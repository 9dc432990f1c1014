"""Which netlist a recorded figure was measured on: digests of named subcircuits.

A figure that a bench records outside the sign-off run (bench offset's residual at each corner,
make offset-corners) is valid only for the cells it was measured on. cell_digests() gives each
named subcircuit's digest as the netlist defines it first (the definition ngspice uses; the
sign-off tool repeats a child's definition in each parent), over its lines with comments and
blank lines dropped, case folded and white space collapsed, followed by the same of every
subcircuit it instantiates that the netlist defines (its children, and theirs, each once, in
name order), so that a figure recorded on one run's netlist can be checked against another
run's. A drawn cell's extraction is flat, so its digest is its own; its schematic takes its
children with it (slicer_pair's schematic: strongarm and srlatch; slicer_err: strongarm).
"""
import hashlib
import re

# the cells bench offset's figures depend on; srlatch enters through slicer_pair's schematic
# (the extraction holds its devices) and slicer_err writes its latch out itself
SLICER_CELLS = ("strongarm", "slicer_pair", "slicer_err", "thdac")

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
    return {n: hashlib.sha256(_with_children(n.lower(), first).encode()).hexdigest()[:16]
            for n in names}


def _children(block, first):
    """Names of the subcircuits defined in the netlist that block instantiates (x lines)."""
    out = set()
    for ln in _normal(block).splitlines()[1:]:
        if not ln.startswith("x"):
            continue
        toks = [t for t in ln.split()[1:] if "=" not in t and t != "params:"]
        if toks and toks[-1] in first:
            out.add(toks[-1])
    return out


def _with_children(name, first):
    """The normalised text of name's definition, then each descendant's once, in name order."""
    seen, todo = set(), sorted(_children(first[name], first))
    while todo:
        c = todo.pop(0)
        if c in seen or c == name:
            continue
        seen.add(c)
        todo = sorted(set(todo) | (_children(first[c], first) - seen - {name}))
    return _normal(first[name]) + "".join(_normal(first[c]) for c in sorted(seen))
