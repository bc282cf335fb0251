"""Post-processing of benches/compression.sp: input 1 dB compression by transient.

Reads compression.raw from the run folder. The deck steps the available source power by PSTEP dB
every TSTEP from PMIN at the run's f0 (the band file's that the run's deck includes: 2.45 GHz for
pohreu, 5.8 GHz for pohreu5; pohreu.band); for each step the fundamental at RFOUT is taken by a
DFT over the last TWIN of the step (a whole number of periods of f0, else the run fails),
resampled evenly from the simulator's points, 100 a period; the source's EMF is taken the same
way and checked against the staircase.
Gain is Pout (into the 50 ohm load) over the available input power; its first step is the
small-signal reference. IP1dB is where the gain falls 1 dB below it (linear interpolation in dB
between steps). Prints gain_ss_db, ip1db_tr_dbm, op1db_dbm, and comp_max_db (the largest
compression reached); under 0.3 mA of stack current in op.raw, or with no 1 dB crossing, or a sweep that ends before 3 dB of compression,
no IP1dB is printed and the exit status is 1 (review R9: no crossing, no figure).
"""
import pathlib
import sys

import numpy as np

from pohreu import band as bands
from pohreu import picks, rawfile
from pohreu.post_sparam import BiasNotStarted, check_started, run_folder

TSTEP = 50e-9
TWIN = 20e-9          # 49 periods of 2.45 GHz, 116 of 5.8 GHz
PMIN = -42.0
PSTEP = 1.0
NSTEP = 26
RLOAD = 50.0
RSOURCE = 50.0
SAMPLES_A_PERIOD = 100
WHOLE = 1e-6          # how near a whole number of periods the window must be


def periods(f0, t0, t1):
    """The whole number of periods of f0 in [t0, t1); ValueError when it is not whole."""
    n = f0 * (t1 - t0)
    if abs(n - round(n)) > WHOLE or round(n) < 1:
        raise ValueError(f"the window {t0:.4g} to {t1:.4g} s holds {n:.6g} periods of "
                         f"{bands.ghz(f0)} GHz, not a whole number")
    return int(round(n))


def fundamental(t, v, t0, t1, f0, n=None):
    """Complex amplitude of the f0 component of v over [t0, t1), a whole number of periods,
    from n points (100 a period unless given)."""
    if t[0] > t0 or t[-1] < t1:
        raise ValueError(f"window {t0:.4g} to {t1:.4g} s is outside the run")
    n = SAMPLES_A_PERIOD * periods(f0, t0, t1) if n is None else n
    tt = t0 + (t1 - t0) * np.arange(n) / n
    vv = np.interp(tt, t, v)
    return 2.0 * np.mean(vv * np.exp(-2j * np.pi * f0 * tt))


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def compression_curve(t, vsrc, vout, f0):
    """Available input power and output power of each step, in dBm, of a tone at f0 (Hz).

    The available power is measured from the source's own EMF (|V|^2 / (8 R)) and must agree
    with the deck's staircase (PMIN, PSTEP) to 0.05 dB: a deck and post that disagree fail.
    """
    pin = PMIN + PSTEP * np.arange(NSTEP)
    pav = np.empty(NSTEP)
    pout = np.empty(NSTEP)
    for k in range(NSTEP):
        t1 = (k + 1) * TSTEP
        pav[k] = dbm(abs(fundamental(t, vsrc, t1 - TWIN, t1, f0)) ** 2 / (8 * RSOURCE))
        pout[k] = dbm(abs(fundamental(t, vout, t1 - TWIN, t1, f0)) ** 2 / (2 * RLOAD))
    if np.max(np.abs(pav - pin)) > 0.05:
        raise ValueError(f"source power {pav.round(2)} dBm is not the staircase {pin} dBm: "
                         "the deck and the post disagree on the sweep")
    return pin, pout


def crossing(pin, gain, drop):
    """Input power where gain first falls drop dB below gain[0]; None if it never does."""
    target = gain[0] - drop
    below = np.flatnonzero(gain < target)
    if below.size == 0 or below[0] == 0:
        return None
    k = below[0]
    return float(pin[k - 1] + (target - gain[k - 1]) / (gain[k] - gain[k - 1]) * (pin[k] - pin[k - 1]))


def figures(folder, band=None):
    """(figures, why) of a run folder; band (a pohreu.band.Band) defaults to the one that the
    folder's run.sp includes."""
    band = bands.of_run(folder) if band is None else band
    check_started(folder)      # op.raw: an unstarted bias is a failed run, never a figure
    plot = rawfile.read_plot(pathlib.Path(folder) / "compression.raw", plotname="transient")
    t = np.real(plot.scale)
    pin, pout = compression_curve(t, np.real(plot["v(src)"]), np.real(plot["v(rfout)"]),
                                  band.f0)
    gain = pout - pin
    np.savetxt(pathlib.Path(folder) / "compression.csv", np.column_stack([pin, pout, gain]),
               delimiter=",", header="pin_dbm,pout_dbm,gain_db", comments="")
    return compression_figures(pin, gain)


def compression_figures(pin, gain):
    """(figures, None), or (figures without IP1dB, why) when the gain never falls 1 dB and 3 dB.
    comp_max_db is gain[0] less the least gain of the steps (pohreu.picks.extreme)."""
    least = picks.extreme(gain, pin, "least")
    ip1 = crossing(pin, gain, 1.0)
    ip3 = crossing(pin, gain, 3.0)
    figs = {"gain_ss_db": float(gain[0]), "comp_max_db": float(gain[0] - least.value)}
    if ip1 is None or ip3 is None:
        return figs, "the sweep never reached 1 dB (or 3 dB) of compression: no IP1dB"
    figs["ip1db_tr_dbm"] = ip1
    figs["op1db_dbm"] = ip1 + float(gain[0]) - 1.0
    return figs, None


def main(argv=None):
    try:
        figs, why = figures(run_folder(argv))
    except BiasNotStarted as e:
        print(f"istack_ma = {e.istack_ma:.6g}")
        print(f"post_compression: {e}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    if why:
        print(f"post_compression: {why}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
