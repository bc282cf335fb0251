"""Post-processing of benches/noise.sp: noise figure and each device's share.

Run in the project root after the deck (signoff sets SIGNOFF_DIR to the run folder; a folder
may also be given as the one argument). f0 is the run's: the band file's that the run's deck
includes (pohreu.band; 2.45 GHz for pohreu, 5.8 GHz for pohreu5). Reads op.raw, noise_f0.raw
(f0, with each device's output noise) and noise_sweep.raw (the band file's sweep: 1 to 4 GHz for
pohreu). Prints:

  istack_ma  stack current of the operating point (DC current of Ls's ideal inductor)
  nf_db      noise figure at f0, source at 290 K, load noiseless

and writes, in the run folder, noise_contrib.txt (every device at f0, largest first; the
five largest also go to stderr) and nf_sweep.csv (frequency, noise figure) for the datasheet.
Under 0.3 mA of stack current it prints istack_ma only, says why on stderr and exits 1.
"""
import os
import pathlib
import sys

import numpy as np

from pohreu import band as bands
from pohreu import noisefig, rawfile
from pohreu.post_sparam import BiasNotStarted, check_started, run_folder

RS = 50.0
SPECTRUM = "noise spectral density"


def _spectrum(path):
    plot = rawfile.read_plot(path, count=1)
    if not plot.plotname.lower().startswith(SPECTRUM):
        raise rawfile.RawFileError(f"{path}: plot {plot.plotname!r} is no noise spectrum")
    return plot


def figures(folder, band=None):
    """(figures in print order, contribution rows, sweep array); BiasNotStarted under the gate.
    band (a pohreu.band.Band) defaults to the one that the folder's run.sp includes."""
    folder = pathlib.Path(folder)
    band = bands.of_run(folder) if band is None else band
    istack = check_started(folder)
    p0 = _spectrum(folder / "noise_f0.raw")
    f = p0.scale
    if f.size != 1 or abs(f[0] - band.f0) > 1.0:
        raise ValueError(f"noise_f0.raw: expected one point at {band.f0_label}, found {f}")
    fac, rows = noisefig.contributions(p0, rs=RS)
    nf = 10 * np.log10(fac)
    sw = _spectrum(folder / "noise_sweep.raw")
    fs, ins = sw.scale, np.real(sw["inoise_spectrum"])
    if fs.size < 2 or not np.all(np.isfinite(ins)):
        raise ValueError("noise_sweep.raw: no usable sweep")
    sweep = np.column_stack([fs, noisefig.nf_db(ins, RS)])
    return {"istack_ma": istack, "nf_db": float(nf)}, rows, sweep


def write_outputs(folder, figs, rows, sweep, band):
    folder = pathlib.Path(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    lines = [
        f"# Pohreu noise contributions ({band.lna}) at {band.f0_label}"
        f"{', corner ' + corner if corner else ''}",
        f"# NF {figs['nf_db']:.3f} dB, F - 1 = {10 ** (figs['nf_db'] / 10) - 1:.4f}; source "
        "50 ohm at 290 K, load noiseless",
        "# dF: the device's part of F (they add up to F - 1); share: dF / (F - 1)",
        f"# {'device':<48} {'onoise_nV_rtHz':>14} {'dF':>9} {'share_%':>8}",
    ]
    for dev, o, df, share in rows:
        lines.append(f"{dev:<50} {o * 1e9:14.4f} {df:9.5f} {share * 100:8.2f}")
    (folder / "noise_contrib.txt").write_text("\n".join(lines) + "\n")
    np.savetxt(folder / "nf_sweep.csv", np.column_stack([sweep[:, 0] / 1e9, sweep[:, 1]]),
               delimiter=",", header="f_ghz,nf_db", comments="", fmt="%.6g")


def main(argv=None):
    folder = run_folder(argv)
    band = bands.of_run(folder)
    try:
        figs, rows, sweep = figures(folder, band)
    except BiasNotStarted as e:
        print(f"istack_ma = {e.istack_ma:.6g}")
        print(f"post_noise: {e}", file=sys.stderr)
        return 1
    write_outputs(folder, figs, rows, sweep, band)
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    print(f"post_noise: largest noise contributions at {band.f0_label} (dF, share of F - 1):",
          file=sys.stderr)
    for dev, _, df, share in rows[:5]:
        print(f"  {dev:<48} {df:8.5f} {share * 100:6.2f} %", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
