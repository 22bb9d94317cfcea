import os
import re
import shlex
import tomllib

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)\w*", text.lower())
    if not match:
        raise ValueError(f"not a time: {text}")
    return float(match[1]) * SCALE[match[2]]


def benches():
    with open(os.path.join(ROOT, "signoff", "ironshunt.toml"), "rb") as handle:
        return [bench for bench in tomllib.load(handle)["bench"] if "--end" in bench.get("post", "")]


def test_some_benches_give_an_end_time():
    assert {bench["name"] for bench in benches()} >= {"step", "function", "startup", "bias"}


@pytest.mark.parametrize("bench", benches(), ids=lambda bench: bench["name"])
def test_post_end_time_is_the_tran_stop_time_of_its_deck(bench):
    words = shlex.split(bench["post"])
    end = float(words[words.index("--end") + 1])
    deck = open(os.path.join(ROOT, bench["deck"])).read()
    stops = [seconds(stop) for stop in re.findall(r"(?im)^\s*\.?tran\s+\S+\s+(\S+)", deck)]
    assert len(stops) == 1
    assert end == pytest.approx(stops[0], rel=1e-9)
