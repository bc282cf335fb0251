"""What makes up the gate bench's Re(1/Y11) and Cgg: the kit's RF card with one mechanism at a time
switched off, and M1 and M2 split in the ways the netlists write them.

    python3 -m pohreu.ygate_parts RUN DEST

RUN is a run folder of the gate bench (build/ygate/spec/ygate/tt): its header.spice and
cells.spice, which signoff left there, give the corner, the band (the band file that the header
includes: the LNA, its core and f0, pohreu.band) and the judged netlist. The LNA's operating
point is run again in DEST/op (pohreu.ygate_bench.operating_point). DEST/kit is a copy
of the kit's ngspice models in which the RF card of sg13_lv_nmos (sg13g2_lv_nmos_psp_rf) has
three switches, global parameters that multiply its terms:

  ygate_rg    rgo, rshg and rint (the gate resistance: offset, poly sheet, silicide contact)
  ygate_nqs   swnqs (the non-quasi-static channel)
  ygate_sub   rbulko, rwello, rjunso, rjundo (the substrate network)

Each of five cases (all on, each off alone, all off) is one deck at f0 in which every
split of M1 and of M2 sits at the same terminal voltages, each with its own gate source:

  judged       the netlist's fingers as written (the gate bench's devices)
  fingers      the schematic's single-finger instances (rfmode=1, pre_layout=1)
  fingers_pl0  the same with pre_layout=0, the kit computing as and ad
  one          one instance of the whole w and ng, rfmode=1 (the bracketing run's)
  one_pl0      the same with pre_layout=0
  ref          one instance at rfmode=0 (the gate bench's reference)

Prints, and writes to DEST/table.md, Re(1/Y11) of each split in each case, its Cgg = Im(Y11)/w
and the card's rg (operating point, fingers in parallel) and summed gm with everything on. The
all-on case must give the judged split's Y11 as the gate bench's run did (its y/y.raw), within
1e-6: else the patch changed the card and the run fails.
"""
import dataclasses
import math
import pathlib
import re
import shutil
import sys

import numpy as np

from pohreu import band as bands
from pohreu import post_sparam, rawfile, spice, sweeps
from pohreu import ygate_bench as yb

CASES = {"all on": (1, 1, 1), "no gate R": (0, 1, 1), "no NQS": (1, 0, 1),
         "no substrate": (1, 1, 0), "all off": (0, 0, 0)}
SWITCHES = ("ygate_rg", "ygate_nqs", "ygate_sub")
CARD = "sg13g2_lv_nmos_psp_rf"
PARM = "sg13g2_moslv_parm.lib"
TERMS = {"rgo": "ygate_rg", "rshg": "ygate_rg", "rint": "ygate_rg", "swnqs": "ygate_nqs",
         "rbulko": "ygate_sub", "rwello": "ygate_sub", "rjunso": "ygate_sub",
         "rjundo": "ygate_sub"}
SPLITS = ("judged", "fingers", "fingers_pl0", "one", "one_pl0", "ref")
AGREE = 1e-6


class PartsError(RuntimeError):
    pass


# --- the patched kit ---------------------------------------------------------------------------

def patch_card(text, card=CARD, terms=TERMS):
    """The parameter file's text with each of terms in the first .model `card` multiplied by its
    switch; each term must be there exactly once."""
    start = re.search(rf"(?im)^\.model\s+{card}\s", text)
    if not start:
        raise PartsError(f"{PARM}: no .model {card}")
    nxt = re.compile(r"(?im)^\.model\s").search(text, start.end())
    end = nxt.start() if nxt else len(text)
    block = text[start.start():end]
    for name, switch in terms.items():
        pat = re.compile(rf"(?i)(?<![\w.])({name}\s*=\s*)('[^']*'|[^\s']+)")
        hits = pat.findall(block)
        if len(hits) != 1:
            raise PartsError(f"{card}: {len(hits)} settings of {name}, not one")
        block = pat.sub(lambda m: f"{m.group(1)}'({m.group(2).strip(chr(39))}) * {switch}'",
                        block)
    return text[:start.start()] + block + text[end:]


