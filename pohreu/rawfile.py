"""Read ngspice raw files (binary and ASCII, real and complex, one or several plots a file).

A raw file is a header of 'Key: value' lines, a 'Variables:' table of index, name and type, then
'Values:' (ASCII: for each point its index, then one value a line, complex as 're,im') or
'Binary:' (little-endian float64, one point after another; complex as re, im pairs). `write`
with `set appendwrite`, or a multi-plot `write`, puts further plots after the first.

Whatever does not read whole raises RawFileError: a missing or empty file, a header that does not
parse, fewer points than 'No. Points' says, a short binary block, an ASCII block that stops
inside a point (ngspice ends every point with a blank line), a value that is not a number, or
bytes after the last plot that are no plot. A figure is never made from a part of a file.
"""
import pathlib
import re

import numpy as np


class RawFileError(ValueError):
    """An ngspice raw file is missing, empty, truncated or does not parse."""


class Plot:
    """One plot of a raw file: its header fields and its vectors by name (numpy arrays)."""

    def __init__(self, header, names, types, data):
        self.header = header
        self.title = header.get("title", "")
        self.plotname = header.get("plotname", "")
        self.flags = header.get("flags", "")
        self.names = names
        self.types = types
        self.data = data
        # ngspice can give two vectors one name (PSP's two flicker sources); such a name is
        # reachable through items() only, never by name.
        self.vectors = {}
        dup = set()
        for n, d in zip(names, data):
            if n in self.vectors:
                dup.add(n)
            self.vectors[n] = d
        for n in dup:
            del self.vectors[n]
        self.duplicates = sorted(dup)

    @property
    def is_complex(self):
        return "complex" in self.flags.lower().split()

    def items(self):
        """(name, vector) for every vector, duplicates included, in file order."""
        return list(zip(self.names, self.data))

    def __contains__(self, name):
        return self._key(name) is not None

    def _key(self, name):
        if name in self.vectors:
            return name
        # ngspice writes 'x#branch' as 'i(x)' and a node 'n' as 'v(n)'
        low = name.lower()
        cands = [low, f"v({low})"]
        if low.endswith("#branch"):
            cands.append(f"i({low[:-len('#branch')]})")
        for cand in cands:
            for k in self.vectors:
                if k.lower() == cand:
                    return k
        return None

    def __getitem__(self, name):
        k = self._key(name)
        if k is None:
            if name in self.duplicates:
                raise RawFileError(f"plot {self.plotname!r} has several vectors named {name!r}")
            raise RawFileError(f"plot {self.plotname!r} has no vector {name!r}; "
                               f"it has {', '.join(self.names)}")
        return self.vectors[k]

    @property
    def scale(self):
        """The first vector (time, frequency, ...), real."""
        return np.real(self.vectors[self.names[0]])

    def __repr__(self):
        n = len(self.scale) if self.names else 0
        return f"Plot({self.plotname!r}, {len(self.names)} vectors, {n} points)"


_HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points",
                "option", "dimensions")


def _readline(buf, pos, path):
    end = buf.find(b"\n", pos)
    if end < 0:
        raise RawFileError(f"{path}: header ends without a newline at byte {pos}")
    try:
        return buf[pos:end].decode("utf-8").rstrip("\r"), end + 1
    except UnicodeDecodeError as e:
        raise RawFileError(f"{path}: header is not text at byte {pos}") from e


