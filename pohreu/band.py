"""The band that a run judges: the LNA, f0 and the band's frequencies, read back from the
configuration's band file (benches/band_2g45.spice: pohreu at 2.45 GHz; benches/band_5g8.spice:
pohreu5 at 5.8 GHz), never from a constant.

A configuration names its band file in [spice] include, and signoff puts `.include "<path>"` of
it at the top of every deck (run.sp in the run folder) and of $SIGNOFF_HEADER (command benches):

    of_run(folder)      the band of a deck's run folder, from its run.sp (the posts)
    of_header(path)     the band that a header includes (ygate_parts reads a run's header.spice)
    of_environment()    the band of $SIGNOFF_HEADER (the command benches)
    of_config(path)     the band that a configuration names in [spice] include (pohreu.sweeps)
    read(path)          one band file's values

A band file is an included file named band_*.spice. A deck or header that includes none, or
more than one, fails with BandError, as does a band file that lacks one of NAMES, writes one
twice, holds a value that is no number, or whose frequencies are out of order.
"""
import dataclasses
import fnmatch
import os
import pathlib
import re

from pohreu import netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
PATTERN = "band_*.spice"
# variant: (the LNA's subcircuit, its core's subcircuit); each is circuits/<name>.spice
VARIANTS = {2: ("pohreu", "pohreu_core"), 5: ("pohreu5", "pohreu5_core")}
FREQUENCIES = ("f0", "fband_lo", "fband_hi", "fsweep_lo", "fsweep_hi")
COUNTS = ("variant", "nband", "nsweep", "nnoise", "nm1", "nm2")
STEPS = ("tstep_tran", "tstep_supply")
NAMES = FREQUENCIES + COUNTS + STEPS
INCLUDE = re.compile(r"""^\s*\.inc(?:lude)?\s+(?:"([^"]+)"|'([^']+)'|(\S+))""", re.I)


class BandError(ValueError):
    """No band, two bands, or a band file that can't be read."""


@dataclasses.dataclass(frozen=True)
class Band:
    """One band file's values (SI units) and the file."""
    path: pathlib.Path
    variant: int
    f0: float
    fband_lo: float
    fband_hi: float
    fsweep_lo: float
    fsweep_hi: float
    nband: int
    nsweep: int
    nnoise: int
    tstep_tran: float
    tstep_supply: float
    nm1: int
    nm2: int

    @property
    def lna(self):
        """The LNA's subcircuit that the decks instantiate: pohreu or pohreu5."""
        return VARIANTS[self.variant][0]

    @property
    def core(self):
        """Its core's subcircuit: pohreu_core or pohreu5_core."""
        return VARIANTS[self.variant][1]

    @property
    def top_file(self):
        return CIRCUITS / f"{self.lna}.spice"

    @property
    def core_file(self):
        return CIRCUITS / f"{self.core}.spice"

    @property
    def band(self):
        """(fband_lo, fband_hi): the band of S11's row, Hz."""
        return (self.fband_lo, self.fband_hi)

    @property
    def f0_label(self):
        """f0 as the project writes it: '2.45 GHz', '5.8 GHz'."""
        return f"{ghz(self.f0)} GHz"

    @property
    def band_label(self):
        """The band as the project writes it: '2.40 to 2.4835 GHz', '5.725 to 5.875 GHz'."""
        return f"{ghz(self.fband_lo, 2)} to {ghz(self.fband_hi, 2)} GHz"


def ghz(hz, decimals=0):
    """Hz in GHz with no trailing zeros beyond `decimals` places (2.4e9, 2 -> '2.40')."""
    text = f"{hz / 1e9:.6f}".rstrip("0")
    whole, _, frac = text.partition(".")
    frac = frac.ljust(decimals, "0")
    return f"{whole}.{frac}" if frac else whole


def _logical_lines(text):
    """Lines with '+' continuations joined; '*' comment lines and ';' or '$ ' tails dropped."""
    out = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise BandError(f"a continuation line with nothing before it: {raw!r}")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line)
    return out


