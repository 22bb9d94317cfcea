"""Table rows of the model's cutoff against the channel's f3db, from a model bench log run with --loads."""

import re
import sys
import time

from model import distributions

LINE = re.compile(r"^(cutoff|f3db|cutoff_error)(?:_(\d+(?:\.\d+)?)pf)?_(mhz|pct) = ([-+0-9.eE]+)$")


def rows(text, corner, default_pf=2.0):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        load = float(match[2]) if match[2] else default_pf
        key = (load, match[1])
        if key in found:
            raise ValueError(f"{match[1]} at {load:g} pF is printed twice")
        found[key] = float(match[4])
    loads = sorted({load for load, _ in found})
    if not loads:
        raise ValueError("the log holds no cutoff")
    out = []
    for load in loads:
        try:
            cutoff, f3db, error = (found[(load, name)] for name in ("cutoff", "f3db", "cutoff_error"))
        except KeyError as missing:
            raise ValueError(f"the log lacks {missing.args[0][1]} at {load:g} pF") from None
        out.append(f"| {corner} | {load:g} | {cutoff:.4f} | {f3db:.4f} | {error:.3f} |")
    return out


def main(argv):
    """python3 -m model.loads REPORT CORNER=COMMAND_LOG ..."""
    if len(argv) < 3 or not all("=" in item for item in argv[2:]):
        raise SystemExit("usage: python3 -m model.loads REPORT CORNER=COMMAND_LOG ...")
    head, dirty = distributions.commit(ignore=(argv[1],))
    out = ["# The model's cutoff against the channel's f3db at 0, 2 and 4 pF on OUT", "",
           f"Written by `make model-loads` from `signoff sim runs/model_loads.toml model_loads` on commit "
           f"{head[:12]}{' with local changes' if dirty else ''}, {time.strftime('%Y-%m-%d', time.gmtime())}; "
           "the model from its block benches and the channel on transistors, both with the extracted sense "
           "core and the bias and filter schematics.", "",
           "| Corner | OUT load (pF) | Model cutoff (MHz) | Channel f3db (MHz) | Difference (%) |",
           "|---|---|---|---|---|"]
    for item in argv[2:]:
        corner, path = item.split("=", 1)
        with open(path) as handle:
            out += rows(handle.read(), corner)
    with open(argv[1], "w") as handle:
        handle.write("\n".join(out) + "\n")
    print("\n".join(out))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError, distributions.DistributionError) as error:
        print(f"loads: {error}", file=sys.stderr)
        sys.exit(1)