def _parse_plot(buf, pos, path):
    """Parse one plot starting at byte pos; return (Plot, position after it)."""
    header = {}
    while True:
        line, pos = _readline(buf, pos, path)
        if not line.strip():
            continue
        key, sep, value = line.partition(":")
        k = key.strip().lower()
        if not sep:
            raise RawFileError(f"{path}: unparsed header line {line!r}")
        if k == "variables":
            break
        if k not in _HEADER_KEYS:
            raise RawFileError(f"{path}: unknown header field {key!r}")
        header[k] = value.strip()
    for need in ("plotname", "flags", "no. variables", "no. points"):
        if need not in header:
            raise RawFileError(f"{path}: header has no {need!r} field")
    if "dimensions" in header:
        raise RawFileError(f"{path}: multi-dimensional plots are not read")
    try:
        nvar = int(header["no. variables"])
        npts = int(header["no. points"])
    except ValueError as e:
        raise RawFileError(f"{path}: bad variable or point count") from e
    if nvar < 1 or npts < 0:
        raise RawFileError(f"{path}: {nvar} variables, {npts} points")
    flags = header["flags"].lower().split()
    if "unpadded" in flags or not ({"real", "complex"} & set(flags)):
        raise RawFileError(f"{path}: unsupported flags {header['flags']!r}")
    cplx = "complex" in flags

    names, types = [], []
    for i in range(nvar):
        line, pos = _readline(buf, pos, path)
        # index, name and type are tab-separated (names may hold spaces: 'body 1/f noise')
        f = line.strip(" ").lstrip("\t").split("\t")
        if len(f) < 3:
            f = line.split()
        if len(f) < 3 or f[0].strip() != str(i):
            raise RawFileError(f"{path}: bad variable line {line!r} (expected index {i})")
        names.append(f[1].strip())
        types.append(f[2].split()[0])

    line, pos = _readline(buf, pos, path)
    kind = line.strip().lower()
    if kind == "binary:":
        width = 16 if cplx else 8
        nbytes = npts * nvar * width
        block = buf[pos:pos + nbytes]
        if len(block) < nbytes:
            raise RawFileError(f"{path}: binary block of plot {header['plotname']!r} is short: "
                               f"{len(block)} of {nbytes} bytes ({npts} points said)")
        arr = np.frombuffer(block, dtype="<f8").astype(float)
        if cplx:
            arr = arr[0::2] + 1j * arr[1::2]
        arr = arr.reshape(npts, nvar)
        pos += nbytes
    elif kind == "values:":
        # ASCII: ends at the next plot's 'Title:' line or at the end of the file.
        m = re.compile(rb"^Title:", re.M).search(buf, pos)
        end = m.start() if m else len(buf)
        # ngspice closes every point with a blank line, so a whole block ends in two newlines;
        # a file cut inside its last point (even inside a number) does not
        if npts and not buf[pos:end].endswith(b"\n\n"):
            raise RawFileError(f"{path}: ASCII values of plot {header['plotname']!r} end "
                               "inside a point: the file is cut short")
        try:
            tokens = buf[pos:end].decode("ascii").split()
        except UnicodeDecodeError as e:
            raise RawFileError(f"{path}: ASCII values are not text") from e
        need = npts * (nvar + 1)
        if len(tokens) != need:
            raise RawFileError(f"{path}: plot {header['plotname']!r} has {len(tokens)} value "
                               f"tokens, {need} expected ({npts} points of {nvar} vectors)")
        arr = np.empty((npts, nvar), dtype=complex if cplx else float)
        for p in range(npts):
            row = tokens[p * (nvar + 1):(p + 1) * (nvar + 1)]
            if row[0] != str(p):
                raise RawFileError(f"{path}: point index {row[0]!r} where {p} was expected")
            for v, tok in enumerate(row[1:]):
                try:
                    if cplx:
                        re_s, sep, im_s = tok.partition(",")
                        if not sep:
                            raise ValueError(tok)
                        arr[p, v] = complex(float(re_s), float(im_s))
                    else:
                        arr[p, v] = float(tok)
                except ValueError as e:
                    raise RawFileError(f"{path}: value {tok!r} does not parse") from e
        pos = end
    else:
        raise RawFileError(f"{path}: expected 'Values:' or 'Binary:', found {line!r}")
    data = [arr[:, i].copy() for i in range(nvar)]
    return Plot(header, names, types, data), pos


def read(path):
    """All plots of a raw file, in file order (a list of Plot)."""
    p = pathlib.Path(path)
    if not p.is_file():
        raise RawFileError(f"{p}: no such raw file")
    buf = p.read_bytes()
    if not buf.strip():
        raise RawFileError(f"{p}: raw file is empty")
    plots, pos = [], 0
    while pos < len(buf):
        if not buf[pos:].strip():
            break
        if not buf[pos:].lstrip().startswith(b"Title:"):
            raise RawFileError(f"{p}: expected 'Title:' at byte {pos}")
        plot, pos = _parse_plot(buf, pos, p)
        plots.append(plot)
    return plots


def read_plot(path, plotname=None, count=None):
    """The one plot of a raw file (or the one whose Plotname starts with plotname).

    count, if given, is the number of plots the file must hold.
    """
    plots = read(path)
    if count is not None and len(plots) != count:
        raise RawFileError(f"{path}: {len(plots)} plots, {count} expected")
    if plotname is not None:
        plots = [q for q in plots if q.plotname.lower().startswith(plotname.lower())]
    if len(plots) != 1:
        raise RawFileError(f"{path}: {len(plots)} plots match {plotname!r}, one expected")
    return plots[0]
