"""The datasheet's sweeps: Touchstone files, gm and S21 against temperature, and S21's and S11's
sensitivity to the lumped inductors. Every simulation is a `signoff sim` run; this module runs
them, reads the figures their posts printed (post.log) and writes tables, files and a plot.

    python3 -m pohreu.sweeps s2p RUN DEST
        copies RUN/spec/sparam/CORNER/sparam.s2p to DEST/LNA_CORNER.s2p (pohreu_tt.s2p,
        pohreu5_tt.s2p) and reads each back with scikit-rf (2 ports, 0.1 to 20 GHz)
    python3 -m pohreu.sweeps gm-temp [--config C] [--runs DIR] [--png doc/gm_temp.png]
        gm1, gm2 and the stack current (gm bench, schematic core) and S21 at f0 (sparam,
        extracted core) at ss_hot's and ff_hot's settings from -40 to 125 C; DIR/gm_temp.csv,
        the plot, and the table on stdout
    python3 -m pohreu.sweeps sensitivity [--config C] [--root build/sensitivity] [--with FILE]
        S21 at f0 and the band's worst S11 with Lg, Ls or L1 5 % low and 5 % high, one at a
        time, at tt and ff_hot on the extracted core, each case in its own copy of the project;
        ROOT/table.md and stdout

The LNA, f0 and the band are the run's (the band file that a run's deck includes, pohreu.band),
or, for sensitivity, the configuration's (its [spice] include): pohreu at 2.45 GHz, pohreu5 at
5.8 GHz. Run from the project's root.
"""
import argparse
import csv
import pathlib
import re
import shutil
import subprocess
import sys

from pohreu import band as bands

# built files a copy of the project needs besides git's: the drawn core (the band's: pohreu_core
# or pohreu5_core) and pad, the pad's netlist
BUILT = ["build/gds/{core}.gds", "build/gds/pohreu_pad.gds",
         "build/extracted_own/pohreu_pad.spice"]
TEMPS = [-40, 0, 27, 85, 125]
# the two process corners of the temperature sweep: the locked corner whose process, supply and
# resistor and MIM corners are used at every temperature
TEMP_CORNERS = {"ss": "ss_hot", "ff": "ff_hot"}
INDUCTORS = {"XLG": "Lg", "XLS": "Ls", "XL1": "L1"}
CHANGES = [-0.05, 0.05]
SENS_CORNERS = ["tt", "ff_hot"]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


# --- reading a run ------------------------------------------------------------------------------

def parse_figures(text):
    """{name: value} of the 'name = number' lines of a post's output; a name printed twice with
    two values raises."""
    figs = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        name, value = m.group(1), float(m.group(2))
        if name in figs and figs[name] != value:
            raise ValueError(f"{name} printed twice: {figs[name]} and {value}")
        figs[name] = value
    return figs


def parse_settings(deck):
    """temp (C) and vdd (V) of a run's deck (signoff's run.sp)."""
    t = re.search(r"^\.temp\s+(\S+)", deck, re.M)
    v = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", deck, re.M)
    if not (t and v):
        raise ValueError("the deck sets no .temp or no vdd parameter")
    return {"temp": float(t.group(1)), "vdd": float(v.group(1))}


def run_figures(folder, need=()):
    """A run folder's figures (its post.log), temperature and supply, and whether it simulated the
    extracted core (its cells.spice). A figure in need that was not printed raises."""
    folder = pathlib.Path(folder)
    figs = parse_figures((folder / "post.log").read_text())
    missing = [n for n in need if n not in figs]
    if missing:
        raise ValueError(f"{folder}: no {', '.join(missing)} printed (see its post.log, run.log)")
    figs.update(parse_settings((folder / "run.sp").read_text()))
    figs["extracted"] = "extracted by" in (folder / "cells.spice").read_text()[:300]
    return figs


def corner_of(folder_name, corners):
    """The corner (one of corners) that a run folder's name starts with ('ss_hot_temp_-40.0')."""
    hits = [c for c in corners if folder_name == c or folder_name.startswith(c + "_")]
    if not hits:
        raise ValueError(f"run folder {folder_name!r} is none of {corners}")
    return max(hits, key=len)


