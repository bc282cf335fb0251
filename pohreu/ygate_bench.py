"""Gate bench (signoff command bench `ygate`): the input admittance of M1's and M2's gates at
f0, on the netlist that signoff judges.

The kit's RF card (rfmode=1) gives each instance its own gate resistance offset and substrate
network, and pre_layout=0 drops the outer fringe capacitance, so the gate's resistance and
capacitance follow how the netlist splits the device. This bench measures them on the fingers
as the netlist writes them. signoff runs `python3 -m pohreu.ygate_bench` once a corner, with
SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST (the extracted core and pohreu_pad, or their
schematics with --schematic). The LNA, its core and f0 are the band file's that the header
includes (pohreu.band: pohreu and pohreu_core at 2.45 GHz, pohreu5 and pohreu5_core at 5.8 GHz).
Two simulations, one after the other, each in its own folder:

1. op: the LNA's operating point (the header, the netlist, circuits/ind_q10.spice and the LNA's
   top circuit; VDD and EN at vdd, 50 ohm ports as in benches/sparam.sp). op.raw
   holds the stack current and every terminal voltage of M1's and M2's fingers.
2. y: M1's and M2's finger lines copied from the netlist as they are; each group's gate driven
   by a 1 V AC source at its DC voltage, with nothing in between; its drain, source and bulk
   held at their DC voltages by ideal sources (AC ground). Beside them, in the same deck, the
   schematic's device at rfmode=0 (one sg13_lv_nmos of the group's whole w and ng,
   pre_layout=1) at the same terminal voltages. One AC point at f0 gives Y11 = -I/V of
   each gate source; the fingers' operating-point rg and gm go to opdev.raw.

M1's fingers are the netlist's sg13_lv_nmos with gate g1 and drain and source TANK and SRC in
either order; M2's have gate g2 and D2, TAP. Their widths and finger counts must add up to the
schematic's (circuits/<core>.spice). Prints, for k = 1 (M1) and 2 (M2):

  istack_ma          stack current of the operating point
  re_zgk_ohm         Re(1/Y11) of the group's fingers
  cggk_ff            Im(Y11)/w of the fingers
  cw_gk_ff           the netlist's wiring capacitors on gk (every Cw* with gk as a node)
  cggk_judged_ff     cggk_ff + cw_gk_ff: the gate capacitance that the judged netlist holds
  cggk_ref_ff        Im(Y11)/w of the schematic's device at rfmode=0, pre_layout=1
  cggk_short_pct     100 (1 - judged / ref)
  rgk_card_ohm       the fingers' own rg (the card's gate resistance, operating point) in
                     parallel
  gmk_ms             the fingers' gm, summed

Every figure comes from raw files through pohreu.rawfile, never from meas. Under 0.3 mA of
stack current it prints istack_ma only and exits 1, as the other benches do; a missing file, a
netlist line that does not parse, a finger count that does not add up or a failed simulation
exits 1 with the reason.
"""
import dataclasses
import math
import os
import pathlib
import re
import sys

import numpy as np

from pohreu import band as bands
from pohreu import netlist, post_sparam, rawfile, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
MODEL = "sg13_lv_nmos"
TOP_LNA = ("rfin", "rfout", "vdd", "0", "en")   # the op deck's XDUT connections, the LNA's order
GROUND = ("0", "gnd")
SAME_VOLTS = 1e-6   # the fingers of a group share their nets: their terminal voltages agree


class BenchError(RuntimeError):
    """A run of the bench that gives no figure."""


@dataclasses.dataclass(frozen=True)
class Group:
    """One transistor written as fingers: its number in the figures' names, its gate, drain and
    source nets in the core, and its name in the schematic."""
    k: int
    gate: str
    drain: str
    source: str
    schematic: str


GROUPS = (Group(1, "g1", "tank", "src", "XM1"), Group(2, "g2", "d2", "tap", "XM2"))


@dataclasses.dataclass
class Line:
    """A logical netlist line: its physical lines as written, and its words without comments."""
    raw: list
    words: list

    @property
    def name(self):
        return self.words[0]


@dataclasses.dataclass
class Finger:
    name: str
    nodes: list     # d g s b, as written
    raw: list
    w: float
    ng: float


def say(text):
    print(f"ygate_bench: {text}", file=sys.stderr, flush=True)


# --- reading the netlist ---------------------------------------------------------------------

