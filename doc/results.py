# Datasheet results table

import argparse
import os
import re
import sys

START = "<!-- results table: written by doc/results.py (make datasheet); do not edit by hand -->"
END = "<!-- end of results table -->"

# configuration, what its benches simulate, and whether a row's figure comes from the model
RUNS = (
    ("kenrail", "extracted core"),
    ("kenrail_core", "schematic"),
    ("kenrail_ea", "extracted"),
    ("kenrail_cbuf", "extracted"),
    ("kenrail_bias", "extracted"),
)
MODEL_ROWS = ("model wake-up time", "hundred frames")


class TableError(Exception):
    pass


def read_table(path):
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file (run the whole signoff run first)")
    with open(path, encoding="utf-8") as handle:
        lines = [line.rstrip("\n") for line in handle if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst"):
        raise TableError(f"{path}: not a signoff table")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise TableError(f"{path}: a row with {len(cells)} cells: {line}")
        rows.append(cells)
    return rows


# A binding row missed in a run that ends SIGNOFF OPEN is on the pending list.
def status(text):
    words = text.replace(" on the schematic", "")
    if "stretch" in words:
        return words.replace("(stretch)", "").strip() + ", stretch (gates nothing)"
    if words.startswith("missed") or words.startswith("not measured"):
        return words + ", pending"
    return words


def source(row, view):
    if any(row.startswith(name) for name in MODEL_ROWS):
        return "model" if not row.startswith("model wake-up") else "model and extracted core"
    return view


def table(build, name):
    lines = ["| Row | Limit | Worst | Unit | Where | Source | Status |", "|---|---|---|---|---|---|---|"]
    for config, view in RUNS:
        for row, limit, worst, unit, where, _least, _greatest, state in read_table(
                os.path.join(build, config, "spec", "table.md")):
            lines.append(f"| {row} | {limit} | {worst} | {unit} | {where} | {source(row, view)} "
                         f"| {status(state)} |")
    lines.append("")
    lines.append(f"Run: {name}.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="results.py", description="Write the datasheet's results table.")
    parser.add_argument("build", help="the signoff output folder, e.g. build/signoff")
    parser.add_argument("--doc", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "datasheet.md"))
    parser.add_argument("--name", required=True, help="the run's name, printed under the table")
    args = parser.parse_args(argv)

    try:
        with open(args.doc, encoding="utf-8") as handle:
            text = handle.read()
        if text.count(START) != 1 or text.count(END) != 1:
            raise TableError(f"{args.doc}: needs exactly one start and one end marker of the results table")
        body = "\n".join(table(args.build, args.name))
    except (TableError, OSError) as exc:
        print(f"ERROR: {exc}")
        return 1

    head, rest = text.split(START)
    _, tail = rest.split(END)
    with open(args.doc, "w", encoding="utf-8") as handle:
        handle.write(f"{head}{START}\n{body}\n{END}{tail}")
    print(f"wrote the results table into {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
