"""Post-processing of benches/sparam.sp: S-parameters, stability and the tank's peak.

Run in the project root after the deck (signoff sets SIGNOFF_DIR to the run folder; a folder
may also be given as the one argument). The band is the run's: f0 and the band of S11's row from
the band file that the run's deck includes (pohreu.band; 2.45 GHz and 2.40 to 2.4835 GHz for
pohreu, 5.8 GHz and 5.725 to 5.875 GHz for pohreu5). Reads op.raw, sp_drive1.raw and
sp_drive2.raw, prints 'name = number' lines and writes sparam.s2p (Touchstone) in the run folder:

  istack_ma    stack current of the operating point (DC current of Ls's ideal inductor)
  s21_db ...   S21, S11, S12, S22 at f0
  s11_band_db  greatest S11 over the band
  k_min        least Rollett K from 0.1 to 20 GHz (every simulated point)
  delta_max    greatest |delta| from 0.1 to 20 GHz
  f_peak_ghz   frequency of the S21 peak (the tank's resonance, review R1)

The three worst figures are picked by pohreu.picks.extreme with their frequencies
(worst_over_frequency): a point that is not a finite number fails the run.

Under 0.3 mA of stack current the bias has not started: istack_ma is printed, no RF figure,
the reason goes to stderr and the exit status is 1 (a failed run, never a figure).
"""
import os
import pathlib
import sys

import numpy as np

from pohreu import band as bands
from pohreu import picks, rawfile, rf

SPAN = (0.1e9, 20e9)
BAND_POINTS_MIN = 18
ISTACK_MIN_MA = 0.3
ISTACK_VECTOR = "l.xdut.xls.l1#branch"
PLOTS_PER_FILE = 4


class BiasNotStarted(RuntimeError):
    """The operating point's stack current is under ISTACK_MIN_MA."""

    def __init__(self, istack_ma):
        super().__init__(f"stack current {istack_ma:.4g} mA is under {ISTACK_MIN_MA} mA: the "
                         "bias has not started; no RF figure is printed")
        self.istack_ma = istack_ma


def run_folder(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        return pathlib.Path(argv[0])
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise SystemExit("no run folder: set SIGNOFF_DIR or give the folder as the argument")
    return pathlib.Path(d)


def stack_current_ma(folder):
    """The operating point's stack current in mA, from op.raw."""
    plot = rawfile.read_plot(pathlib.Path(folder) / "op.raw")
    v = np.real(plot[ISTACK_VECTOR])
    if v.size != 1 or not np.isfinite(v[0]):
        raise rawfile.RawFileError(f"op.raw: {ISTACK_VECTOR} is not one finite value: {v}")
    return float(v[0]) * 1e3


def check_started(folder):
    """Stack current in mA; raises BiasNotStarted under the gate."""
    i = stack_current_ma(folder)
    if not i >= ISTACK_MIN_MA:
        raise BiasNotStarted(i)
    return i


def _port_voltages(path):
    """(plots' frequencies, V(rfin), V(rfout)) of each plot of one drive case's file."""
    plots = rawfile.read(path)
    if len(plots) != PLOTS_PER_FILE:
        raise rawfile.RawFileError(f"{path}: {len(plots)} plots, {PLOTS_PER_FILE} expected")
    out = []
    for p in plots:
        if not p.plotname.lower().startswith("ac"):
            raise rawfile.RawFileError(f"{path}: plot {p.plotname!r} is no AC analysis")
        f, v1, v2 = p.scale, p["v(rfin)"], p["v(rfout)"]
        if f.size == 0:
            raise rawfile.RawFileError(f"{path}: a plot has no points")
        out.append((f, v1, v2))
    return out


def s_parameters(folder, f0):
    """Sorted frequencies, S (n, 2, 2), and the index of f0 (Hz), from both drive files."""
    folder = pathlib.Path(folder)
    d1 = _port_voltages(folder / "sp_drive1.raw")
    d2 = _port_voltages(folder / "sp_drive2.raw")
    fs, ss = [], []
    for (fa, a1, a2), (fb, b1, b2) in zip(d1, d2):
        if fa.shape != fb.shape or not np.array_equal(fa, fb):
            raise rawfile.RawFileError("the two drive cases have different frequencies")
        fs.append(fa)
        ss.append(rf.s_from_port_voltages(a1, a2, b1, b2))
    f = np.concatenate(fs)
    s = np.concatenate(ss)
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ValueError("S-parameters hold a non-finite value")
    order = np.argsort(f, kind="stable")
    f, s = f[order], s[order]
    # the sweeps overlap (f0 in several): keep one point a frequency
    keep = np.concatenate([[True], np.diff(f) > 1e-9 * f[1:]])
    f, s = f[keep], s[keep]
    i0 = np.flatnonzero(np.abs(f - f0) <= 1.0)
    if i0.size != 1:
        raise ValueError(f"{bands.ghz(f0)} GHz is not simulated exactly once ({i0.size} points)")
    return f, s, int(i0[0])


def peak_frequency(f, y):
    """Frequency of the greatest y, refined by a parabola through it and its neighbours."""
    k = int(np.argmax(y))
    if k == 0 or k == len(y) - 1:
        return float(f[k])
    c = np.polyfit(f[k - 1:k + 2] / 1e9, y[k - 1:k + 2], 2)
    if c[0] >= 0:
        return float(f[k])
    fp = -c[1] / (2 * c[0]) * 1e9
    return float(min(max(fp, f[k - 1]), f[k + 1]))


def in_band(f, band):
    """The points of f (Hz) in band = (low, high), ends included."""
    return (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))


