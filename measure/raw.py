"""Reader for ngspice raw files: binary and ascii, real and complex, one or more plots a file.

Nothing is guessed: what is not ngspice's format, as its `write` command and batch `-r` option
produce it, raises MeasureError.
"""

import os
import re

import numpy as np

from . import MeasureError

# Header keys ngspice writes before "Variables:"; any other line is a garbled header.
_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points",
         "dimensions", "option")
# One ascii value as ngspice prints it (%.15e), or nan/inf, which a bad run can leave.
_NUM = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|[+-]?nan|[+-]?inf"
_REAL = re.compile(r"^(?:%s)$" % _NUM, re.IGNORECASE)
_COMPLEX = re.compile(r"^(%s),(%s)$" % (_NUM, _NUM), re.IGNORECASE)


class Plot:
    """One plot of a raw file: its header fields and one numpy array a variable."""

    def __init__(self, path, title, name, flags, names, types, data):
        self.path = path
        self.title = title
        self.name = name
        self.flags = flags
        self.is_complex = "complex" in flags
        self.names = names          # in file order; names[0] is the scale (time, frequency...)
        self.types = types
        self._data = dict(zip(names, data))
        self._lower = {n.lower(): n for n in names}

    @property
    def npoints(self):
        return len(self._data[self.names[0]])

    @property
    def scale(self):
        return self._data[self.names[0]]

    def __contains__(self, name):
        return name in self._data or name.lower() in self._lower

    def __getitem__(self, name):
        if name in self._data:
            return self._data[name]
        if name.lower() in self._lower:
            return self._data[self._lower[name.lower()]]
        raise MeasureError("%s: plot '%s' has no variable '%s' (it has: %s)"
                           % (self.path, self.name, name, ", ".join(self.names)))

    def real(self, name):
        """The variable as a real array; a complex variable with any imaginary part fails."""
        x = self[name]
        if np.iscomplexobj(x):
            if np.any(x.imag != 0):
                raise MeasureError("%s: variable '%s' of plot '%s' is complex"
                                   % (self.path, name, self.name))
            x = x.real
        return x


