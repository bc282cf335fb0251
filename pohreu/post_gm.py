"""Post-processing of benches/gm.sp: M1's and M2's transconductance at the operating point.

Run in the project root after the deck (signoff sets SIGNOFF_DIR to the run folder; a folder
may also be given as the one argument). Reads op.raw and prints 'name = number' lines:

  istack_ma   stack current of the operating point (DC current of Ls's ideal inductor)
  gm1_ms      M1's gm (PSP operating-point value), mS
  gm2_ms      M2's gm, mS

Under 0.3 mA of stack current the bias has not started: istack_ma is printed, no gm, the reason
goes to stderr and the exit status is 1, as in pohreu.post_sparam.
"""
import pathlib
import sys

import numpy as np

from pohreu import rawfile
from pohreu.post_sparam import check_started, report

GM_VECTORS = {"gm1_ms": "gm1", "gm2_ms": "gm2"}


def figures(folder):
    """istack_ma, gm1_ms, gm2_ms of a run folder; raises BiasNotStarted under the gate."""
    folder = pathlib.Path(folder)
    figs = {"istack_ma": check_started(folder)}
    plot = rawfile.read_plot(folder / "op.raw")
    for name, vec in GM_VECTORS.items():
        v = np.real(plot[vec])
        if v.size != 1 or not np.isfinite(v[0]) or not v[0] > 0:
            raise rawfile.RawFileError(f"op.raw: {vec} is not one positive value: {v}")
        figs[name] = float(v[0]) * 1e3
    return figs


def main(argv=None):
    return report("post_gm", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