def subckt_lines(text, name):
    """(ports, [Line]) of subcircuit `name` in a netlist's text: '+' lines joined to the line
    before, '*' lines and ';' comments dropped. Nested definitions are not expected; no such
    subcircuit, or a second one, raises BenchError."""
    logical, ports, found, inside = [], None, 0, False
    for raw in text.splitlines():
        body = raw.split(";")[0].strip()
        if not body or body.startswith("*"):
            continue
        words = body.split()
        if words[0].startswith("+"):
            if inside and logical:
                logical[-1].raw.append(raw)
                logical[-1].words += " ".join(words)[1:].split()
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise BenchError(f"a subcircuit inside {name}")
            inside = len(words) > 1 and words[1].lower() == name.lower()
            if inside:
                found += 1
                ports = [p.lower() for p in words[2:] if "=" not in p]
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if inside:
            logical.append(Line([raw], words))
    if found != 1:
        raise BenchError(f"the netlist holds {found} subcircuits {name}, not one")
    return ports, logical


def positional(words):
    """The words of an element line that are not parameters ('w=4u', 'w = 4u')."""
    return netlist.PARAM.sub(" ", " ".join(words)).split()


def params(words):
    """{name: SI float} of an element line's parameters; one that is no number raises."""
    out = {}
    for k, v in netlist.PARAM.findall(" ".join(words)):
        try:
            out[k.lower()] = netlist.spice_number(v)
        except ValueError:
            raise BenchError(f"{words[0]}: parameter {k}={v} is no number") from None
    return out


def pick_fingers(lines, group):
    """The group's fingers: sg13_lv_nmos lines whose gate is the group's and whose drain and
    source are the group's two nets, in either order."""
    out = []
    for ln in lines:
        if not ln.name.lower().startswith("x"):
            continue
        pos = positional(ln.words)
        if len(pos) != 6 or pos[-1].lower() != MODEL:
            continue
        d, g, s, b = (n.lower() for n in pos[1:5])
        if g != group.gate or {d, s} != {group.drain, group.source}:
            continue
        p = params(ln.words)
        if "w" not in p:
            raise BenchError(f"{ln.name}: a finger of {group.schematic} with no w")
        out.append(Finger(ln.name, pos[1:5], ln.raw, p["w"], p.get("ng", 1.0)))
    return out


def wiring_caps(lines, node):
    """[(name, farads)] of the netlist's wiring capacitors (C elements named Cw...) with `node`
    as either terminal. A value that is no number raises."""
    out = []
    for ln in lines:
        if not ln.name.lower().startswith("cw"):
            continue
        pos = positional(ln.words)
        if len(pos) < 4:
            raise BenchError(f"{ln.name}: a wiring capacitor with no value: {' '.join(ln.words)}")
        if node not in (pos[1].lower(), pos[2].lower()):
            continue
        try:
            out.append((ln.name, netlist.spice_number(pos[3])))
        except ValueError:
            raise BenchError(f"{ln.name}: value {pos[3]!r} is no number") from None
    return out


def schematic_devices(path, core):
    """{'XM1': (w, l, ng), 'XM2': ...}: the schematic's devices (subcircuit `core` of the file
    `path`), fingers read back as one."""
    found = netlist.fingers(netlist.instances(path, core))
    out = {}
    for g in GROUPS:
        inst = found[g.schematic]
        out[g.schematic] = (inst.params["w"], inst.params["l"], inst.params.get("ng", 1.0))
    return out


def check_sizes(group, fingers, whole):
    """The fingers' w and ng add up to the schematic's device; else BenchError."""
    w, _, ng = whole
    if not fingers:
        raise BenchError(f"no finger of {group.schematic} (gate {group.gate}, drain and source "
                         f"{group.drain}, {group.source}) in the netlist")
    sw, sng = sum(f.w for f in fingers), sum(f.ng for f in fingers)
    if abs(sw - w) > 1e-3 * w or abs(sng - ng) > 1e-6:
        raise BenchError(f"{group.schematic}: {len(fingers)} devices of w {sw * 1e6:.4g} um and "
                         f"{sng:g} fingers in all, the schematic's is {w * 1e6:.4g} um and "
                         f"{ng:g} fingers")


# --- the operating point ---------------------------------------------------------------------

