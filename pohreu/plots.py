"""The README's plots, from a sign-off run's bench folders (no simulation of its own).

python3 -m pohreu.plots [RUN [NETLIST]]   RUN defaults to build/signoff/pohreu (after
`signoff run`); NETLIST names what the run simulated (default "extracted core and pads").
Reads RUN/spec/sparam/CORNER/sparam.s2p and RUN/spec/noise/CORNER/nf_sweep.csv for the five
corners, and the model bench's compression curves at tt (RUN/spec/model/tt/compression_tr.csv,
compression_model.csv), and writes doc/sparam.png, doc/nf.png and doc/compression.png (small
PNGs); for the 5 GHz variant's run, doc/sparam5.png, doc/nf5.png and doc/compression5.png. The
LNA, the band and the plots' span are the run's: the band file that every corner's sparam deck
included (pohreu.band), one for all. A missing file is an error.
"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

from pohreu import band as bands  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]


def run_band(run, corners=CORNERS):
    """The band of a sign-off run: every corner's sparam deck must include the same band file."""
    found = {c: bands.of_run(run / "spec" / "sparam" / c) for c in corners}
    paths = {b.path for b in found.values()}
    if len(paths) != 1:
        raise bands.BandError(f"{run}: the corners' decks include different band files: "
                              + ", ".join(sorted(str(p) for p in paths)))
    return found[corners[0]]


def suffix(band):
    """The plots' file-name suffix: none for pohreu, '5' for pohreu5."""
    return band.lna[len("pohreu"):]


def finish(fig, a, xlabel, ylabel, title, path):
    """Label, grid and legend one small plot, and write it."""
    a.set_xlabel(xlabel)
    a.set_ylabel(ylabel)
    a.grid(True, lw=0.3)
    a.legend(fontsize=7)
    a.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run = pathlib.Path(argv[0] if argv else "build/signoff/pohreu")
    netlist = argv[1] if len(argv) > 1 else "extracted core and pads"
    out = pathlib.Path("doc")
    band = run_band(run)
    span = (band.fsweep_lo, band.fsweep_hi)
    shade = (band.fband_lo / 1e9, band.fband_hi / 1e9)
    end = suffix(band)
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for c in CORNERS:
        net = skrf.Network(str(run / "spec" / "sparam" / c / "sparam.s2p"))
        keep = (net.f >= span[0]) & (net.f <= span[1])
        f = net.f[keep] / 1e9
        ax[0].plot(f, net.s_db[keep, 1, 0], label=c)
        ax[1].plot(f, net.s_db[keep, 0, 0], label=c)
    for a, name in zip(ax, ["S21 (dB)", "S11 (dB)"]):
        a.axvspan(*shade, color="0.9")
        a.set_xlabel("frequency (GHz)")
        a.set_ylabel(name)
        a.grid(True, lw=0.3)
    ax[0].axhline(8, color="k", lw=0.6, ls="--")
    ax[1].axhline(-8, color="k", lw=0.6, ls="--")
    ax[0].legend(fontsize=7)
    fig.suptitle(f"Pohreu S-parameters ({band.lna}, band {band.band_label}), {netlist}, five "
                 f"corners ({run})", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / f"sparam{end}.png")
    fig, a = plt.subplots(figsize=(4.5, 3.2), dpi=90)
    for c in CORNERS:
        d = np.loadtxt(run / "spec" / "noise" / c / "nf_sweep.csv", delimiter=",", skiprows=1)
        a.plot(d[:, 0], d[:, 1], label=c)
    a.axvspan(*shade, color="0.9")
    a.axhline(5, color="k", lw=0.6, ls="--")
    a.set_ylim(0, 10)
    finish(fig, a, "frequency (GHz)", "noise figure (dB)",
           f"Pohreu noise figure ({band.lna}), {netlist} ({run})", out / f"nf{end}.png")
    fig, a = plt.subplots(figsize=(4.5, 3.2), dpi=90)
    folder = run / "spec" / "model" / "tt"
    for name, label, style in (("compression_tr.csv", "transistors", "o-"),
                               ("compression_model.csv", "Verilog-A model", "-")):
        d = np.loadtxt(folder / name, delimiter=",", skiprows=1)
        a.plot(d[:, 0], d[:, 2], style, ms=3, label=label)
    finish(fig, a, "available input power (dBm)", "gain (dB)",
           f"Pohreu gain compression ({band.lna}, {band.f0_label}) at tt, {netlist} ({run})",
           out / f"compression{end}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