def bench_runs(out, bench):
    """Run folders of one bench under a `signoff sim --out` folder, sorted by name."""
    runs = sorted(p for p in (pathlib.Path(out) / "spec" / bench).glob("*") if p.is_dir())
    if not runs:
        raise FileNotFoundError(f"{out}: no runs of bench {bench}")
    return runs


def sim(config, bench, corners, out, at=None, schematic=False, jobs=2, cwd=None):
    """signoff sim CONFIG BENCH --corner C,... [--at temp=...] [--schematic] --samples 0."""
    cmd = ["signoff", "sim", str(config), bench, "--corner", ",".join(corners), "--samples", "0",
           "-j", str(jobs), "--out", str(out)]
    if at:
        cmd += ["--at", at]
    if schematic:
        cmd.append("--schematic")
    print("$ " + " ".join(cmd), flush=True)
    subprocess.run(cmd, cwd=cwd, check=True)


def run_name(root="."):
    """The sources' commit, with '-dirty' when the working tree holds a change or a new file."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return "no commit"
    dirty = git("status", "--porcelain").stdout.strip()
    return head.stdout.strip() + ("-dirty" if dirty else "")


# --- 1. Touchstone files ------------------------------------------------------------------------

def check_touchstone(path, f_lo=0.1e9, f_hi=20e9):
    """Read a Touchstone file with scikit-rf; raise unless it has 2 ports and spans f_lo to f_hi.
    Returns the Network."""
    import skrf
    net = skrf.Network(str(path))
    if net.nports != 2:
        raise ValueError(f"{path}: {net.nports} ports, 2 expected")
    f = net.f
    if abs(f[0] - f_lo) > 1e-6 * f_lo or abs(f[-1] - f_hi) > 1e-6 * f_hi:
        raise ValueError(f"{path}: {f[0]:.6g} to {f[-1]:.6g} Hz, not {f_lo:g} to {f_hi:g} Hz")
    return net


def s2p_comment(deck, corner, netlist, name, band):
    """Touchstone comment lines naming what a run simulated: the LNA and its f0, the corner's
    settings from the first line of signoff's deck ('* run at tt, 1.2 V, 27 C, ...'), the
    netlist and the sources."""
    first = deck.splitlines()[0] if deck else ""
    settings = first[len("* run at "):] if first.startswith("* run at ") else "settings unknown"
    return (f"! Pohreu {band.f0_label} LNA ({band.lna}), {netlist}, corner {corner}: "
            f"{settings}\n"
            f"! signoff sim sparam, benches/sparam.sp and pohreu.post_sparam; sources {name}\n")


def copy_s2p(run, dest, name=None):
    """Copy each corner's sparam.s2p of a sparam run to dest/<LNA>_<corner>.s2p (the LNA of the
    band file that the corner's deck includes), with comment lines naming the LNA, the corner and
    the run, and check it. Returns {corner: path}."""
    dest = pathlib.Path(dest)
    dest.mkdir(parents=True, exist_ok=True)
    name = run_name() if name is None else name
    copied = {}
    for folder in bench_runs(run, "sparam"):
        figs = run_figures(folder)
        band = bands.of_run(folder)
        netlist = "extracted core" if figs["extracted"] else "schematic core"
        target = dest / f"{band.lna}_{folder.name}.s2p"
        target.write_text(s2p_comment((folder / "run.sp").read_text(), folder.name, netlist, name,
                                      band)
                          + (folder / "sparam.s2p").read_text())
        check_touchstone(target)
        copied[folder.name] = target
    return copied


# --- 2. gm1 and S21 against temperature ---------------------------------------------------------

COLUMNS = ["corner", "temp", "gm1_ms", "gm2_ms", "istack_ma", "s21_db"]


def gm_temp_rows(gm_out, sp_out, corners=TEMP_CORNERS, temps=TEMPS):
    """Rows (corner, temp, gm1_ms, gm2_ms, istack_ma, s21_db) from a gm run on the schematic and a
    sparam run on the extracted core, each over the corners and temperatures."""
    by_key = {}
    for out, bench, need, extracted in ((gm_out, "gm", ("gm1_ms", "gm2_ms", "istack_ma"), False),
                                        (sp_out, "sparam", ("s21_db",), True)):
        for folder in bench_runs(out, bench):
            figs = run_figures(folder, need)
            if figs["extracted"] != extracted:
                raise ValueError(f"{folder}: {'not ' if extracted else ''}the extracted core")
            locked = corner_of(folder.name, list(corners.values()))
            label = next(k for k, v in corners.items() if v == locked)
            row = by_key.setdefault((label, figs["temp"]), {"corner": label,
                                                            "temp": figs["temp"]})
            row.update({n: figs[n] for n in need})
    rows = sorted(by_key.values(), key=lambda r: (r["corner"], r["temp"]))
    for label in corners:
        for t in temps:
            r = by_key.get((label, float(t)), {})
            if len(r) != len(COLUMNS):
                raise ValueError(f"{label} {t} C: a bench's run is missing ({r or 'both'})")
    if len(rows) != len(corners) * len(temps):
        raise ValueError(f"{len(rows)} runs, not {len(corners)} corners x {len(temps)} "
                         "temperatures")
    return rows


def gm_spread(rows, corner, name="gm1_ms", ref_temp=27):
    """(least, greatest) of a figure over temperature at one corner, relative to its value at
    ref_temp, in %."""
    vals = {r["temp"]: r[name] for r in rows if r["corner"] == corner}
    ref = vals[ref_temp]
    return (100 * (min(vals.values()) / ref - 1), 100 * (max(vals.values()) / ref - 1))


def write_csv(rows, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=COLUMNS)
        w.writeheader()
        for r in rows:
            w.writerow({k: (r[k] if k == "corner" else f"{r[k]:.6g}") for k in COLUMNS})


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    lines += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(lines)


def gm_temp_table(rows):
    return markdown(["corner", "temp C", "gm1 mS", "gm2 mS", "istack mA", "S21 dB"],
                    [[r["corner"], f"{r['temp']:g}", f"{r['gm1_ms']:.2f}", f"{r['gm2_ms']:.2f}",
                      f"{r['istack_ma']:.3f}", f"{r['s21_db']:.2f}"] for r in rows])


def plot_gm_temp(rows, png, title, at):
    """gm1 and S21 (at `at`, '2.45 GHz') against temperature, one line a corner; about
    700 x 300 px."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(7, 3), dpi=100)
    for corner in sorted({r["corner"] for r in rows}):
        rs = [r for r in rows if r["corner"] == corner]
        t = [r["temp"] for r in rs]
        lbl = f"{corner} ({TEMP_CORNERS.get(corner, corner)}'s settings)"
        ax[0].plot(t, [r["gm1_ms"] for r in rs], "o-", ms=3, label=lbl)
        ax[1].plot(t, [r["s21_db"] for r in rs], "o-", ms=3, label=lbl)
    # gm1's scale spans its +-10 % band; S21's spans the locked 8 to 14 dB
    gm = [r["gm1_ms"] for r in rows]
    ax[0].set_ylim(0.85 * min(gm), 1.15 * max(gm))
    ax[0].set_ylabel("gm1 (mS), schematic")
    ax[1].set_ylim(7, 15)
    ax[1].set_ylabel(f"S21 at {at} (dB), extracted", fontsize=9)
    for lim in (8, 14):
        ax[1].axhline(lim, color="k", lw=0.6, ls="--")
    for a in ax:
        a.set_xlabel("temperature (C)")
        a.grid(True, lw=0.3)
    ax[0].legend(fontsize=7)
    fig.suptitle(title, fontsize=7)
    fig.tight_layout()
    png = pathlib.Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    plt.close(fig)


