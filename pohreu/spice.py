"""Run ngspice outside signoff, on the kit's models at one corner.

signoff supplies the models, temperature and cells to the benches it runs. Tests and the design
script run ngspice themselves through this module, with the same kit files: the lib sections
below are the ones the locked corners select (process, res, cap), and the OSDI models are loaded
from the kit's compiled set, as its own .spiceinit does.
"""
import os
import pathlib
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
