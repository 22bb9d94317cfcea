"""Table rows of the model's cutoff against the channel's f3db, from a model bench log run with --loads."""

import re
import sys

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


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m model.loads LOG CORNER")
    try:
        with open(sys.argv[1]) as handle:
            print("\n".join(rows(handle.read(), sys.argv[2])))
    except (OSError, ValueError) as error:
        print(f"loads: {error}", file=sys.stderr)
        sys.exit(1)
