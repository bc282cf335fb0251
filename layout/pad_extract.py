"""The RF pad's own extracted netlist: Magic extracts no ESD diode, so signoff simulates this one
(the cell's `extracted`, `signoff help drawn`).

    python3 -m layout.pad_extract GDS OUT.spice [--cell pohreu_pad]
                                  [--schematic circuits/pohreu_pad.spice] [--work DIR]

Three steps, each in its own folder under --work (emptied first):
  deck    the kit's KLayout LVS deck (run_lvs.py --net_only, flat, one thread) on the GDS: the
          ESD diodes with their nets, named by the top cell's port labels. The deck writes a
          diode as D NAME C B E MODEL m=..., its terminals in its device class's order
          (custom_writer.lvs); the kit's models take VDD PAD VSS, which the deck's own reader
          maps to B E C for diodevdd and C E B for diodevss (custom_reader.lvs).
  magic   the GDS flattened with the top cell's labels only (the PCells' own TEXT labels
          dropped, as signoff does), extracted by Magic with the kit's set-up and every coupling
          kept (ext2spice cthresh 0): the wiring capacitance. Magic's substrate is the net that
          the substrate ties reach (VSS, by diodevdd_2kv's guard ring).
  merge   one flat .subckt with the schematic's port order: the deck's diodes as X lines in the
          models' order, then Magic's capacitors as Cw lines. A net with no port label keeps
          each tool's own name (k_ from the deck, m_ from Magic), since nothing ties the two
          names together; a correct pad has none, and LVS fails on any.

Fails (exit 1, and no OUT) when a tool exits non-zero or writes no netlist, when the deck finds
no diode, a device the merge does not know, or no net of a port, when Magic writes a device or no
capacitor on a port, or when the schematic has no such subcircuit.
"""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
# the deck's terminal order is C B E; the models' VDD PAD VSS is, by the deck's reader:
MODEL_ORDER = {"diodevdd_2kv": "BEC", "diodevss_2kv": "CEB",
               "diodevdd_4kv": "BEC", "diodevss_4kv": "CEB"}
DECK_ORDER = "CBE"
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractError(RuntimeError):
    """A tool failed or a part of the netlist is missing."""


def kit():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
    if not root.is_dir():
        raise ExtractError(f"no IHP SG13G2 kit under {root}")
    return root


def logical_lines(text):
    """The netlist's lines with '+' continuations joined and comments ('*' lines, ';' and ' $'
    tails) dropped; a '$' inside a name (the deck's D$1) stays."""
    out = []
    for raw in text.splitlines():
        body = re.split(r";|\s\$", raw)[0].strip() if not raw.startswith("*") else ""
        if not body:
            continue
        if body.startswith("+") and out:
            out[-1] += " " + body[1:].strip()
        else:
            out.append(body)
    return out


def subckt(text, name):
    """(ports, [element lines]) of the one .subckt `name` in text; raises when it is not there
    once."""
    found, inside, ports, body = 0, False, [], []
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name.lower()
            if inside:
                found += 1
                ports = [w for w in words[2:] if "=" not in w]
        elif head.startswith(".ends"):
            inside = False
        elif inside:
            body.append(line)
    if found != 1:
        raise ExtractError(f"{found} subcircuits {name}, not one")
    return ports, body


def value(word):
    """A SPICE number with an SI suffix ('14.2f', '0.15p', '3e-15')."""
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)\w*", word)
    if not m:
        raise ExtractError(f"cannot read the value {word!r}")
    try:
        return float(m.group(1)) * UNITS.get(m.group(2).lower(), 1.0)
    except ValueError:
        raise ExtractError(f"cannot read the value {word!r}") from None


def net(name, ports, prefix):
    """A port keeps its name (in the schematic's case); any other net gets the tool's prefix."""
    by_low = {p.lower(): p for p in ports}
    if name.lower() in by_low:
        return by_low[name.lower()]
    return prefix + re.sub(r"[^\w]", "_", name).strip("_")


def deck_devices(text, cell, ports):
    """The deck's ESD diodes as X lines in the models' terminal order."""
    deck_ports, body = subckt(text, cell)
    missing = [p for p in ports if p.lower() not in {q.lower() for q in deck_ports}]
    if missing:
        raise ExtractError(f"the deck found no net of the port(s) {' '.join(missing)} "
                           f"(its .subckt has {' '.join(deck_ports) or 'none'})")
    lines = []
    for line in body:
        words = line.split()
        params = [w for w in words[1:] if "=" in w]
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop().lower() if nodes else ""
        if model not in MODEL_ORDER or len(nodes) != 3:
            raise ExtractError(f"the deck extracted a device the merge does not know: {line}")
        by_term = dict(zip(DECK_ORDER, nodes))
        ordered = [net(by_term[t], ports, "k_") for t in MODEL_ORDER[model]]
        name = re.sub(r"[^\w]", "", words[0][1:]) or str(len(lines))
        lines.append(" ".join([f"XD{name}", *ordered, model, *params]))
    if not lines:
        raise ExtractError("the deck extracted no ESD diode")
    return lines


def magic_capacitors(text, cell, ports):
    """Magic's capacitors [(a, b, farads)], nets named as the merge names them; Magic's
    netlist must hold no device and a capacitor on every port."""
    _, body = subckt(text, cell)
    caps = []
    for line in body:
        words = line.split()
        if words[0][0].upper() != "C" or len(words) < 4:
            raise ExtractError(f"Magic wrote more than capacitors: {line}")
        a, b = (net(w, ports, "m_") for w in words[1:3])
        if a != b:
            caps.append((*sorted((a, b)), value(words[3])))
    bare = [p for p in ports if not any(p in c[:2] for c in caps)]
    if bare:
        raise ExtractError(f"Magic found no capacitance on the port(s) {' '.join(bare)}")
    return sorted(caps)