def worst_over_frequency(f, s, band):
    """The worst S11 in the band (low, high in Hz) and the worst K and |delta| over the span,
    each a picks.Found with its frequency in Hz: s11_band_db (greatest), k_min (least),
    delta_max (greatest)."""
    inb = in_band(f, band)
    if inb.sum() < BAND_POINTS_MIN:
        raise ValueError(f"{inb.sum()} points in the band, {BAND_POINTS_MIN} needed")
    in_span = (f >= SPAN[0] * (1 - 1e-9)) & (f <= SPAN[1] * (1 + 1e-9))
    if f[0] > SPAN[0] * (1 + 1e-6) or f[-1] < SPAN[1] * (1 - 1e-6):
        raise ValueError(f"sweep {f[0]:.4g} to {f[-1]:.4g} Hz does not cover 0.1 to 20 GHz")
    return {
        "s11_band_db": picks.extreme(rf.db(s[inb, 0, 0]), f[inb], "greatest"),
        "k_min": picks.extreme(rf.rollett_k(s[in_span]), f[in_span], "least"),
        "delta_max": picks.extreme(np.abs(rf.delta(s[in_span])), f[in_span], "greatest"),
    }


def figures(folder, band=None):
    """All figures of a run folder, in print order; raises BiasNotStarted under the gate. band
    (a pohreu.band.Band) defaults to the one that the folder's run.sp includes."""
    folder = pathlib.Path(folder)
    band = bands.of_run(folder) if band is None else band
    istack = check_started(folder)
    f, s, i0 = s_parameters(folder, band.f0)
    worst = worst_over_frequency(f, s, band.band)
    s21 = rf.db(s[:, 1, 0])
    figs = {
        "istack_ma": istack,
        "s21_db": float(s21[i0]),
        "s11_db": float(rf.db(s[i0, 0, 0])),
        "s12_db": float(rf.db(s[i0, 0, 1])),
        "s22_db": float(rf.db(s[i0, 1, 1])),
        **{name: found.value for name, found in worst.items()},
        "f_peak_ghz": peak_frequency(f, s21) / 1e9,
    }
    net = rf.network(f, s, name=band.lna)
    net.write_touchstone(str(folder / "sparam"), skrf_comment=False)
    return figs


def report(prog, figures_of, argv=None):
    """A post's command line: figures_of(run folder) printed as 'name = value'. An unstarted
    bias prints only the stack current, says why, and exits 1: no RF figure."""
    folder = run_folder(argv)
    try:
        figs = figures_of(folder)
    except BiasNotStarted as e:
        print(f"istack_ma = {e.istack_ma:.6g}")
        print(f"{prog}: {e}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    return report("post_sparam", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
