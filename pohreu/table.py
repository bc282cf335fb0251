"""A markdown table of a sign-off run's figures: one line a corner (or sample), one column a row.

    python3 -m pohreu.table RUN_FOLDER [ROW ...]

RUN_FOLDER is a `signoff sim --out` or `signoff run` folder; its spec/values.csv is read. Each
cell is the figure as printed; a missing one is shown as a dash, never as a number.
"""
import csv
import pathlib
import sys

DEFAULT_ROWS = ["s21_low", "nf", "s11_band", "k_min", "delta_max", "power", "bias_start"]


def read(folder):
    """{where: {row: (value, netlist)}} in the file's order."""
    path = pathlib.Path(folder) / "spec" / "values.csv"
    found = {}
    with open(path) as f:
        for r in csv.DictReader(f):
            found.setdefault(r["where"], {})[r["row"]] = (float(r["value"]), r["netlist"])
    if not found:
        raise ValueError(f"{path}: no figures")
    return found


def table(found, rows):
    lines = ["| where | " + " | ".join(rows) + " |", "|---" * (len(rows) + 1) + "|"]
    for where, figs in found.items():
        cells = [f"{figs[r][0]:.4g}" if r in figs else "-" for r in rows]
        lines.append(f"| {where} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(__doc__)
        return 2
    print(table(read(argv[0]), argv[1:] or DEFAULT_ROWS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
