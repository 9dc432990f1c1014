"""Runs the characterisation decks at one corner and counts their CPU time.

Every deck is the corner's model header and the cells' netlist (from the sign-off tool), then a
body written by one of the nattap.char modules. ngspice runs one thread a run (nattap.spice);
at most `jobs` runs go at once.
"""
import math
import re
import resource
from concurrent.futures import ThreadPoolExecutor

from .. import spice


def number(raw, name, what):
    """float(raw) for the figure name; ValueError naming what when raw is None (the figure is
    missing), not a number, or not finite."""
    if raw is None:
        raise ValueError("%s: %s missing from the ngspice output" % (what, name))
    try:
        v = float(raw)
    except ValueError:
        raise ValueError("%s: %s is not a number: %r" % (what, name, raw)) from None
    if not math.isfinite(v):
        raise ValueError("%s: %s is not finite" % (what, name))
    return v


def echoed(text, name, what):
    """The figure of a `name = value` line of an ngspice run's output (see number)."""
    m = re.search(r"^\s*%s\s*=\s*(\S+)" % re.escape(name), text, re.M)
    return number(m.group(1) if m else None, name, what)


def cpu_seconds():
    """User plus system CPU seconds of this process and of its finished children (getrusage)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


class Runner:
    def __init__(self, header, netlist, workdir, jobs=2):
        if not header or not netlist:
            raise ValueError("the model header and the cells' netlist are both required")
        self.header, self.netlist, self.wd = str(header), str(netlist), workdir
        self.jobs = jobs

    def deck(self, body, title):
        return f"* {title}\n.include {self.header}\n.include {self.netlist}\n{body}"

    def run(self, body, name, title, raw=False):
        """Run one deck; return (log text, raw path or None). Raises spice.SpiceError."""
        return spice.run(self.deck(body, title), self.wd, name, raw=raw)

    def run_all(self, jobs):
        """jobs: {name: callable()}; run them `self.jobs` at a time, return {name: result}.

        The first failure is raised after every job has ended.
        """
        with ThreadPoolExecutor(self.jobs) as ex:
            fut = {k: ex.submit(f) for k, f in jobs.items()}
            return {k: f.result() for k, f in fut.items()}
