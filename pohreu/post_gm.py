"""Post-processing of benches/gm.sp: M1's and M2's transconductance at the operating point.

Run in the project root after the deck (signoff sets SIGNOFF_DIR to the run folder; a folder
may also be given as the one argument). Reads op.raw and prints 'name = number' lines:

  istack_ma   stack current of the operating point (DC current of Ls's ideal inductor)
  gm1_ms      M1's gm (PSP operating-point value), mS
  gm2_ms      M2's gm, mS

The deck sums the fingers XM1_1..XM1_nm1 and XM2_1..XM2_nm2, nm1 and nm2 from the band file
(pohreu.band), and writes how many it summed (n1, n2): each must be the number of fingers
XM1_k, XM2_k that the run's netlist holds (run.sp and signoff's cells.spice in the run folder),
else the run fails (a count that left a finger out would print a gm too small).
Under 0.3 mA of stack current the bias has not started: istack_ma is printed, no gm, the reason
goes to stderr and the exit status is 1, as in pohreu.post_sparam.
"""
import pathlib
import re
import sys

import numpy as np

from pohreu import rawfile
from pohreu.post_sparam import check_started, report

GM_VECTORS = {"gm1_ms": "gm1", "gm2_ms": "gm2"}
COUNT_VECTORS = {"XM1": "n1", "XM2": "n2"}
NETLISTS = ("run.sp", "cells.spice")


def netlist_fingers(folder):
    """{'XM1': count, 'XM2': count}: the distinct instances XM1_k and XM2_k in the run's
    netlist files."""
    names = {base: set() for base in COUNT_VECTORS}
    for name in NETLISTS:
        path = pathlib.Path(folder) / name
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            m = re.match(r"\s*(x\w+?)_(\d+)\s", line, re.I)
            if m and m.group(1).upper() in names:
                names[m.group(1).upper()].add(int(m.group(2)))
    return {base: len(found) for base, found in names.items()}


def check_counts(folder, plot):
    """The deck's summed finger counts against the netlist's; ValueError when they differ."""
    have = netlist_fingers(folder)
    for base, vec in COUNT_VECTORS.items():
        v = np.real(plot[vec])
        if v.size != 1 or not np.isfinite(v[0]):
            raise rawfile.RawFileError(f"op.raw: {vec} is not one finite value: {v}")
        if not have[base]:
            raise ValueError(f"{folder}: the run's netlist holds no finger {base}_k (the gm "
                             "bench's probes name the schematic's instances: run it with "
                             "--schematic)")
        if int(round(v[0])) != have[base]:
            raise ValueError(f"{folder}: the deck summed {int(round(v[0]))} fingers of {base}, "
                             f"the netlist holds {have[base]}: the band file's "
                             f"nm{base[-1]} is not the core's")


def figures(folder):
    """istack_ma, gm1_ms, gm2_ms of a run folder; raises BiasNotStarted under the gate."""
    folder = pathlib.Path(folder)
    figs = {"istack_ma": check_started(folder)}
    plot = rawfile.read_plot(folder / "op.raw")
    check_counts(folder, plot)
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
