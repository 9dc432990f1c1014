"""Running ngspice for the project's command benches.

Each run gets its own folder with a .spiceinit that keeps ngspice to one thread. A run that ngspice
reports as failed (non-zero exit, an 'Error' line, a missing or empty raw file) raises SpiceError: a
simulation that did not run is never a result.
"""
import os
import re
import subprocess
import tempfile
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"

# ngspice lines that mean the run is void even when it exits 0
_FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"could not find a valid modelname|unknown subckt|no such vector",
                    re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    """ngspice failed, or left no usable output."""


def write_spiceinit(wd):
    """Give folder wd the project's .spiceinit. Runs that share a folder start in parallel
    (nattap.char.runner), and ngspice reads .spiceinit as it starts: a file truncated and
    rewritten under a starting run was read empty, and that run parsed the kit without its HSPICE
    mode (the lane at ss_cold stopped on a BSIM4 'Pclm is not positive'). So the file is left
    alone when it already holds SPICEINIT, and is otherwise replaced whole (a new file renamed
    over the old), never truncated in place."""
    path = Path(wd) / ".spiceinit"
    try:
        if path.read_text() == SPICEINIT:
            return path
    except OSError:
        pass
    # a temporary name of its own for each writer (threads of one process share the pid)
    fd, tmp = tempfile.mkstemp(prefix=".spiceinit.", suffix=".tmp", dir=path.parent)
    with os.fdopen(fd, "w") as f:
        f.write(SPICEINIT)
    os.replace(tmp, path)
    return path


def run(deck_text, workdir, name, timeout_s=3600, raw=True):
    """Write deck_text to workdir/name.sp, run ngspice in batch mode, return (log_text, raw_path).

    raw_path is workdir/name.raw (binary) when raw is True, else None. Raises SpiceError on any failure.
    """
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    write_spiceinit(wd)
    deck = wd / f"{name}.sp"
    deck.write_text(deck_text)
    rawp = wd / f"{name}.raw"
    if rawp.exists():
        rawp.unlink()
    cmd = ["ngspice", "-b"]
    if raw:
        cmd += ["-r", rawp.name]
    cmd.append(deck.name)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        p = subprocess.run(cmd, cwd=wd, capture_output=True, text=True, timeout=timeout_s, env=env)
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"{name}: ngspice timed out after {timeout_s} s") from exc
    except FileNotFoundError as exc:
        raise SpiceError("ngspice is not on PATH") from exc
    log = p.stdout + "\n" + p.stderr
    (wd / f"{name}.log").write_text(log)
    if p.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {p.returncode}; see {wd / (name + '.log')}:\n"
                         + "\n".join(log.splitlines()[-15:]))
    m = _FATAL.search(log)
    if m:
        line = log[max(0, m.start() - 200): m.end() + 200]
        raise SpiceError(f"{name}: ngspice reported a failure: ...{line}...")
    if raw and (not rawp.exists() or rawp.stat().st_size == 0):
        raise SpiceError(f"{name}: ngspice wrote no raw file")
    return log, (rawp if raw else None)


def measures(log_text, names):
    """Read `name = value` lines (ngspice .meas or print output) for each of names; raise if one is missing."""
    out = {}
    for n in names:
        m = re.search(rf"^\s*{re.escape(n)}\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE | re.IGNORECASE)
        if not m:
            raise SpiceError(f"measure {n} missing from ngspice output")
        try:
            out[n] = float(m.group(1))
        except ValueError as exc:
            raise SpiceError(f"measure {n} is not a number: {m.group(1)!r}") from exc
    return out


def analysis_seconds(log_text):
    """CPU seconds ngspice reports for the run's analysis ("Total analysis time (seconds) = x").

    Read from the run's own log, so that runs made side by side are each counted once.
    """
    m = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log_text)
    if not m:
        raise SpiceError("ngspice's log gives no total analysis time")
    return float(m.group(1))