def lna_ports(band):
    """(the LNA's ports, XCORE's connections), lower case, from the band's LNA's top circuit."""
    path, lna = band.top_file, band.lna
    ports = None
    for raw in path.read_text().splitlines():
        words = raw.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == lna:
            ports = [w.lower() for w in words[2:] if "=" not in w]
    if ports is None:
        raise BenchError(f"{path}: no subcircuit {lna}")
    xcore = netlist.instances(path, lna).get("XCORE")
    if xcore is None or xcore.model != band.core:
        raise BenchError(f"{path}: no instance XCORE of {band.core}")
    return ports, [n.lower() for n in xcore.nodes]


def top_node(node, core_ports, lna):
    """The op deck's name of a core node: a port through XCORE, then through XDUT (an inner net
    of the LNA is xdut.NET); an inner net of the core is xdut.xcore.NET. lna: lna_ports' pair."""
    lna_p, xcore = lna
    node = node.lower()
    if len(xcore) != len(core_ports):
        raise BenchError(f"XCORE has {len(xcore)} connections, the core {len(core_ports)} ports")
    if node in core_ports:
        outer = xcore[core_ports.index(node)]
        if outer in lna_p:
            return TOP_LNA[lna_p.index(outer)]
        return f"xdut.{outer}"
    return f"xdut.xcore.{node}"


def op_deck(header, netlist_path, nodes, band):
    """The band's LNA's operating point, as benches/sparam.sp sets it; op.raw holds the stack
    current and the voltage of each of `nodes` (op deck names)."""
    saved = " ".join(f"v({n})" for n in nodes if n not in GROUND)
    return f"""\
* ygate bench: the LNA's operating point (VDD and EN at vdd, 50 ohm ports, no drive)
.include {header}
.include {netlist_path}
.include {CIRCUITS / 'ind_q10.spice'}
.include {band.top_file}
VDD vdd 0 {{vdd}}
VEN en 0 {{vdd}}
XDUT {' '.join(TOP_LNA)} {band.lna}
V1 p1 0 dc 0
R1 p1 rfin 50
V2 p2 0 dc 0
R2 p2 rfout 50
.control
op
write op.raw {post_sparam.ISTACK_VECTOR} {saved}
.endc
.end
"""


def op_voltages(folder, nodes):
    """{op deck node: volts} from op.raw; ground is 0."""
    plot = rawfile.read_plot(pathlib.Path(folder) / "op.raw")
    out = {}
    for n in nodes:
        if n in GROUND:
            out[n] = 0.0
            continue
        v = np.real(plot[f"v({n})"])
        if v.size != 1 or not np.isfinite(v[0]):
            raise rawfile.RawFileError(f"{folder}/op.raw: v({n}) is not one finite value")
        out[n] = float(v[0])
    return out


def terminal_volts(group, fingers, volts_of):
    """(vd, vg, vs, vb) of the group, drain being the group's drain net whatever each finger's
    orientation; every finger must see the same within SAME_VOLTS."""
    seen = []
    for f in fingers:
        d, g, s, b = (volts_of(n) for n in f.nodes)
        if f.nodes[0].lower() != group.drain:
            d, s = s, d
        seen.append((d, g, s, b))
    arr = np.array(seen)
    spread = arr.max(axis=0) - arr.min(axis=0)
    if np.any(spread > SAME_VOLTS):
        raise BenchError(f"{group.schematic}'s fingers see different voltages (spread "
                         f"{spread} V over d, g, s, b)")
    return tuple(float(x) for x in arr.mean(axis=0))


# --- the gate admittance ---------------------------------------------------------------------

def source_name(prefix, node):
    return f"{prefix}_{re.sub(r'[^a-z0-9]', '_', node.lower())}"


def ref_gate(group):
    return f"ygate_ref_g{group.k}"