def patched_kit(dest, models=spice.MODELS):
    """A copy of the kit's ngspice models in dest with the RF card's switches."""
    dest = pathlib.Path(dest)
    if dest.exists():
        shutil.rmtree(dest)
    shutil.copytree(models, dest)
    raw = dict(encoding="latin-1")      # the kit's files hold a few bytes that are no UTF-8
    (dest / PARM).write_text(patch_card((models / PARM).read_text(**raw)), **raw)
    # ngspice looks for a library's relative .include beside the first library it read (the
    # kit's own, here), so every include in the copy names the copy's file
    for lib in dest.glob("*.lib"):
        text = lib.read_text(**raw)
        fixed = re.sub(r"(?im)^(\s*\.include\s+)(?![/'\"])(\S+)",
                       lambda m: f"{m.group(1)}{dest / m.group(2)}", text)
        lib.write_text(fixed, **raw)
    return dest


def patched_header(text, kit, models=spice.MODELS):
    """The bench's header with the MOS corner library read from the patched copy."""
    old = f"{models}/cornerMOSlv.lib"
    if text.count(old) != 1:
        raise PartsError(f"the header names {old} {text.count(old)} times, not once")
    return text.replace(old, f"{kit}/cornerMOSlv.lib")


# --- the deck ----------------------------------------------------------------------------------

@dataclasses.dataclass
class Split:
    name: str
    gate: str        # the gate node its source drives
    lines: list
    devices: list    # instance names, for the operating-point probes


def splits(group, fingers, whole):
    """The splits of one group, each on its own gate node (the judged fingers on the group's)."""
    w, l, ng = whole
    n = int(round(ng))
    d, s = group.drain, group.source
    b = fingers[0].nodes[3].lower()
    out = [Split("judged", group.gate, [ln for f in fingers for ln in f.raw],
                 [f.name for f in fingers])]

    def lines(split, count, size, extra):
        gate = f"yp_{split}_g{group.k}"
        names = [f"xyp{group.k}_{split}_{j}" for j in range(count)]
        text = [f"{x} {d} {gate} {s} {b} {yb.MODEL} w={size * 1e6:.6g}u l={l * 1e6:.6g}u {extra}"
                for x in names]
        return Split(split, gate, text, names)

    out.append(lines("fingers", n, w / n, "ng=1 rfmode=1"))
    out.append(lines("fingers_pl0", n, w / n, "ng=1 rfmode=1 pre_layout=0"))
    out.append(lines("one", 1, w, f"ng={n} rfmode=1"))
    out.append(lines("one_pl0", 1, w, f"ng={n} rfmode=1 pre_layout=0"))
    out.append(lines("ref", 1, w, f"ng={n} rfmode=0"))
    return out


def deck(header_path, op, case, probes, f0):
    """One case's deck at f0 (Hz): every split of both groups at the operating point's
    voltages."""
    held = sorted({n.lower() for fs in op.picked.values() for f in fs for n in f.nodes}
                  - {g.gate for g in op.picked} - set(yb.GROUND))
    out = [f"* ygate parts: case {case}", f".include {header_path}",
           ".param " + " ".join(f"{s}={v}" for s, v in zip(SWITCHES, CASES[case]))]
    out += [f"{yb.source_name('VH', n)} {n} 0 dc {op.volts[n]:.9g}" for n in held]
    currents, lets = [], []
    for g, fs in op.picked.items():
        vg = op.volts[g.gate]
        for sp in splits(g, fs, op.wholes[g.schematic]):
            src = f"vs_{g.k}_{sp.name}"
            out.append(f"{src} {sp.gate} 0 dc {vg:.9g} ac 1")
            out += sp.lines
            currents.append(f"i({src})")
            for j, x in enumerate(sp.devices):
                dev = f"@n.{x.lower()}.n{yb.MODEL}"
                lets += [f"let rg_{g.k}_{sp.name}_{j} = {dev}[rg]",
                         f"let gm_{g.k}_{sp.name}_{j} = {dev}[gm]"]
    out += [".control", "op"]
    if probes:
        out += lets
        out.append("write opdev.raw " + " ".join(x.split()[1] for x in lets))
    out += [f"ac lin 1 {f0:g} {f0:g}", f"write y.raw {' '.join(currents)}", ".endc", ".end"]
    return "\n".join(out) + "\n"


