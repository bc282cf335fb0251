"""Post-processing of benches/esd.sp (review R17), and the check that make esd runs.

    python3 -m pohreu.post_esd [RUN_FOLDER]     one case: reads esd.raw, prints the figures
    python3 -m pohreu.post_esd check OUT [OUT ...]
        every case of each `signoff sim ... esd --at case=1,...,8 --out OUT` (make esd: one OUT
        a variant, pohreu and pohreu5): for each, the LNA struck (the band file that its runs'
        decks include, pohreu.band), a table and its own verdict line ('esd pohreu: ...'); then
        one verdict line for all, 'esd: PASS', 'esd: OVER' or 'esd: ERROR' (.ci/run reads it);
        exit 1 on any peak over 1.6 V in any OUT, exit 2 when a case, a figure or the LNA of a
        run is missing in any OUT (a check that could not run, never a pass)

Figures of one run (a strike of 2 kV into one pin, benches/esd.sp), each the extreme over the
whole transient, signed (the larger of the two excursions in magnitude):

  pin_v        the struck pin against the grounded rail
  rail_v       VDD - VSS (the rail clamp's drop)
  ox_*_v       across each of M1's and M2's terminal pairs that the pins reach: VGS, VGB, VGD, VDS
               and VDB of M1 (g1, src, vss, tank) and of M2 (g2, tap, vss, d2); the kit's sg13_lv
               card allows 1.6 V on each (VGS_MAX, VGB_MAX, VGD_MAX, VDS_MAX, VDB_MAX)
  i_*_ma       each ESD diode's current (the pads' diodevdd_2kv and diodevss_2kv, the clamps'
               junctions at G1 and D2), in mA

A missing or cut-short raw file or a non-finite value is an error (no figure, exit status 1).
"""
import pathlib
import re
import sys

import numpy as np

from pohreu import band as bands
from pohreu import rawfile
from pohreu.post_sparam import run_folder

LIMIT_V = 1.6
CASES = {
    1: "RFIN +2 kV to VSS", 2: "RFIN -2 kV to VSS", 3: "RFOUT +2 kV to VSS", 4: "RFOUT -2 kV to VSS",
    5: "RFIN +2 kV to VDD", 6: "RFIN -2 kV to VDD", 7: "RFOUT +2 kV to VDD", 8: "RFOUT -2 kV to VDD",
}
T_END = 600e-9

# node names in the deck (v(...) of benches/esd.sp)
NODE = {
    "vdd": "vdd", "vss": "vss", "rfin": "rfin", "rfout": "rfout",
    "g1": "xdut.xcore.g1", "src": "xdut.src", "tank": "xdut.tank",
    "g2": "xdut.xcore.g2", "tap": "xdut.tap", "d2": "xdut.xcore.d2",
}
# (figure, plus node, minus node): every terminal pair of M1 and M2 that carries an oxide or a
# drain-source limit in the card
OXIDES = [
    ("ox_g1_src_v", "g1", "src"), ("ox_g1_vss_v", "g1", "vss"), ("ox_g1_tank_v", "g1", "tank"),
    ("ox_tank_src_v", "tank", "src"), ("ox_tank_vss_v", "tank", "vss"),
    ("ox_g2_tap_v", "g2", "tap"), ("ox_g2_vss_v", "g2", "vss"), ("ox_g2_d2_v", "g2", "d2"),
    ("ox_d2_tap_v", "d2", "tap"), ("ox_d2_vss_v", "d2", "vss"),
]
# (figure, vector): the pads' diodes by their names in the kit's subcircuits; the clamps' devices
# are read from the deck's save list under names that start with "i_clamp" (see DIODE_SAVE)
DIODES = [
    ("i_padin_dvdd_ma", "i(@d.xdut.xpadin.xdvdd.diodevdd_2kv[id])"),
    ("i_padin_dvss_ma", "i(@d.xdut.xpadin.xdvss.diodevss_2kv[id])"),
    ("i_padout_dvdd_ma", "i(@d.xdut.xpadout.xdvdd.diodevdd_2kv[id])"),
    ("i_padout_dvss_ma", "i(@d.xdut.xpadout.xdvss.diodevss_2kv[id])"),
]


def extreme(y):
    """The signed value of the larger excursion."""
    return float(y[int(np.argmax(np.abs(y)))])