def gm_temp(config, runs, png, jobs=2, temps=TEMPS):
    """Run the gm bench (schematic) and sparam (extracted) at the ss and ff corners over temps;
    write runs/gm_temp.csv and the plot; return the rows."""
    runs = pathlib.Path(runs)
    at = "temp=" + ",".join(str(t) for t in temps)
    corners = list(TEMP_CORNERS.values())
    sim(config, "gm", corners, runs / "gm", at=at, schematic=True, jobs=jobs)
    sim(config, "sparam", corners, runs / "sparam", at=at, jobs=jobs)
    rows = gm_temp_rows(runs / "gm", runs / "sparam")
    write_csv(rows, runs / "gm_temp.csv")
    band = bands.of_run(bench_runs(runs / "sparam", "sparam")[0])
    plot_gm_temp(rows, png, f"Pohreu ({band.lna}) gm1 (schematic core) and S21 (extracted core) "
                 f"against temperature: signoff sim gm, sparam; {run_name()}", band.f0_label)
    return rows


# --- 3. Sensitivity to the lumped inductors -----------------------------------------------------

def spice_number(text):
    """A SPICE number with an optional scale suffix: '8.0n' -> 8e-9."""
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def inductor_value(netlist, inst):
    """The l of an instance line 'INST A B ind_q10 l=...' in a netlist's text, in henry."""
    m = re.search(rf"^{inst}\s.*\bl=(\S+)", netlist, re.M | re.I)
    if not m:
        raise ValueError(f"no instance {inst} with an l= in the netlist")
    return spice_number(m.group(1))


