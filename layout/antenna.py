"""The kit's antenna rules on a GDS: the IHP SG13G2 KLayout deck (run_drc.py --antenna_only), one
thread, and its report read back.

    python3 -m layout.antenna GDS [--cell TOP] [--run-dir DIR]

signoff runs no antenna rules, so this stands in for them. Density is the chip's, not the core's,
and is not run here. Prints each rule with violations, `antenna: N violations` and a final line.
Exit 0: the deck finished and reported no violation; 1: violations; 2: the deck did not finish
(a non-zero exit with an empty report, no report, a report of another cell, no completion line in
its log), or any other error.
"""
import argparse
import os
import pathlib
import subprocess
import sys
import xml.etree.ElementTree as ET

DECK = pathlib.Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
DONE = "Completed running Antenna checks"


class NotFinished(Exception):
    """The deck's run cannot be judged."""


def violations(lyrdb, cell):
    """{rule: count} of a KLayout report database (lyrdb) for `cell`, every category listed with
    its count (0 included). Raises NotFinished on a missing or unreadable report or another cell."""
    path = pathlib.Path(lyrdb)
    if not path.is_file():
        raise NotFinished(f"no report at {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise NotFinished(f"{path}: unreadable report: {e}") from None
    top = root.findtext("top-cell")
    if top != cell:
        raise NotFinished(f"{path}: the report is of cell {top!r}, not {cell!r}")
    listed = root.find("categories")
    rules = [] if listed is None else [c.findtext("name") for c in listed.iter("category")]
    if not rules:
        raise NotFinished(f"{path}: the report lists no rule")
    counts = dict.fromkeys(rules, 0)
    for item in root.iter("item"):
        rule = (item.findtext("category") or "").strip("'\"")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def run(gds, cell, run_dir):
    """Run the kit's antenna deck on `gds` into `run_dir` (emptied first); {rule: count}."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / DECK
    gds = pathlib.Path(gds)
    if not kit.is_file():
        raise NotFinished(f"no antenna deck at {kit}")
    if not gds.is_file():
        raise NotFinished(f"no GDS at {gds}")
    run_dir = pathlib.Path(run_dir)
    if run_dir.exists():
        for f in run_dir.iterdir():
            f.unlink()
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [sys.executable, str(kit), f"--path={gds.resolve()}", "--antenna_only", "--mp", "1",
           f"--topcell={cell}", f"--run_dir={run_dir.resolve()}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "run.log").write_text(p.stdout + p.stderr)
    if DONE not in p.stdout + p.stderr:
        raise NotFinished(f"the deck did not finish (exit {p.returncode}); see {run_dir}/run.log")
    reports = sorted(run_dir.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise NotFinished(f"{len(reports)} antenna reports in {run_dir}")
    counts = violations(reports[0], cell)
    if p.returncode != 0 and not sum(counts.values()):
        raise NotFinished(f"the deck exited {p.returncode} with an empty report")
    return counts


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m layout.antenna", description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("--cell", default="pohreu_core")
    ap.add_argument("--run-dir", default="build/antenna")
    a = ap.parse_args(argv)
    try:
        counts = run(a.gds, a.cell, a.run_dir)
    except NotFinished as e:
        print(f"antenna: not evaluated: {e}")
        return 2
    for rule, n in counts.items():
        if n:
            print(f"{rule}: {n} violations")
    total = sum(counts.values())
    print(f"antenna: {total} violations in {len(counts)} rules of the kit's antenna deck")
    print(f"antenna: {'FAIL' if total else 'PASS'}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
