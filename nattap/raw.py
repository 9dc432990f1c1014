"""Reader for ngspice raw files (binary and ASCII, real and complex).

The file starts with a text header::

    Title: ...
    Plotname: Transient Analysis
    Flags: real                  (or complex)
    No. Variables: 4
    No. Points: 526
    Variables:
        0   time    time
        1   v(out)  voltage
    Binary:                      (or Values:)

followed by the points. Binary points are little-endian float64, one per variable
(two, real then imaginary, for a complex plot). ASCII points are an index followed
by one value per variable (``re,im`` for a complex plot). A file written by
``ngspice -b -r`` may hold several plots one after another; only the first is read.

Units are those of ngspice: seconds, hertz, volts, amperes.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, empty, garbled or truncated, or a name it lacks."""


@dataclass(frozen=True)
class Raw:
    """The first plot of a raw file.

    names: variable names in file order, lower-case (e.g. 'time', 'v(xl.y_p)').
    data: one array per variable, float64 for a real plot, complex128 for a complex one.
    """

    path: str
    plotname: str
    names: tuple
    data: dict
    is_complex: bool

    def get(self, name):
        """Return the vector called `name` (case-insensitive).

        'v(node)' and 'node', 'i(vsrc)' and 'vsrc#branch' are taken as one name,
        as ngspice writes either form.
        """
        for key in _aliases(name):
            if key in self.data:
                return self.data[key]
        raise RawError(f"{self.path}: no vector {name!r}; it has {list(self.names)}")

    @property
    def time(self):
        """The time axis in seconds (real)."""
        return np.real(self.get("time"))

    @property
    def freq(self):
        """The frequency axis in hertz (real)."""
        return np.real(self.get("frequency"))


def _aliases(name):
    key = str(name).strip().lower()
    out = [key]
    if key.startswith("v(") and key.endswith(")"):
        out.append(key[2:-1])
    elif key.startswith("i(") and key.endswith(")"):
        out.append(key[2:-1] + "#branch")
    elif key.endswith("#branch"):
        out.append("i(" + key[: -len("#branch")] + ")")
    else:
        out.append("v(" + key + ")")
    return out


def read_raw(path):
    """Read the first plot of the ngspice raw file at `path` and return a Raw."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such file")
    blob = path.read_bytes()
    if not blob.strip():
        raise RawError(f"{path}: empty file")
    head, kind, body = _split_header(path, blob)
    plotname, flags, nvars, npoints, names = _parse_header(path, head)
    is_complex = "complex" in flags
    if kind == "binary":
        table = _binary_points(path, body, nvars, npoints, is_complex)
    else:
        table = _ascii_points(path, body, nvars, npoints, is_complex)
    data = {name: table[:, j] for j, name in enumerate(names)}
    return Raw(str(path), plotname, tuple(names), data, is_complex)


def _split_header(path, blob):
    """Split the first plot's header from its points at 'Binary:' or 'Values:'."""
    cut = None
    for marker, kind in ((b"Binary:", "binary"), (b"Values:", "ascii")):
        at = _line_start_find(blob, marker)
        if at >= 0 and (cut is None or at < cut[0]):
            cut = (at, marker, kind)
    if cut is None:
        raise RawError(f"{path}: header has no 'Binary:' or 'Values:' section")
    at, marker, kind = cut
    head = blob[:at].decode("latin-1")
    rest = blob[at + len(marker):]
    # the data start after the end of the marker's line
    nl = rest.find(b"\n")
    body = rest[nl + 1:] if nl >= 0 else b""
    return head, kind, body


def _line_start_find(blob, marker):
    at = 0
    while True:
        at = blob.find(marker, at)
        if at <= 0 or blob[at - 1:at] == b"\n":
            return at
        at += 1


def _parse_header(path, head):
    lines = head.replace("\r", "").split("\n")
    fields = {}
    var_at = None
    for n, line in enumerate(lines):
        if line.strip().lower() == "variables:":
            var_at = n
            break
        key, sep, value = line.partition(":")
        if sep:
            fields.setdefault(key.strip().lower(), value.strip())
    if var_at is None:
        raise RawError(f"{path}: header has no 'Variables:' section")
    try:
        nvars = int(fields["no. variables"])
        npoints = int(fields["no. points"])
    except (KeyError, ValueError) as exc:
        raise RawError(f"{path}: header lacks a valid 'No. Variables' or 'No. Points'") from exc
    if nvars < 1:
        raise RawError(f"{path}: header says {nvars} variables")
    if npoints < 1:
        raise RawError(f"{path}: header says {npoints} points (an unfinished run)")
    names = []
    for line in lines[var_at + 1:]:
        parts = line.split()
        if len(parts) >= 2 and parts[0].isdigit():
            names.append(parts[1].lower())
    if len(names) != nvars:
        raise RawError(f"{path}: header lists {len(names)} variables, says {nvars}")
    return fields.get("plotname", ""), fields.get("flags", "").lower(), nvars, npoints, names


def _binary_points(path, body, nvars, npoints, is_complex):
    width = 2 if is_complex else 1
    need = npoints * nvars * width * 8
    if len(body) < need:
        have = len(body) // (nvars * width * 8)
        raise RawError(f"{path}: truncated, {have} of {npoints} points present")
    flat = np.frombuffer(body, dtype="<f8", count=npoints * nvars * width)
    table = flat.reshape(npoints, nvars * width).astype(float)
    if is_complex:
        return table[:, 0::2] + 1j * table[:, 1::2]
    return table


def _ascii_points(path, body, nvars, npoints, is_complex):
    text = body.decode("latin-1")
    nxt = text.find("\nTitle:")
    if nxt >= 0:
        text = text[:nxt]
    if is_complex:
        text = text.replace(",", " ")
    tokens = text.split()
    per = 1 + nvars * (2 if is_complex else 1)
    have = len(tokens) // per
    if have < npoints:
        raise RawError(f"{path}: truncated, {have} of {npoints} points present")
    try:
        table = np.array(tokens[: npoints * per], dtype=float).reshape(npoints, per)
    except ValueError as exc:
        raise RawError(f"{path}: unreadable number in the values") from exc
    if not np.array_equal(table[:, 0], np.arange(npoints)):
        raise RawError(f"{path}: point indices out of sequence (garbled values)")
    values = table[:, 1:]
    if is_complex:
        return values[:, 0::2] + 1j * values[:, 1::2]
    return values