def scale_inductor(netlist, inst, factor):
    """The netlist's text with instance inst's l multiplied by factor (exactly one line changes)."""
    new = inductor_value(netlist, inst) * factor
    out, n = re.subn(rf"^({inst}\s.*\bl=)(\S+)", lambda m: f"{m.group(1)}{new * 1e9:.6g}n",
                     netlist, flags=re.M | re.I)
    if n != 1:
        raise ValueError(f"{n} lines of instance {inst}")
    return out


def project_copy(root, dest, built):
    """Copy the project's tracked files (as they are in the working tree) and the built files
    into dest, emptied first."""
    root, dest = pathlib.Path(root), pathlib.Path(dest)
    files = subprocess.run(["git", "ls-files", "-z"], cwd=root, check=True,
                           capture_output=True).stdout.decode().split("\0")
    if dest.exists():
        shutil.rmtree(dest)
    for rel in [f for f in files if f] + list(built):
        src = root / rel
        if not src.is_file():
            if rel in built:
                raise FileNotFoundError(f"{src}: build it first (make gds)")
            continue   # deleted in the working tree
        (dest / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, dest / rel)


def sensitivity_cases():
    """(case name, instance or None, change): the nominal case, then each inductor low and high."""
    cases = [("nominal", None, 0.0)]
    for inst in INDUCTORS:
        for ch in CHANGES:
            cases.append((f"{inst.lower()}_{'low' if ch < 0 else 'high'}", inst, ch))
    return cases


def sensitivity_rows(results, netlist, corners=SENS_CORNERS):
    """Table rows from {(case, inst, change, corner): figures}, in the cases' order and then the
    corners': S21, its change from the nominal case at the same corner, and the band's worst
    S11."""
    nominal = {c: f["s21_db"] for (case, inst, ch, c), f in results.items() if inst is None}
    cases = list(dict.fromkeys(k[0] for k in results))
    rows = []
    for (case, inst, ch, corner), f in sorted(results.items(), key=lambda kv: (
            cases.index(kv[0][0]), corners.index(kv[0][3]))):
        name = "none" if inst is None else \
            f"{INDUCTORS[inst]} ({inductor_value(netlist, inst) * 1e9:.3g} nH)"
        rows.append([name, f"{100 * ch:+.0f} %" if inst else "0 %", corner,
                     f"{f['s21_db']:.2f}", f"{f['s21_db'] - nominal[corner]:+.2f}",
                     f"{f['s11_band_db']:.2f}"])
    return rows


def built_files(band, extra=()):
    """The built files that a copy of the project needs for the band's LNA, and extra."""
    return [b.format(core=band.core) for b in BUILT] + list(extra)


