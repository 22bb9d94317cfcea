"""Writes the README's table of results from the last whole signoff run.

Usage: python3 scripts/results_table.py [README.md]

It reads the row names from the configuration and its locked include, the figures from
build/signoff/ironshunt/spec/table.md and the verdict from build/signoff/ironshunt/report.json,
and replaces the text between the two result markers of the README.
"""

import json
import os
import sys
import time
import tomllib

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CONFIG = "signoff/ironshunt.toml"
RUN = os.path.join(ROOT, "build", "signoff", "ironshunt")
BEGIN = "<!-- results: begin, written by scripts/results_table.py -->"
END = "<!-- results: end -->"


def rows():
    named = []
    for path in (os.path.join(ROOT, CONFIG), os.path.join(ROOT, "signoff", "ironshunt.limits.toml")):
        with open(path, "rb") as handle:
            named += tomllib.load(handle).get("spec", [])
    return {row["about"]: row for row in named}


def table(by_about):
    with open(os.path.join(RUN, "spec", "table.md")) as handle:
        lines = [line for line in handle if line.startswith("|")][2:]
    with open(os.path.join(RUN, "report.json")) as handle:
        verdict = json.load(handle)["verdict"]
    stamp = time.strftime("%Y-%m-%d", time.gmtime(os.path.getmtime(os.path.join(RUN, "report.json"))))
    out = [f"Figures of `signoff run {CONFIG}` ({stamp}, verdict {verdict}); every figure below "
           "says in its Status whether it comes from the schematic or an extracted layout.", "",
           "| Row | Limit | Worst | Unit | Where | Status |", "|---|---|---|---|---|---|"]
    for line in lines:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        about, limit, worst, unit, where, _, _, status = cells
        if about not in by_about:
            raise SystemExit(f"row not in the configuration: {about}")
        name = by_about[about]["name"]
        out.append(f"| {name} | {limit} | {worst or 'none'} | {unit} | {where or '-'} | {status} |")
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