def _line(buf, pos, path):
    """The text line starting at pos (without its newline) and the position after it."""
    end = buf.find(b"\n", pos)
    if end < 0:
        raise MeasureError("%s: truncated header (no end of line after byte %d)" % (path, pos))
    return buf[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _garbled(path, what):
    return MeasureError("%s: garbled header: %s" % (path, what))


def _header(buf, pos, path):
    """Parse one plot's header from pos. Returns its fields, names, types, data kind, data position and sizes."""
    fields = {}
    while True:
        if pos >= len(buf):
            raise MeasureError("%s: truncated header (file ends before its data)" % path)
        text, pos = _line(buf, pos, path)
        if ":" not in text:
            raise _garbled(path, "line %r is not 'Key: value'" % text[:60])
        key, value = text.split(":", 1)
        key = key.strip().lower()
        if key == "variables":
            break
        if key not in _KEYS:
            raise _garbled(path, "unknown key %r" % key)
        fields.setdefault(key, value.strip())
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise _garbled(path, "no '%s' line before 'Variables:'" % key)
    try:
        nvars = int(fields["no. variables"])
        npoints = int(fields["no. points"])
    except ValueError:
        raise _garbled(path, "'No. Variables: %s', 'No. Points: %s' are not integers"
                       % (fields["no. variables"], fields["no. points"])) from None
    if nvars < 1 or npoints < 0:
        raise _garbled(path, "%d variables, %d points" % (nvars, npoints))
    flags = fields["flags"].lower().split()
    if "unpadded" in flags:
        raise MeasureError("%s: plot '%s' is unpadded (vectors of unequal length): not supported"
                           % (path, fields["plotname"]))
    if not ({"real", "complex"} & set(flags)) or set(flags) - {"real", "complex", "padded"}:
        raise _garbled(path, "flags %r" % fields["flags"])
    if "dimensions" in fields:
        raise MeasureError("%s: plot '%s' has several dimensions: not supported"
                           % (path, fields["plotname"]))
    names, types = [], []
    for k in range(nvars):
        if pos >= len(buf):
            raise MeasureError("%s: truncated header (%d of %d variables)" % (path, k, nvars))
        text, pos = _line(buf, pos, path)
        parts = text.split()
        if len(parts) < 3 or parts[0] != str(k) or "=" in parts[1]:
            raise _garbled(path, "variable line %d is %r" % (k, text[:60]))
        names.append(parts[1])
        types.append(parts[2])
    if len(set(names)) != len(names):
        raise _garbled(path, "a variable name appears twice")
    if pos >= len(buf):
        raise MeasureError("%s: truncated header (no 'Binary:' or 'Values:' line)" % path)
    text, pos = _line(buf, pos, path)
    kind = text.strip().lower()
    if kind not in ("binary:", "values:"):
        raise _garbled(path, "%r where 'Binary:' or 'Values:' belongs" % text[:60])
    return fields, names, types, kind, pos, nvars, npoints, "complex" in flags


def _binary(buf, pos, path, plotname, nvars, npoints, cplx):
    width = 16 if cplx else 8
    need = npoints * nvars * width
    have = len(buf) - pos
    if have < need:
        raise MeasureError("%s: truncated: plot '%s' declares %d points of %d variables "
                           "(%d bytes) but only %d bytes follow (%.2f points)"
                           % (path, plotname, npoints, nvars, need, have, have / (nvars * width)))
    a = np.frombuffer(buf, dtype="<f8", count=need // 8, offset=pos)
    if cplx:
        a = a[0::2] + 1j * a[1::2]
    a = a.reshape(npoints, nvars)
    return [a[:, k].copy() for k in range(nvars)], pos + need


def _ascii(buf, pos, path, plotname, nvars, npoints, cplx):
    # The values end where the next plot starts ("Title:" at the start of a line) or at the end.
    m = re.compile(rb"^Title:", re.MULTILINE).search(buf, pos)
    end = m.start() if m else len(buf)
    text = buf[pos:end].decode("latin-1")
    if npoints and not text.endswith("\n"):
        raise MeasureError("%s: truncated: plot '%s' ends in the middle of a value"
                           % (path, plotname))
    tokens = text.split()
    need = npoints * (nvars + 1)
    if len(tokens) != need:
        raise MeasureError("%s: truncated: plot '%s' declares %d points of %d variables "
                           "(%d fields) but has %d fields (%.2f points)"
                           % (path, plotname, npoints, nvars, need, len(tokens),
                              len(tokens) / (nvars + 1)))
    out = np.empty((npoints, nvars), dtype=complex if cplx else float)
    for p in range(npoints):
        row = tokens[p * (nvars + 1):(p + 1) * (nvars + 1)]
        if row[0] != str(p):
            raise MeasureError("%s: plot '%s': point %d is numbered %r"
                               % (path, plotname, p, row[0]))
        for k, tok in enumerate(row[1:]):
            if cplx:
                mm = _COMPLEX.match(tok)
                if not mm:
                    raise MeasureError("%s: plot '%s': point %d, variable %d: %r is not a "
                                       "complex value" % (path, plotname, p, k, tok))
                out[p, k] = complex(float(mm.group(1)), float(mm.group(2)))
            else:
                if not _REAL.match(tok):
                    raise MeasureError("%s: plot '%s': point %d, variable %d: %r is not a "
                                       "number" % (path, plotname, p, k, tok))
                out[p, k] = float(tok)
    return [out[:, k].copy() for k in range(nvars)], end


def read_raw(path):
    """All plots of an ngspice raw file, in file order, as a list of Plot.

    Each plot is a text header (Title, Date, Plotname, Flags, No. Variables, No. Points,
    Variables) followed by "Binary:" and little-endian doubles, or by "Values:" and one line per
    value. A missing file, a header that is not ngspice's, fewer points than the header
    declares, a cut-off last point and trailing bytes each raise MeasureError, and so does an
    unknown variable name when a Plot is read."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError("%s: no such raw file" % path)
    with open(path, "rb") as f:
        buf = f.read()
    if not buf:
        raise MeasureError("%s: empty raw file" % path)
    plots = []
    pos = 0
    while pos < len(buf):
        if not buf.startswith(b"Title:", pos):
            if plots:
                raise MeasureError("%s: %d bytes after plot '%s' that are not a plot"
                                   % (path, len(buf) - pos, plots[-1].name))
            raise _garbled(path, "file does not start with 'Title:'")
        fields, names, types, kind, pos, nvars, npoints, cplx = _header(buf, pos, path)
        read = _binary if kind == "binary:" else _ascii
        data, pos = read(buf, pos, path, fields["plotname"], nvars, npoints, cplx)
        plots.append(Plot(path, fields.get("title", ""), fields["plotname"],
                          fields["flags"].lower(), names, types, data))
    return plots


def read_plot(path, plotname=None):
    """The one plot of a raw file, or the one whose name starts with plotname
    (e.g. "Transient", "AC"); none or several such plots fail."""
    plots = read_raw(path)
    if plotname is None:
        if len(plots) != 1:
            raise MeasureError("%s: %d plots (%s); name the one wanted"
                               % (path, len(plots), ", ".join(p.name for p in plots)))
        return plots[0]
    hits = [p for p in plots if p.name.lower().startswith(plotname.lower())]
    if len(hits) != 1:
        raise MeasureError("%s: %d plots named '%s...' (the file has: %s)"
                           % (path, len(hits), plotname, ", ".join(p.name for p in plots)))
    return hits[0]