def figures(folder):
    plot = rawfile.read_plot(pathlib.Path(folder) / "esd.raw")
    t = np.real(plot["time"])
    if t[-1] < T_END * (1 - 1e-6):
        raise ValueError(f"{folder}/esd.raw ends at {t[-1]:.4g} s, before {T_END:.4g} s")

    def v(name):
        return np.real(plot[f"v({NODE[name]})"])

    struck = v("rfin") if np.max(np.abs(v("rfin"))) > np.max(np.abs(v("rfout"))) else v("rfout")
    ground = v("vss") if np.max(np.abs(v("vss"))) < np.max(np.abs(v("vdd"))) else v("vdd")
    out = {"pin_v": extreme(struck - ground), "rail_v": extreme(v("vdd") - v("vss"))}
    for name, a, b in OXIDES:
        out[name] = extreme(v(a) - v(b))
    for name, vec in DIODES:
        out[name] = 1e3 * extreme(np.real(plot[vec]))
    for vec in plot.names:
        m = re.fullmatch(r"i\(@\w\.xdut\.xcore\.(xcl\w*)\.\w+\[id\]\)", vec)
        if m:
            out[f"i_{m.group(1)}_ma"] = 1e3 * extreme(np.real(plot[vec]))
    for name, value in out.items():
        if not np.isfinite(value):
            raise ValueError(f"{folder}: {name} is not finite")
    return out


def read_log(path):
    """{name: value} of the 'name = value' lines that this script printed into a post.log."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def case_folders(out):
    """{case: run folder} of a `signoff sim ... esd --at case=...` output folder."""
    found = {}
    for d in sorted((pathlib.Path(out) / "spec" / "esd").glob("*_case_*")):
        m = re.search(r"_case_(\d+)(?:\.0)?$", d.name)
        if m:
            found[int(m.group(1))] = d
    return found


def check(out):
    """Table of every case and its oxide peaks, the peaks over the limit and what is missing, each
    a list of lines (both empty: pass)."""
    folders = case_folders(out)
    fails, missing_runs, rows = [], [], []
    names = ["pin_v", "rail_v"] + [n for n, _, _ in OXIDES]
    for case, what in CASES.items():
        if case not in folders:
            missing_runs.append(f"case {case} ({what}): no run folder under {out}/spec/esd")
            continue
        log = folders[case] / "post.log"
        figs = read_log(log) if log.exists() else {}
        missing = [n for n in names if n not in figs]
        if missing:
            missing_runs.append(f"case {case} ({what}): no figure {', '.join(missing)} in {log}")
            continue
        rows.append(f"| {case} | {what} | " + " | ".join(f"{figs[n]:.2f}" for n in names) + " |")
        for n, _, _ in OXIDES:
            if abs(figs[n]) > LIMIT_V:
                fails.append(f"case {case} ({what}): {n} = {figs[n]:.3f} V, over {LIMIT_V} V")
    head = "| case | strike | " + " | ".join(names) + " |\n" + "|---" * (len(names) + 2) + "|"
    return head + "\n" + "\n".join(rows), fails, missing_runs


def struck_lna(out):
    """(the LNA that the cases of an output folder struck, None) from the band file that their
    run.sp includes, or (None, why) when a case's band can't be read or the cases differ."""
    lnas = set()
    for case, folder in case_folders(out).items():
        try:
            lnas.add(bands.of_run(folder).lna)
        except bands.BandError as e:
            return None, f"case {case}: {e}"
    if len(lnas) != 1:
        return None, f"the cases struck {', '.join(sorted(lnas)) or 'no LNA'}, not one LNA"
    return lnas.pop(), None


def check_all(outs):
    """Print each output folder's table and verdict, then the verdict for all; the exit status
    (0 pass, 1 a peak over the limit, 2 a case, figure or LNA missing)."""
    over, errors = {}, {}
    for out in outs:
        lna, why = struck_lna(out)
        table, fails, missing = check(out)
        if why:
            missing.append(f"the LNA struck is not known: {why}")
        label = lna or f"(unknown LNA, {out})"
        print(f"{label}: {out}")
        print(table)
        for line in missing:
            print("ERROR", label, line)
        for line in fails:
            print("OVER", label, line)
        verdict = "ERROR" if missing else "OVER" if fails else "PASS"
        print(f"esd {label}: {verdict} ({len(fails)} peaks over {LIMIT_V} V, {len(missing)} "
              "cases or figures missing)")
        over[label], errors[label] = len(fails), len(missing)
    each = ", ".join(f"{k} {over[k]}" for k in over)
    if any(errors.values()):
        print(f"esd: ERROR ({sum(errors.values())} cases not run or not read: "
              + ", ".join(f"{k} {errors[k]}" for k in errors) + ")")
        return 2
    fails = sum(over.values())
    print(f"esd: {'OVER' if fails else 'PASS'} ({fails} peaks over {LIMIT_V} V: {each})")
    return 1 if fails else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["check"]:
        if len(argv) < 2:
            raise SystemExit("usage: python3 -m pohreu.post_esd check OUT [OUT ...]")
        return check_all(argv[1:])
    for name, value in figures(run_folder(argv)).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
