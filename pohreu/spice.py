"""Run ngspice outside signoff, on the kit's models at one corner, and the kit's devices as the
design script sees them.

signoff supplies the models, temperature and cells to the benches it runs. Tests and the design
script run ngspice themselves through this module, with the same kit files: the lib sections
below are the ones the locked corners select (process, res, cap), and the OSDI models are loaded
from the kit's compiled set, as its own .spiceinit does. device_figures simulates M1 and M2 at
their bias and the poly resistors at the widths asked for; cap_cmim's value is by geometry.
"""
import dataclasses
import math
import os
import pathlib
import re
import subprocess

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

# name: (mos section, res section, cap section, vdd, temp C), as in signoff/pohreu.limits.toml
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.2, 27.0),
    "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", 1.08, 125.0),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", 1.08, -40.0),
    "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", 1.32, -40.0),
    "ff_hot": ("mos_ff", "res_wcs", "cap_bcs", 1.08, 125.0),
}


class SpiceError(RuntimeError):
    """ngspice failed, or left no result."""


def header(corner="tt", temp=None, vdd=None):
    """Model lines, temperature and vdd parameter for one corner."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    mos, res, cap, cvdd, ctemp = CORNERS[corner]
    t = ctemp if temp is None else temp
    v = cvdd if vdd is None else vdd
    return "\n".join([
        f"* models at corner {corner}",
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".temp {t}",
        f".param vdd={v}",
        "",
    ])


def spiceinit():
    """The OSDI lines of the kit's .spiceinit, with absolute paths, and one thread a run."""
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    lines = [f"osdi '{OSDI / n}'" for n in names]
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def run(deck, workdir, name="run.sp"):
    """Write deck (a whole ngspice deck, title line first) into workdir and run it in batch mode.

    Returns ngspice's combined output. Raises SpiceError on a non-zero exit or an 'Error' line.
    No wall-clock limit is set: the decks bound their own work by points and steps.
    """
    wd = pathlib.Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / ".spiceinit").write_text(spiceinit())
    (wd / name).write_text(deck)
    p = subprocess.run(["ngspice", "-b", name], cwd=wd, capture_output=True, text=True)
    out = p.stdout + p.stderr
    (wd / (name + ".log")).write_text(out)
    if p.returncode != 0:
        raise SpiceError(f"ngspice exited {p.returncode} on {wd / name}:\n{out[-3000:]}")
    for line in out.splitlines():
        low = line.lower()
        if "simulation interrupted" in low or "fatal error" in low or low.startswith("error"):
            raise SpiceError(f"ngspice reported an error on {wd / name}: {line}\n{out[-3000:]}")
    return out


# --- The kit's devices for the design script --------------------------------------------------

K_B = 1.380649e-23
CMIM_AREA = 1.5e-3    # cap_cmim: 1.5 fF/um^2 ...
CMIM_PERIM = 40e-12   # ... plus 40 aF/um of perimeter


@dataclasses.dataclass
class Mos:
    """Small-signal figures of one sg13_lv_nmos at its bias (PSP operating-point values)."""
    gm: float
    gds: float
    cgs: float     # gate to source and bulk: intrinsic cgs + cgb, plus the source overlap
    cgd: float     # gate to drain: intrinsic cgd plus the drain overlap
    cdb: float     # drain to bulk: junction cjd plus intrinsic cdd
    sid: float     # drain thermal-noise current density, A^2/Hz
    ids: float
    vgs: float
    temp: float    # K

    @property
    def gamma(self):
        return self.sid / (4 * K_B * self.temp * self.gm)


