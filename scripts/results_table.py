"""Writes the README's table of results from the last whole signoff run.

Usage: python3 scripts/results_table.py [README.md]

It reads the row names from the configuration and its locked include, the figures from
build/signoff/ironshunt/spec/table.md, the verdict from build/signoff/ironshunt/report.json and
the commit and run time that `make signoff` wrote to build/signoff/ironshunt/run.json, and
replaces the text between the two result markers of the README.
"""

import glob
import json
import os
import re
import sys
import time
import tomllib

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CONFIG = "signoff/ironshunt.toml"
RUN = os.path.join(ROOT, "build", "signoff", "ironshunt")
TABLE = "build/signoff/ironshunt/spec/table.md"
BEGIN = "<!-- results: begin, written by scripts/results_table.py -->"
END = "<!-- results: end -->"
EXTRACTED = re.compile(r"^\* (\S+), extracted by Magic$", re.M)
MODEL_BENCHES = ("model",)


def rows():
    named = []
    for path in (os.path.join(ROOT, CONFIG), os.path.join(ROOT, "signoff", "ironshunt.limits.toml")):
        with open(path, "rb") as handle:
            named += tomllib.load(handle).get("spec", [])
    by_about = {row["about"]: row for row in named}
    if len(by_about) != len(named):
        raise SystemExit("two rows share one about text, so the table cannot tell them apart")
    return by_about


def extracted_cells(paths):
    """The cells that these netlists hold as Magic extracted them, by the header that signoff gives each."""
    found = set()
    for path in paths:
        with open(path) as handle:
            found.update(EXTRACTED.findall(handle.read()))
    return sorted(found)


def drawn_benches(spec):
    """Each bench of a run's spec folder whose decks simulated a drawn cell, with those cells."""
    holding = {}
    for bench in sorted(os.listdir(spec)):
        if cells := extracted_cells(glob.glob(os.path.join(spec, bench, "*", "cells.spice"))):
            holding[bench] = cells
    return holding


def bench_status(bench, status, holding):
    """signoff calls a run 'on the schematic' while any of its cells is one; name the extracted ones,
    and say where the figure comes from the DVCC model rather than from a simulated netlist."""
    if bench in holding and " on the schematic" in status:
        drawn = " and ".join(name.replace("ironshunt_", "") for name in holding[bench])
        status = status.replace(" on the schematic", f" on the extracted {drawn} core, the rest on the schematic")
    if bench in MODEL_BENCHES:
        status = status.replace(" on the ", " by the DVCC model, from block benches on the ", 1)
    return status


def split(line):
    """Cells of a table line; signoff writes a | inside a cell as \\|."""
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]


def run_record():
    try:
        with open(os.path.join(RUN, "run.json")) as handle:
            record = json.load(handle)
        commit, dirty, seconds = record["commit"], record["dirty"], int(record["seconds"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"no commit and run time of the run ({error}); run it with make signoff") from None
    if not commit or dirty not in (True, False) or seconds < 0:
        raise SystemExit("run.json holds no proper commit and run time")
    return commit, dirty, seconds


def table(by_about):
    holding = drawn_benches(os.path.join(RUN, "spec"))
    with open(os.path.join(RUN, "spec", "table.md")) as handle:
        lines = [line for line in handle if line.startswith("|")][2:]
    with open(os.path.join(RUN, "report.json")) as handle:
        verdict = json.load(handle)["verdict"]
    commit, dirty, seconds = run_record()
    stamp = time.strftime("%Y-%m-%d", time.gmtime(os.path.getmtime(os.path.join(RUN, "report.json"))))
    source = f"commit {commit[:12]}" + " with uncommitted changes" * dirty
    out = [f"Figures of `signoff run {CONFIG}` on {source} ({stamp}, {seconds // 60} min {seconds % 60} s, "
           f"verdict {verdict}); every figure below says in its Status whether it comes from the "
           "schematic or from the extracted layout of a drawn cell, as the netlists of that run hold them, "
           "and whether the DVCC model made it. "
           "The full table, with the least and greatest value of "
           f"each row, is `{TABLE}` after that run.", "",
           "| Row | Limit | Worst | Unit | Where | Status |", "|---|---|---|---|---|---|"]
    for line in lines:
        cells = split(line)
        if len(cells) != 8:
            raise SystemExit(f"a line of {TABLE} has {len(cells)} cells, not 8: {line.strip()}")
        about, limit, worst, unit, where, _, _, status = cells
        if about not in by_about:
            raise SystemExit(f"row not in the configuration: {about}")
        name = by_about[about]["name"]
        bench = by_about[about]["figure"].split(".")[0]
        kept = glob.glob(os.path.join(RUN, "spec", bench, "*", "cells.spice"))
        if " on the schematic" in status and not kept:
            raise SystemExit(f"the run kept no netlist of bench {bench}, so row {name} cannot say what it ran on")
        status = bench_status(bench, status, holding)
        out.append(f"| {name} | {limit} | {worst or 'none'} | {unit} | {where or '-'} | {status} |")
    if missing := [row["name"] for about, row in by_about.items() if about not in
                   {split(line)[0] for line in lines}]:
        raise SystemExit(f"{TABLE} lacks the rows {', '.join(missing)}")
    return "\n".join(out)


def main(argv):
    readme = argv[1] if len(argv) > 1 else os.path.join(ROOT, "README.md")
    with open(readme) as handle:
        text = handle.read()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{readme} has no result markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(readme, "w") as handle:
        handle.write(head + BEGIN + "\n" + table(rows()) + "\n" + END + tail)


if __name__ == "__main__":
    main(sys.argv)