def read(path):
    """The Band of one band file: every name of NAMES from its .param lines, once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BandError(f"{path}: no such band file")
    values = {}
    for line in _logical_lines(path.read_text()):
        words = line.split(None, 1)
        if words[0].lower() != ".param" or len(words) < 2:
            continue
        body = re.sub(r"\s*=\s*", "=", words[1])
        for item in body.split():
            name, eq, value = item.partition("=")
            name = name.lower()
            if not eq or not value:
                raise BandError(f"{path}: .param item {item!r} is no name=value")
            if name in values:
                raise BandError(f"{path}: {name} is set twice")
            try:
                values[name] = netlist.spice_number(value)
            except ValueError:
                raise BandError(f"{path}: {name}={value} is no number") from None
    missing = [n for n in NAMES if n not in values]
    if missing:
        raise BandError(f"{path}: no {', '.join(missing)} (a band file sets {', '.join(NAMES)})")
    for n in COUNTS:
        v = values[n]
        if v != round(v) or v < 1:
            raise BandError(f"{path}: {n}={v:g} is no positive whole number")
    kw = {n: values[n] for n in FREQUENCIES + STEPS}
    kw.update({n: int(round(values[n])) for n in COUNTS})
    band = Band(path=path.resolve(), **kw)
    if band.variant not in VARIANTS:
        raise BandError(f"{path}: variant={band.variant}, not one of {sorted(VARIANTS)}")
    order = (band.fsweep_lo, band.fband_lo, band.f0, band.fband_hi, band.fsweep_hi)
    if not all(a < b for a, b in zip(order, order[1:])):
        raise BandError(f"{path}: not fsweep_lo < fband_lo < f0 < fband_hi < fsweep_hi: {order}")
    if not 0 < band.tstep_tran < 0.1 / band.f0:
        raise BandError(f"{path}: tstep_tran={band.tstep_tran:g} s is not under a tenth of a "
                        "period at f0")
    if not 0 < band.tstep_supply <= 1e-6:
        raise BandError(f"{path}: tstep_supply={band.tstep_supply:g} s is not in (0, 1 us]")
    return band


def band_files(text, base):
    """The band files (band_*.spice) that a deck's or header's text includes, as paths; a
    relative path is taken from `base`, the folder of the file that holds the text."""
    found = []
    for line in text.splitlines():
        m = INCLUDE.match(line)
        if not m:
            continue
        name = next(g for g in m.groups() if g)
        p = pathlib.Path(name)
        if fnmatch.fnmatch(p.name.lower(), PATTERN):
            found.append(p if p.is_absolute() else pathlib.Path(base) / p)
    return found


def of_file(path):
    """The Band that a deck or header includes: exactly one band file, else BandError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BandError(f"{path}: no such file, so no band")
    found = band_files(path.read_text(), path.parent)
    if len(found) != 1:
        what = "no band file" if not found else f"{len(found)} band files " + ", ".join(
            str(f) for f in found)
        raise BandError(f"{path} includes {what} ({PATTERN}; a configuration names one in "
                        "[spice] include)")
    return read(found[0])


def of_run(folder):
    """The Band of a deck's run folder: the band file that its run.sp includes."""
    return of_file(pathlib.Path(folder) / "run.sp")


def of_header(path):
    """The Band that a command bench's header includes."""
    return of_file(path)


def of_config(path):
    """The Band that a configuration names: its [spice] include's one band file (paths from the
    project's root, the configuration's folder's parent)."""
    import tomllib
    path = pathlib.Path(path)
    with open(path, "rb") as f:
        spice = tomllib.load(f).get("spice", {})
    inc = spice.get("include", [])
    inc = [inc] if isinstance(inc, str) else list(inc)
    found = [p for p in inc if fnmatch.fnmatch(pathlib.Path(p).name.lower(), PATTERN)]
    if len(found) != 1:
        raise BandError(f"{path}: [spice] include names {len(found)} band files ({PATTERN}), "
                        "not one")
    return read(path.resolve().parent.parent / found[0])


def of_environment():
    """The Band of $SIGNOFF_HEADER (signoff's command benches); BandError when it is not set."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise BandError("SIGNOFF_HEADER is not set: signoff runs the command benches, with the "
                        "configuration's band file in its header")
    return of_header(header)
