"""The README's plots, from a sign-off run's bench folders (no simulation of its own).

python3 -m pohreu.plots [RUN [NETLIST]]   RUN defaults to build/signoff/pohreu (after
`signoff run`); NETLIST names what the run simulated (default "extracted core and pads").
Reads RUN/spec/sparam/CORNER/sparam.s2p and RUN/spec/noise/CORNER/nf_sweep.csv for the five
corners, and the model bench's compression curves at tt (RUN/spec/model/tt/compression_tr.csv,
compression_model.csv), and writes doc/sparam.png, doc/nf.png and doc/compression.png (small
PNGs). A missing file is an error.
"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
BAND = (2.40, 2.4835)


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
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for c in CORNERS:
        net = skrf.Network(str(run / "spec" / "sparam" / c / "sparam.s2p"))
        keep = (net.f >= 1e9) & (net.f <= 4e9)
        f = net.f[keep] / 1e9
        ax[0].plot(f, net.s_db[keep, 1, 0], label=c)
        ax[1].plot(f, net.s_db[keep, 0, 0], label=c)
    for a, name in zip(ax, ["S21 (dB)", "S11 (dB)"]):
        a.axvspan(*BAND, color="0.9")
        a.set_xlabel("frequency (GHz)")
        a.set_ylabel(name)
        a.grid(True, lw=0.3)
    ax[0].axhline(8, color="k", lw=0.6, ls="--")
    ax[1].axhline(-8, color="k", lw=0.6, ls="--")
    ax[0].legend(fontsize=7)
    fig.suptitle(f"Pohreu S-parameters, {netlist}, five corners ({run})", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "sparam.png")
    fig, a = plt.subplots(figsize=(4.5, 3.2), dpi=90)
    for c in CORNERS:
        d = np.loadtxt(run / "spec" / "noise" / c / "nf_sweep.csv", delimiter=",", skiprows=1)
        a.plot(d[:, 0], d[:, 1], label=c)
    a.axvspan(*BAND, color="0.9")
    a.axhline(5, color="k", lw=0.6, ls="--")
    a.set_ylim(0, 10)
    finish(fig, a, "frequency (GHz)", "noise figure (dB)",
           f"Pohreu noise figure, {netlist} ({run})", out / "nf.png")
    fig, a = plt.subplots(figsize=(4.5, 3.2), dpi=90)
    folder = run / "spec" / "model" / "tt"
    for name, label, style in (("compression_tr.csv", "transistors", "o-"),
                               ("compression_model.csv", "Verilog-A model", "-")):
        d = np.loadtxt(folder / name, delimiter=",", skiprows=1)
        a.plot(d[:, 0], d[:, 2], style, ms=3, label=label)
    finish(fig, a, "available input power (dBm)", "gain (dB)",
           f"Pohreu gain compression at tt, {netlist} ({run})", out / "compression.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