DEVICE_DECK = """\
* M1 and M2 of Pohreu at their bias, and poly resistors at two lengths for each width
{header}
.options method=gear reltol=1e-4
* M1: drain at TANK's DC level, source and bulk at VSS. The B source closes a loop on the gate
* that sets the drain current; its clamp keeps Newton off the GIDL branch at negative gate bias.
VD1 d1 0 {vds1}
B1 g1 0 V = max(0.2, min(1.0, 0.5 + 1e5*({ids} + i(VD1))))
XM1 d1 g1 0 0 sg13_lv_nmos w={w1} l={l1} ng={ng1}
* M2: source at TAP, bulk at VSS (body effect), drain at VDD less the RM drop
VD2 d2 0 {vd2}
VS2 s2 0 {vtap}
B2 g2 0 V = max(0.6, min(1.4, 0.9 + 1e5*({ids} + i(VD2))))
XM2 d2 g2 s2 0 sg13_lv_nmos w={w2} l={l2} ng={ng2}
{resistors}
.control
op
{prints}
.endc
.end
"""
PSP = ["gm", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cjd", "cdd", "sid", "ide"]
R_LENGTHS = (5e-6, 15e-6)


def parse_prints(out, names):
    """Values of ngspice 'name = value' print lines; a missing or unparsed name raises."""
    found = {}
    for line in out.splitlines():
        m = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            found[m.group(1).lower()] = float(m.group(2))
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return {n: found[n.lower()] for n in names}


def device_figures(workdir, m1, m2, ids, vtap, corner="tt", vdd=1.2, rm_guess=50.0,
                   r_widths=(), rh_widths=()):
    """Simulate M1 (VDS = vtap) and M2 (VDS = vdd - ids rm_guess - vtap, VSB = vtap), each given
    as (w, ng, l) and both at drain current ids, rppd at r_widths and rhigh at rh_widths.

    Returns (m1, m2, rppd, rhigh): two Mos, and rppd[w] = (end resistance of both ends, ohm per
    metre of length), rhigh likewise: two lengths per width separate the kit's end resistance
    from the body. 1 V across them: the kit's poly resistors are linear to 0.1 % there (checked
    at 10 mV)."""
    kinds = [("rppd", rw) for rw in r_widths] + [("rhigh", rw) for rw in rh_widths]
    res_lines, vec = [], []
    for i, (kind, rw) in enumerate(kinds):
        for j, rl in enumerate(R_LENGTHS):
            res_lines.append(f"VR{i}{j} r{i}{j} 0 1\nXR{i}{j} r{i}{j} 0 0 {kind} w={rw} l={rl}")
            vec.append(f"i(vr{i}{j})")
    for m in ("xm1", "xm2"):
        vec += [f"@n.{m}.nsg13_lv_nmos[{p}]" for p in PSP]
    vec += ["v(g1)", "v(g2)"]
    (w1, ng1, l1), (w2, ng2, l2) = m1, m2
    deck = DEVICE_DECK.format(header=header(corner, vdd=vdd), vds1=vtap, ids=ids,
                              vd2=vdd - ids * rm_guess, vtap=vtap, w1=w1, ng1=ng1, l1=l1, w2=w2,
                              ng2=ng2, l2=l2, resistors="\n".join(res_lines),
                              prints="\n".join(f"print {v}" for v in vec))
    v = parse_prints(run(deck, workdir, name="devices.sp"), vec)
    temp = CORNERS[corner][4] + 273.15

    def mos(m, vs):
        p = {q: v[f"@n.{m}.nsg13_lv_nmos[{q}]"] for q in PSP}
        return Mos(gm=p["gm"], gds=p["gds"], cgs=p["cgg"] - p["cgd"] + p["cgsol"],
                   cgd=p["cgd"] + p["cgdol"], cdb=p["cjd"] + p["cdd"], sid=p["sid"],
                   ids=p["ide"], vgs=vs, temp=temp)

    res = {"rppd": {}, "rhigh": {}}
    for i, (kind, rw) in enumerate(kinds):
        r = [1 / abs(v[f"i(vr{i}{j})"]) for j in range(len(R_LENGTHS))]
        per_m = (r[1] - r[0]) / (R_LENGTHS[1] - R_LENGTHS[0])
        res[kind][rw] = (r[0] - per_m * R_LENGTHS[0], per_m)
    return mos("xm1", v["v(g1)"]), mos("xm2", v["v(g2)"] - vtap), res["rppd"], res["rhigh"]


def resistor_value(table, width, length):
    """Resistance of a poly resistor of this width and length from device_figures' table."""
    if width not in table:
        raise ValueError(f"no resistor measured at w = {width * 1e6:g} um")
    r_end, per_m = table[width]
    return r_end + per_m * length


def resistor_length(r, width, table):
    """Length of a poly resistor of r at this width, the kit's end resistance counted (10 nm
    grid)."""
    r_end, per_m = table[width]
    length = round((r - r_end) / per_m * 1e8) / 1e8
    if length < 0.5e-6:
        raise ValueError(f"a resistor of {r:.1f} ohm at w = {width * 1e6:g} um needs l < 0.5 um: "
                         "widen it")
    return length


def cmim_value(w, l=None):
    """cap_cmim of w x l (square when l is None): area and perimeter terms."""
    l = w if l is None else l
    return CMIM_AREA * w * l + CMIM_PERIM * 2 * (w + l)


def cmim_side(c):
    """Side of a square cap_cmim of capacitance c: 1.5 fF/um^2 s^2 + 40 aF/um 4 s = c (10 nm
    grid)."""
    if not c > 0:
        raise ValueError(f"c must be positive, got {c!r}")
    a, b = CMIM_AREA, 4 * CMIM_PERIM
    s = (-b + math.sqrt(b * b + 4 * a * c)) / (2 * a)
    return round(s * 1e8) / 1e8