def merge(cell, ports, devices, caps, source=""):
    """The flat netlist: the diodes, then the wiring capacitors; a net that only capacitors
    touch gets 1e15 ohm to VSS's ground as signoff gives its own extractions (a DC path)."""
    touched = {w for d in devices for w in d.split()[1:4]} | set(ports)
    loose = sorted({n for a, b, _ in caps for n in (a, b)} - touched)
    lines = [f"* {cell}, extracted from {source} by layout/pad_extract.py:",
             "* the ESD diodes as the kit's KLayout LVS deck extracts them, the wiring",
             f"* capacitance as Magic finds it ({sum(c for *_, c in caps) * 1e15:.4g} fF in all)",
             f".subckt {cell} {' '.join(ports)}", *devices]
    lines += [f"Cw{k} {a} {b} {farads:.6g}" for k, (a, b, farads) in enumerate(caps)]
    lines += [f"Rfloat{k} {n} 0 1e15" for k, n in enumerate(loose)]
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)


# --- the tools -----------------------------------------------------------------------------

def fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run(argv, log, cwd=None):
    with open(log, "w") as f:
        done = subprocess.run(argv, stdout=f, stderr=subprocess.STDOUT, cwd=cwd)
    if done.returncode != 0:
        raise ExtractError(f"{argv[0]} {pathlib.Path(argv[1]).name if len(argv) > 1 else ''} "
                           f"exited {done.returncode}; see {log}")
    return pathlib.Path(log).read_text(errors="replace")


def run_deck(gds, cell, folder):
    """The kit's LVS deck, net only: the extracted netlist's text."""
    script = kit() / "klayout" / "tech" / "lvs" / "run_lvs.py"
    run([sys.executable, str(script), f"--layout={gds}", f"--topcell={cell}",
         f"--run_dir={folder}", "--net_only", "--top_lvl_pins", "--run_mode=flat"],
        folder / "deck.log")
    found = list(folder.glob("*_extracted.cir"))   # named after the GDS file
    if len(found) != 1:
        raise ExtractError(f"the LVS deck wrote {len(found)} netlists *_extracted.cir, not one; "
                           f"see {folder / 'deck.log'}")
    return found[0].read_text(errors="replace")


def flat_gds(gds, cell, out):
    """The cell flattened with its own labels only."""
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(cell):
        raise ExtractError(f"{gds} has no cell {cell}")
    top = ly.cell(cell)
    for index in top.called_cells():
        for layer in ly.layer_indexes():
            ly.cell(index).shapes(layer).clear(db.Shapes.STexts)
    top.flatten(True)
    ly.write(str(out))


def run_magic(gds, cell, folder):
    """Magic's extraction of the flattened cell: its netlist's text."""
    flat = folder / "flat.gds"
    flat_gds(gds, cell, flat)
    rc = kit() / "magic" / "ihp-sg13g2.magicrc"
    script = folder / "extract.tcl"
    script.write_text(
        "crashbackups stop\n"
        "if {[catch {\n"
        f"drc off\ngds read {flat.name}\n"
        f"if {{[cellname list exists {cell}] eq 0}} {{ error {{no cell {cell}}} }}\n"
        f"load {cell}\nselect top cell\nexpand\n"
        "extract do local\nextract all\n"
        "ext2spice lvs\next2spice cthresh 0\next2spice subcircuit top on\n"
        f"ext2spice -o {cell}.spice\n"
        "} problem]} { puts \"Error: $problem\" } else { puts \"SCRIPT FINISHED\" }\n"
        "quit -noprompt\n")
    log = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
              folder / "magic.log", cwd=folder)
    out = folder / f"{cell}.spice"
    if "SCRIPT FINISHED" not in log or not out.is_file():
        raise ExtractError(f"Magic stopped early or wrote no {out.name}; see {folder / 'magic.log'}")
    return out.read_text(errors="replace")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m layout.pad_extract")
    ap.add_argument("gds")
    ap.add_argument("out")
    ap.add_argument("--cell", default="pohreu_pad")
    ap.add_argument("--schematic", default=str(ROOT / "circuits" / "pohreu_pad.spice"))
    ap.add_argument("--work", default="build/pad_extract")
    args = ap.parse_args(argv)
    out = pathlib.Path(args.out)
    out.unlink(missing_ok=True)
    try:
        gds = pathlib.Path(args.gds).resolve()
        if not gds.is_file():
            raise ExtractError(f"no GDS {gds}")
        ports, _ = subckt(pathlib.Path(args.schematic).read_text(), args.cell)
        work = pathlib.Path(args.work).resolve()
        devices = deck_devices(run_deck(gds, args.cell, fresh(work / "deck")), args.cell, ports)
        caps = magic_capacitors(run_magic(gds, args.cell, fresh(work / "magic")), args.cell, ports)
        text = merge(args.cell, ports, devices, caps, source=args.gds)
    except (ExtractError, OSError) as e:
        print(f"pad_extract: {e}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{args.cell}: {len(devices)} diodes, {len(caps)} capacitors "
          f"({sum(c for *_, c in caps) * 1e15:.4g} fF) -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