def read_y(folder, op, f0):
    """{(k, split): Y11} of one case's run at f0."""
    plot = rawfile.read_plot(pathlib.Path(folder) / "y.raw", plotname="ac")
    if plot.scale.size != 1 or abs(plot.scale[0] - f0) > 1.0:
        raise rawfile.RawFileError(f"{folder}/y.raw: not one point at {bands.ghz(f0)} GHz")
    out = {}
    for g in op.picked:
        for name in SPLITS:
            y = -complex(np.asarray(plot[f"i(vs_{g.k}_{name})"]).ravel()[0])
            if not np.isfinite(y):
                raise rawfile.RawFileError(f"{folder}/y.raw: Y11 of {g.schematic} {name}")
            out[g.k, name] = y
    return out


def read_cards(folder, op):
    """{(k, split): (rg in parallel, gm summed)} from the all-on case's opdev.raw."""
    plot = rawfile.read_plot(pathlib.Path(folder) / "opdev.raw")
    out = {}
    for g, fs in op.picked.items():
        for sp in splits(g, fs, op.wholes[g.schematic]):
            rg = np.array([float(np.real(plot[f"rg_{g.k}_{sp.name}_{j}"]).ravel()[0])
                           for j in range(len(sp.devices))])
            gm = sum(float(np.real(plot[f"gm_{g.k}_{sp.name}_{j}"]).ravel()[0])
                     for j in range(len(sp.devices)))
            out[g.k, sp.name] = (1 / np.sum(1 / rg) if np.all(rg > 0) else 0.0, gm)
    return out


def bench_y(run, f0):
    """{k: Y11 of the judged fingers} of the gate bench's own run."""
    y = yb.admittances(pathlib.Path(run) / "y", yb.GROUPS, f0)
    return {k: v[0] for k, v in y.items()}


def parts(run, dest):
    """(operating point, {case: Y11s}, cards, band) of the gate bench's run folder."""
    run, dest = pathlib.Path(run), pathlib.Path(dest).resolve()
    header, net = run / "header.spice", run / "cells.spice"
    for f in (header, net, run / "y" / "y.raw"):
        if not f.is_file():
            raise PartsError(f"{f}: missing (run the gate bench first: make ygate)")
    band = bands.of_header(header)
    op = yb.operating_point(dest, header, net, band)
    kit = patched_kit(dest / "kit")
    hp = dest / "header.spice"
    hp.write_text(patched_header(header.read_text(), kit))
    ys = {}
    for i, case in enumerate(CASES):
        folder = dest / f"case{i}"
        yb.run(deck(hp, op, case, probes=(case == "all on"), f0=band.f0), folder, "parts.sp")
        ys[case] = read_y(folder, op, band.f0)
    cards = read_cards(dest / "case0", op)
    for k, y in bench_y(run, band.f0).items():
        if abs(ys["all on"][k, "judged"] - y) > AGREE * abs(y):
            raise PartsError(f"the patched card's all-on case gives Y11 {ys['all on'][k, 'judged']}"
                             f" for group {k}, the gate bench {y}")
    return op, ys, cards, band


def table(op, ys, cards, f0):
    w = 2 * math.pi * f0
    header = (["device", "split"] + [f"Re(1/Y11) {c} (ohm)" for c in CASES]
              + ["Cgg fF", "card rg ohm", "gm mS", "1/(5 gm) ohm"])
    rows = []
    for g in op.picked:
        for name in SPLITS:
            rg, gm = cards[g.k, name]
            rows.append([g.schematic, name]
                        + [f"{(1 / ys[c][g.k, name]).real:.3f}" for c in CASES]
                        + [f"{ys['all on'][g.k, name].imag / w * 1e15:.1f}", f"{rg:.3f}",
                           f"{gm * 1e3:.2f}", f"{1 / (5 * gm):.2f}"])
    return sweeps.markdown(header, rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__)
        return 2
    run, dest = argv
    try:
        op, ys, cards, band = parts(run, dest)
    except post_sparam.BiasNotStarted as e:
        print(f"ygate_parts: {e}", file=sys.stderr)
        return 1
    text = (f"Gate parts (pohreu.ygate_parts, sources {sweeps.run_name(yb.ROOT)}) of {band.lna} "
            f"at the operating point of {run} (stack {op.istack_ma:.3f} mA), {band.f0_label}"
            f"\n\n{table(op, ys, cards, band.f0)}\n")
    (pathlib.Path(dest) / "table.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