def y_deck(header, picked, volts, wholes, f0, probes=True):
    """The gate deck at f0 (Hz). picked: {Group: [Finger]}; volts: {netlist node (lower): DC
    volts} for every terminal of every finger; wholes: {schematic name: (w, l, ng)}. The
    fingers' lines go in as written; each gate is driven by VG<k> (AC 1), the schematic's device
    at rfmode=0 by VR<k>; every other node is held by its own source. probes: write the fingers'
    rg and gm (kit devices only)."""
    names = {f.name.lower() for fs in picked.values() for f in fs}
    lines = [f"* ygate bench: Y11 of M1's and M2's fingers at {bands.ghz(f0)} GHz, and of the "
             "schematic's devices at rfmode=0", f".include {header}"]
    held = sorted({n.lower() for fs in picked.values() for f in fs for n in f.nodes}
                  - {g.gate for g in picked} - set(GROUND))
    for n in held:
        lines.append(f"{source_name('VH', n)} {n} 0 dc {volts[n]:.9g}")
    currents, lets = [], []
    for g, fs in picked.items():
        ref = f"xygate_ref{g.k}"
        if ref in names:
            raise BenchError(f"the netlist has a device named {ref}")
        vd, vg, vs, vb = (volts[n] for n in (g.drain, g.gate, g.source, fs[0].nodes[3].lower()))
        w, l, ng = wholes[g.schematic]
        lines.append(f"* {g.schematic}: {len(fs)} devices as the netlist writes them")
        lines.append(f"VG{g.k} {g.gate} 0 dc {vg:.9g} ac 1")
        for f in fs:
            lines += f.raw
        bulk = fs[0].nodes[3].lower()
        lines.append(f"* {g.schematic} as the schematic's one device at rfmode=0")
        lines.append(f"VR{g.k} {ref_gate(g)} 0 dc {vg:.9g} ac 1")
        lines.append(f"X{ref[1:]} {g.drain} {ref_gate(g)} {g.source} {bulk} {MODEL} "
                     f"w={w * 1e6:.6g}u l={l * 1e6:.6g}u ng={ng:g} rfmode=0 pre_layout=1")
        currents += [f"i(vg{g.k})", f"i(vr{g.k})"]
        for j, f in enumerate(fs):
            dev = f"@n.{f.name.lower()}.n{MODEL}"
            lets += [f"let rg{g.k}_{j} = {dev}[rg]", f"let gm{g.k}_{j} = {dev}[gm]"]
    lines += [".control", "op"]
    if probes:
        lines += lets
        lines.append("write opdev.raw " + " ".join(x.split()[1] for x in lets))
    lines += [f"ac lin 1 {f0:g} {f0:g}", f"write y.raw {' '.join(currents)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def admittances(folder, groups, f0):
    """{k: (Y11 of the fingers, Y11 of the schematic's device)} at f0, from y.raw."""
    plot = rawfile.read_plot(pathlib.Path(folder) / "y.raw", plotname="ac")
    f = plot.scale
    if f.size != 1 or abs(f[0] - f0) > 1.0:
        raise rawfile.RawFileError(f"{folder}/y.raw: not one point at {bands.ghz(f0)} GHz: {f}")
    out = {}
    for g in groups:
        y = [-complex(np.asarray(plot[f"i({v}{g.k})"]).ravel()[0]) for v in ("vg", "vr")]
        if not all(np.isfinite(x) for x in y):
            raise rawfile.RawFileError(f"{folder}/y.raw: Y11 of group {g.k} is not finite")
        out[g.k] = tuple(y)
    return out


def card_values(folder, picked):
    """{k: (rg of the fingers in parallel, gm summed)} from opdev.raw."""
    plot = rawfile.read_plot(pathlib.Path(folder) / "opdev.raw")
    out = {}
    for g, fs in picked.items():
        rg = np.array([float(np.real(plot[f"rg{g.k}_{j}"]).ravel()[0]) for j in range(len(fs))])
        gm = np.array([float(np.real(plot[f"gm{g.k}_{j}"]).ravel()[0]) for j in range(len(fs))])
        if not (np.all(np.isfinite(rg)) and np.all(rg > 0) and np.all(np.isfinite(gm))):
            raise rawfile.RawFileError(f"{folder}/opdev.raw: rg or gm of group {g.k} is not "
                                       "positive and finite")
        out[g.k] = (1.0 / np.sum(1.0 / rg), float(np.sum(gm)))
    return out


def figures(y, caps, f0, cards=None):
    """The printed figures of each group, in order. y: {k: (Y11 fingers, Y11 reference)} at f0
    (Hz); caps: {k: [(name, farads)]}; cards: {k: (rg, gm)} or None."""
    w = 2 * math.pi * f0
    figs = {}
    for k in sorted(y):
        yf, yr = y[k]
        cgg, ref = yf.imag / w, yr.imag / w
        cw = sum(c for _, c in caps[k])
        judged = cgg + cw
        figs[f"re_zg{k}_ohm"] = (1.0 / yf).real
        figs[f"cgg{k}_ff"] = cgg * 1e15
        figs[f"cw_g{k}_ff"] = cw * 1e15
        figs[f"cgg{k}_judged_ff"] = judged * 1e15
        figs[f"cgg{k}_ref_ff"] = ref * 1e15
        figs[f"cgg{k}_short_pct"] = 100.0 * (1.0 - judged / ref)
        if cards is not None:
            figs[f"rg{k}_card_ohm"] = cards[k][0]
            figs[f"gm{k}_ms"] = cards[k][1] * 1e3
    return figs


# --- the bench -------------------------------------------------------------------------------

def run(deck, folder, name):
    try:
        spice.run(deck, folder, name=name)
    except spice.SpiceError as e:
        raise BenchError(str(e)) from None


@dataclasses.dataclass
class OperatingPoint:
    istack_ma: float
    picked: dict     # {Group: [Finger]}
    caps: dict       # {k: [(name, farads)]}
    volts: dict      # {netlist node (lower): DC volts}
    wholes: dict     # {schematic name: (w, l, ng)}


def operating_point(folder, header, netlist_path, band, schematic=None):
    """Read the netlist, run the band's LNA's operating point in folder/op and return what the
    gate deck needs; schematic defaults to the band's core file. Raises BiasNotStarted under the
    stack-current gate."""
    folder, header = pathlib.Path(folder), pathlib.Path(header).resolve()
    netlist_path = pathlib.Path(netlist_path)
    if not netlist_path.is_file():
        raise BenchError(f"{netlist_path}: no such netlist")
    core_ports, lines = subckt_lines(netlist_path.read_text(), band.core)
    wholes = schematic_devices(band.core_file if schematic is None else schematic, band.core)
    picked, caps = {}, {}
    for g in GROUPS:
        picked[g] = pick_fingers(lines, g)
        check_sizes(g, picked[g], wholes[g.schematic])
        caps[g.k] = wiring_caps(lines, g.gate)
    if not any(ln.name.lower().startswith("cw") for ln in lines):
        say(f"{netlist_path.name} holds no wiring capacitor (a schematic): cw_g1_ff and "
            "cw_g2_ff are 0")
    elif not all(caps.values()):
        raise BenchError("the netlist has wiring capacitors but none on g1 or g2")
    lna = lna_ports(band)
    nodes = sorted({n.lower() for fs in picked.values() for f in fs for n in f.nodes})
    where = {n: top_node(n, core_ports, lna) for n in nodes}
    run(op_deck(header, netlist_path.resolve(), sorted(set(where.values())), band),
        folder / "op", "op.sp")
    istack = post_sparam.check_started(folder / "op")
    top = op_voltages(folder / "op", sorted(set(where.values())))
    volts = {n: top[where[n]] for n in nodes}
    for g in GROUPS:
        terminal_volts(g, picked[g], lambda n: volts[n.lower()])
    return OperatingPoint(istack, picked, caps, volts, wholes)


def bench(folder, header, netlist_path, probes=True, schematic=None, band=None):
    """Both simulations in folder/op and folder/y; returns the figures (istack_ma first). band
    defaults to the one that the header includes. Raises BiasNotStarted under the
    stack-current gate."""
    folder, header = pathlib.Path(folder), pathlib.Path(header).resolve()
    band = bands.of_header(header) if band is None else band
    op = operating_point(folder, header, netlist_path, band, schematic)
    run(y_deck(header, op.picked, op.volts, op.wholes, band.f0, probes), folder / "y", "y.sp")
    y = admittances(folder / "y", GROUPS, band.f0)
    cards = card_values(folder / "y", op.picked) if probes else None
    return {"istack_ma": op.istack_ma, **figures(y, op.caps, band.f0, cards)}


def main(argv=None):
    folder = post_sparam.run_folder(argv)
    header, netlist_path = (os.environ.get(f"SIGNOFF_{n}") for n in ("HEADER", "NETLIST"))
    try:
        if not header or not netlist_path:
            raise BenchError("SIGNOFF_HEADER or SIGNOFF_NETLIST not set: signoff runs this "
                             "bench (signoff sim signoff/pohreu.toml ygate --corner tt)")
        band = bands.of_header(header)
        say(f"{band.lna} ({band.core}) at {band.f0_label}")
        figs = bench(folder, header, netlist_path, band=band)
    except post_sparam.BiasNotStarted as e:
        print(f"istack_ma = {e.istack_ma:.6g}")
        say(str(e))
        return 1
    except (BenchError, rawfile.RawFileError, ValueError, KeyError) as e:
        say(f"failed: {e}")
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
