"""Read instance sizes from the project's SPICE files (circuits/*.spice).

An instance line is 'Xname nodes... model p=v ...' ('+' continuation lines joined, '*' and ';'
comments dropped). The design script checks its sizes against these; the layout scripts draw
them. RF transistors are written one finger an instance (XM1_1 ... XM1_24, as signoff's
extraction simulates them); fingers() reads such a group back as one device (XM1, w the sum, ng
the count).
"""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
               "g": 1e9}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*")
PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")
FINGER = re.compile(r"(.+)_(\d+)")


class Instance:
    """One subcircuit instance: name (upper case), nodes, model, params (SI floats), and the
    file and line it came from."""

    def __init__(self, name, nodes, model, params, where):
        self.name, self.nodes, self.model, self.params, self.where = name, nodes, model, params, where

    def __repr__(self):
        return f"Instance({self.name} {' '.join(self.nodes)} {self.model} {self.params})"


def spice_number(text):
    """A SPICE number with its scale suffix ('8.6n', '0.5u', '48'); anything else raises."""
    m = SPICE_NUMBER.fullmatch(text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SPICE_SCALE.get(m.group(2), 1.0)


def _lines(path):
    lines = []
    for no, raw in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        text = raw.split(";")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append((no, text))
    return lines


def instances(path, subckt):
    """{NAME: Instance} of the X instances in subcircuit `subckt` of the file `path`. A second
    instance of a name, a parameter that is not a plain number, or no such subcircuit raises
    ValueError naming the file and line."""
    path = pathlib.Path(path)
    found, inside, seen = {}, False, False
    for no, text in _lines(path):
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == subckt.lower()     # SPICE names ignore case
            seen = seen or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        where = f"{path}:{no}"
        bare = PARAM.sub(" ", text).split()
        name = bare[0].upper()
        if name in found:
            raise ValueError(f"{where}: a second instance {name}")
        try:
            params = {k.lower(): spice_number(v) for k, v in PARAM.findall(text)}
        except ValueError as e:
            raise ValueError(f"{where}: {name}: {e}") from None
        found[name] = Instance(name, bare[1:-1], bare[-1].lower(), params, where)
    if not seen:
        raise ValueError(f"{path}: no subcircuit {subckt}")
    return found


def fingers(found):
    """`found` with each group of single-finger instances NAME_1 ... NAME_n read back as one
    device NAME: w the sum, ng n, the other parameters the fingers' own. The fingers of a group
    must be numbered 1 to n without a gap, with one model, the same nodes and the same
    parameters, and ng 1 each; else ValueError names the finger."""
    groups, out = {}, {}
    for name, inst in found.items():
        m = FINGER.fullmatch(name)
        if m and inst.model.startswith("sg13_"):
            groups.setdefault(m.group(1), {})[int(m.group(2))] = inst
        else:
            out[name] = inst
    for base, parts in groups.items():
        first = parts[min(parts)]
        if base in out:
            raise ValueError(f"{first.where}: {base} is both a device and a group of fingers")
        if sorted(parts) != list(range(1, len(parts) + 1)):
            raise ValueError(f"{first.where}: {base}'s fingers are numbered {sorted(parts)}, "
                             f"not 1 to {len(parts)}")
        for k, inst in sorted(parts.items()):
            if inst.params.get("ng", 1.0) != 1.0:
                raise ValueError(f"{inst.where}: {inst.name} is a finger with ng = "
                                 f"{inst.params['ng']:g}")
            if (inst.model, inst.nodes, inst.params) != (first.model, first.nodes, first.params):
                raise ValueError(f"{inst.where}: {inst.name} differs from {first.name} in its "
                                 f"model, nodes or sizes")
        params = dict(first.params, w=first.params["w"] * len(parts), ng=float(len(parts)))
        out[base] = Instance(base, first.nodes, first.model, params, first.where)
    return out


def core(cell="pohreu_core"):
    """The drawn core's devices by name: the core's own ('XM1', and the stack's replicas 'XM1R',
    'XM2R', 'XMD') from circuits/CELL.spice, and its bias's under the bias's instance name
    ('XBIAS.XRBM'), each group of fingers as one device (fingers()). `cell` is pohreu_core (the
    2.45 GHz LNA) or pohreu5_core (the 5 GHz variant); both hold the same bias block."""
    found = fingers(instances(CIRCUITS / f"{cell}.spice", cell))
    bias = fingers(instances(CIRCUITS / "pohreu_bias.spice", "pohreu_bias"))
    found.update({f"XBIAS.{k}": v for k, v in bias.items()})
    return found
