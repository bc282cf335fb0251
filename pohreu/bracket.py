"""The bracketing run of the RF transistors' gate: M1 and M2 each as ONE instance with rfmode=1
(the kit's per-instance gate resistance offset whole), against the finger-by-finger schematic
and the extracted core, at ss_hot and ff_hot.

    python3 -m pohreu.bracket patch DEST
        writes DEST/pohreu_core.spice: circuits/pohreu_core.spice with each group of fingers
        XM1_1 ... XM1_24 and XM2_1 ... XM2_48 written as one instance (XM1 w=96u ng=24, XM2
        w=192u ng=48, the fingers' nodes and rfmode); nothing else changes
    python3 -m pohreu.bracket table ROOT
        the S21, NF and band S11 of the three runs under ROOT (one, fingers, extracted: each a
        `signoff sim --out` folder of the sparam and noise benches); ROOT/table.md and stdout

`make bracket` runs both and the three simulations. The one-instance copy lives under build/
only: signoff reads it through the configuration's [vars] entry core_dir
(`signoff sim ... -D core_dir=build/bracket/circuits --schematic`).
"""
import pathlib
import re
import sys

from pohreu import netlist, sweeps

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCE = ROOT / "circuits" / "pohreu_core.spice"
GROUPS = ("XM1", "XM2")
CORNERS = ("ss_hot", "ff_hot")
RUNS = (("one", "one instance each (schematic)"),
        ("fingers", "finger by finger (schematic)"),
        ("extracted", "extracted core (finger by finger)"))


def fmt_um(metres):
    return f"{metres * 1e6:.6g}u"


def one_instance(text, groups=GROUPS):
    """The circuit text with each group's finger lines (NAME_1 ... NAME_n) replaced, where its
    first finger stood, by one line NAME with w the sum and ng the count; the fingers must have
    one model, the same nodes and sizes, no continuation lines. Returns (text, {NAME: (count,
    line)})."""
    out, done, pending = [], {}, {}
    lines = text.splitlines()
    for i, line in enumerate(lines):
        m = re.match(r"(?i)(x\w+?)_(\d+)\s", line)
        base = m.group(1).upper() if m else None
        if base not in groups:
            out.append(line)
            continue
        if i + 1 < len(lines) and lines[i + 1].lstrip().startswith("+"):
            raise ValueError(f"{line.split()[0]}: a finger written over a continuation line")
        pending.setdefault(base, []).append(line)
        if len(pending[base]) == 1:
            out.append(f"@{base}@")
    for base in groups:
        fingers = pending.get(base)
        if not fingers:
            raise ValueError(f"no fingers {base}_k in the circuit")
        words = [f.split() for f in fingers]
        nodes, model = words[0][1:5], words[0][5]
        for w in words:
            if w[1:6] != words[0][1:6] or len(w) != len(words[0]):
                raise ValueError(f"{w[0]} differs from {words[0][0]} in its nodes or model")
        params = dict(p.split("=", 1) for p in words[0][6:])
        if any(dict(p.split("=", 1) for p in w[6:]) != params for w in words):
            raise ValueError(f"{base}'s fingers differ in their parameters")
        if netlist.spice_number(params.get("ng", "1")) != 1:
            raise ValueError(f"{base}'s fingers are not single fingers")
        n = len(fingers)
        params["w"] = fmt_um(netlist.spice_number(params["w"]) * n)
        params["ng"] = str(n)
        line = (f"{base} {' '.join(nodes)} {model} "
                + " ".join(f"{k}={v}" for k, v in params.items()))
        out[out.index(f"@{base}@")] = line
        done[base] = (n, line)
    return "\n".join(out) + "\n", done


def patch(dest, source=SOURCE):
    """Write the one-instance copy into dest; check that it reads back as the same devices."""
    dest = pathlib.Path(dest)
    dest.mkdir(parents=True, exist_ok=True)
    text, done = one_instance(source.read_text())
    path = dest / source.name
    path.write_text(f"* {source.name} with M1 and M2 each as one instance (pohreu.bracket)\n"
                    + text)
    before = netlist.fingers(netlist.instances(source, "pohreu_core"))
    # the replicas (XM1R, XM2R) stay fingers in the copy, as in the circuit: both read as groups
    after = netlist.fingers(netlist.instances(path, "pohreu_core"))
    if set(before) != set(after):
        raise ValueError(f"{path}: devices {sorted(set(before) ^ set(after))} differ")
    for name in GROUPS:
        b, a = before[name], after[name]
        same = set(b.params) == set(a.params) and all(
            abs(a.params[k] - v) <= 1e-9 * abs(v) for k, v in b.params.items())
        if (b.nodes, b.model) != (a.nodes, a.model) or not same:
            raise ValueError(f"{path}: {name} is {a}, the fingers read back as {b}")
    for name, (n, line) in done.items():
        print(f"{name}: {n} fingers -> {line}")
    return path


def table(root, corners=CORNERS):
    """Markdown rows of S21, NF and band S11 (and the S21 peak, the stack current) for each run
    and corner under root."""
    root = pathlib.Path(root)
    rows = []
    for run, what in RUNS:
        for corner in corners:
            sp = sweeps.run_figures(root / run / "spec" / "sparam" / corner,
                                    need=("s21_db", "s11_band_db", "f_peak_ghz", "istack_ma"))
            nf = sweeps.run_figures(root / run / "spec" / "noise" / corner, need=("nf_db",))
            if sp["extracted"] != (run == "extracted") or nf["extracted"] != (run == "extracted"):
                raise ValueError(f"{root / run}: the {corner} runs simulated the wrong netlist")
            rows.append([what, corner, f"{sp['s21_db']:.2f}", f"{nf['nf_db']:.2f}",
                         f"{sp['s11_band_db']:.2f}", f"{sp['f_peak_ghz']:.3f}",
                         f"{sp['istack_ma']:.3f}"])
    header = ["M1 and M2", "corner", "S21 dB", "NF dB", "band S11 dB", "S21 peak GHz",
              "stack mA"]
    return sweeps.markdown(header, rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in ("patch", "table"):
        print(__doc__)
        return 2
    if argv[0] == "patch":
        patch(argv[1])
        return 0
    text = (f"Bracketing run (pohreu.bracket, sources {sweeps.run_name(ROOT)}): sparam and noise "
            f"benches, --samples 0\n\n{table(argv[1])}\n")
    (pathlib.Path(argv[1]) / "table.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