def sensitivity(root, out_root, config="signoff/pohreu.toml", corners=SENS_CORNERS, jobs=2,
                extra_built=()):
    """Each case in its own copy of the project (tracked files and built files) under out_root:
    the one inductor's l changed in the copy's top circuit of the configuration's LNA
    (circuits/pohreu.spice or circuits/pohreu5.spice, from the band file that the configuration
    includes), then signoff sim sparam there (config is relative to the copy). Writes
    out_root/table.md and returns its text."""
    root, out_root = pathlib.Path(root).resolve(), pathlib.Path(out_root).resolve()
    band = bands.of_config(root / config)
    lna = band.top_file.relative_to(bands.ROOT)
    built = built_files(band, extra_built)
    netlist = (root / lna).read_text()
    results = {}
    for case, inst, ch in sensitivity_cases():
        copy = out_root / case
        project_copy(root, copy, built)
        if inst:
            (copy / lna).write_text(scale_inductor(netlist, inst, 1 + ch))
        sim(config, "sparam", corners, "run", jobs=jobs, cwd=copy)
        for folder in bench_runs(copy / "run", "sparam"):
            figs = run_figures(folder, ("s21_db", "s11_band_db"))
            if not figs["extracted"]:
                raise ValueError(f"{folder}: not the extracted core")
            if bands.of_run(folder).lna != band.lna:
                raise ValueError(f"{folder}: not {band.lna}, the LNA of {config}")
            results[(case, inst, ch, corner_of(folder.name, corners))] = figs
    table = markdown(["inductor", "change", "corner", "S21 dB", "delta S21 dB", "S11 band dB"],
                     sensitivity_rows(results, netlist, corners))
    text = (f"{band.lna}: S21 at {band.f0_label} and the worst S11 from {band.band_label}, "
            f"extracted core, one inductor changed at a time (its Q-10 loss scales with it); "
            f"{run_name(root)}\n\n{table}\n")
    (out_root / "table.md").write_text(text)
    return text


# --- command line -------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m pohreu.sweeps", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="what", required=True)
    a = sub.add_parser("s2p")
    a.add_argument("run")
    a.add_argument("dest")
    a = sub.add_parser("gm-temp")
    a.add_argument("--config", default="signoff/pohreu.toml")
    a.add_argument("--runs", default="build/gm-temp")
    a.add_argument("--png", default="doc/gm_temp.png")
    a.add_argument("-j", "--jobs", type=int, default=2)
    a = sub.add_parser("sensitivity")
    a.add_argument("--config", default="signoff/pohreu.toml")
    a.add_argument("--root", default="build/sensitivity")
    a.add_argument("--with", dest="built", action="append", default=[], metavar="PATH",
                   help=f"a built file the copies need besides {', '.join(BUILT)} (core: the "
                   "configuration's)")
    a.add_argument("-j", "--jobs", type=int, default=2)
    args = ap.parse_args(argv)

    if args.what == "s2p":
        for corner, path in copy_s2p(args.run, args.dest).items():
            net = check_touchstone(path)
            band = bands.of_run(pathlib.Path(args.run) / "spec" / "sparam" / corner)
            i = abs(net.f - band.f0).argmin()
            if abs(net.f[i] - band.f0) > 1.0:
                raise ValueError(f"{path}: no point at {band.f0_label}")
            print(f"{path}: 2 ports, {net.f[0] / 1e9:g} to {net.f[-1] / 1e9:g} GHz, "
                  f"{len(net.f)} points, S21 at {band.f0_label} {net.s_db[i, 1, 0]:.2f} dB")
    elif args.what == "gm-temp":
        rows = gm_temp(args.config, args.runs, args.png, jobs=args.jobs)
        print(gm_temp_table(rows))
        for corner in TEMP_CORNERS:
            lo, hi = gm_spread(rows, corner)
            print(f"{corner}: gm1 {lo:+.1f} % to {hi:+.1f} % of its 27 C value, -40 to 125 C")
        print(f"wrote {pathlib.Path(args.runs) / 'gm_temp.csv'} and {args.png}")
    else:
        print(sensitivity(".", args.root, config=args.config, jobs=args.jobs,
                          extra_built=args.built))
    return 0


if __name__ == "__main__":
    sys.exit(main())
