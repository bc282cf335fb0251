"""Post-processing of benches/supply.sp: start-up, supply power and leakage.

Reads supply.raw (one transient of three copies of the LNA, cases A, B and C of the deck) from the
run folder ($SIGNOFF_DIR, or the one argument) and prints:

  iq_a_ma, iq_b_ma  stack current (DC current of Ls's ideal inductor), mean over 10 us from 50 us
                    after the case's last edge: A (EN with VDD) 150-160 us, B (EN 100 us after
                    VDD) 251-261 us
  iq_ma             the lesser of the two (the locked row bias_start; review R8), picked
                    by pohreu.picks.extreme
  idd_ma            supply current of case A over its window (stack and bias)
  p_mw              supply power of case A: vdd (the ramp's end value) times idd_ma
  ioff_ua           supply current with EN held low (case C), 250-260 us

A missing or cut-short raw file, a window outside the simulated time or a non-finite value is an
error (exit status non-zero, no figure).
"""
import pathlib
import sys

import numpy as np

from pohreu import picks, rawfile
from pohreu.post_sparam import run_folder

WINDOWS = {"a": (150e-6, 160e-6), "b": (251e-6, 261e-6), "c": (250e-6, 260e-6)}
STACK = "l.x{case}.xls.l1#branch"
SUPPLY = "i(vdd{case})"


def window_mean(t, y, t0, t1):
    """Time average of y over [t0, t1] by the trapezoid rule on the simulator's own points."""
    if t[0] > t0 or t[-1] < t1:
        raise ValueError(f"window {t0:.4g} to {t1:.4g} s is outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    yy = np.interp(grid, t, y)
    return float(np.trapezoid(yy, grid) / (t1 - t0))


def lesser_case(iq):
    """The lesser stack current of the cases ({case: mA}), a picks.Found with its case."""
    return picks.extreme(list(iq.values()), list(iq), "least")


def figures(folder):
    plot = rawfile.read_plot(pathlib.Path(folder) / "supply.raw", plotname="transient")
    t = np.real(plot.scale)
    if t.size < 10 or np.any(np.diff(t) < 0):
        raise rawfile.RawFileError("supply.raw: time axis is short or not increasing")
    vdd = float(np.real(plot["v(vdda)"])[-1])
    return supply_figures(t, vdd, {c: np.real(plot[STACK.format(case=c)]) for c in "ab"},
                          {c: np.real(plot[SUPPLY.format(case=c)]) for c in "ac"})


def supply_figures(t, vdd, stack, supply):
    """The printed figures from the time axis, the supply's end value, the stack currents
    ({case: A}, cases a and b) and the supply sources' currents (cases a and c), in print order."""
    iq = {c: window_mean(t, stack[c], *WINDOWS[c]) * 1e3 for c in "ab"}
    # ngspice's source current flows into the + terminal: a supply delivering current reads < 0
    idd = -window_mean(t, supply["a"], *WINDOWS["a"]) * 1e3
    ioff = -window_mean(t, supply["c"], *WINDOWS["c"]) * 1e6
    figs = {
        "iq_a_ma": iq["a"],
        "iq_b_ma": iq["b"],
        "iq_ma": lesser_case(iq).value,
        "idd_ma": idd,
        "p_mw": vdd * idd,
        "ioff_ua": ioff,
    }
    for k, v in figs.items():
        if not np.isfinite(v):
            raise ValueError(f"{k} is not finite")
    return figs


def main(argv=None):
    figs = figures(run_folder(argv))
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
