import json
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossings_table  # noqa: E402
import results_table  # noqa: E402

CROSSINGS = os.path.join(ROOT, "runs", "crossings.toml")


# results table of the README

def signoff_run(folder, rows, record=None, extracted=("gain",)):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    by_about = results_table.rows()
    for about in rows:
        bench = by_about[about]["figure"].split(".")[0]
        (spec / bench / "tt").mkdir(parents=True, exist_ok=True)
        header = "* ironshunt_sense, extracted by Magic\n" if bench in extracted else ""
        (spec / bench / "tt" / "cells.spice").write_text(f"* The cells of bench {bench}\n{header}.subckt x a\n.ends\n")
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    for index, about in enumerate(rows):
        escaped = about.replace("|", "\\|")
        lines.append(f"| {escaped} | at most {index + 1} | {index / 10:g} | us | tt | 0 | {index / 10:g} | "
                     "met on the schematic |")
    (spec / "table.md").write_text("\n".join(lines) + "\n")
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    if record is not None:
        (folder / "run.json").write_text(json.dumps(record))


def readme(folder):
    path = folder / "README.md"
    path.write_text(f"# ironshunt\n\n{results_table.BEGIN}\nold\n{results_table.END}\n\n## Set-up\n")
    return path


RECORD = {"commit": "0123456789abcdef0123456789abcdef01234567", "dirty": False, "seconds": 130}


def test_results_table_names_the_commit_time_and_full_table(tmp_path, monkeypatch):
    by_about = results_table.rows()
    signoff_run(tmp_path / "run", list(by_about), RECORD)
    monkeypatch.setattr(results_table, "RUN", str(tmp_path / "run"))
    path = readme(tmp_path)
    results_table.main(["results_table.py", str(path)])
    text = path.read_text()
    assert "on commit 0123456789ab (" in text and "with uncommitted changes" not in text
    assert "2 min 10 s, verdict OPEN" in text
    assert "`build/signoff/ironshunt/spec/table.md`" in text
    assert "| settling | at most" in text and "| gain_mismatch | at most" in text
    assert text.endswith("## Set-up\n") and "\nold\n" not in text


def test_results_table_says_when_the_tree_was_dirty(tmp_path, monkeypatch):
    signoff_run(tmp_path / "run", list(results_table.rows()), RECORD | {"dirty": True})
    monkeypatch.setattr(results_table, "RUN", str(tmp_path / "run"))
    path = readme(tmp_path)
    results_table.main(["results_table.py", str(path)])
    assert "on commit 0123456789ab with uncommitted changes (" in path.read_text()


@pytest.mark.parametrize("record, rows", [(None, None), ({"commit": "abc"}, None), (RECORD, -1)])
def test_results_table_refuses_a_short_record(tmp_path, monkeypatch, record, rows):
    abouts = list(results_table.rows())
    signoff_run(tmp_path / "run", abouts[:rows] if rows else abouts, record)
    monkeypatch.setattr(results_table, "RUN", str(tmp_path / "run"))
    with pytest.raises(SystemExit):
        results_table.main(["results_table.py", str(readme(tmp_path))])


def test_results_table_refuses_a_garbled_line(tmp_path, monkeypatch):
    signoff_run(tmp_path / "run", list(results_table.rows()), RECORD)
    with open(tmp_path / "run" / "spec" / "table.md", "a") as handle:
        handle.write("| half a row | at most 1 |\n")
    monkeypatch.setattr(results_table, "RUN", str(tmp_path / "run"))
    with pytest.raises(SystemExit):
        results_table.main(["results_table.py", str(readme(tmp_path))])


# crossings record

STEP_LOG = """step ss_hot_low: settle_small_us=0.61..0.64, overshoot_pct=1.2..2.9, settle_us=0.55..0.6
row settling, met on the schematic: 0.6 us (at most 1) at ss_hot_low; 2 values from 0.55 to 0.6
row overshoot, missed on the schematic: 2.9 % (at most 1) at ss_hot_low; 4 values from 1.2 to 2.9, 4 outside
Not a sign-off. Schematic of ironshunt_bias, ironshunt_filter; runs in build/signoff/crossings.sim.step/spec
"""
BIAS_LOG = """bias ss_hot_low: startup_us=1.2..1.3
row bias_startup, met on the schematic: 1.3 us (at most 20) at ss_hot_low; 2 values from 1.2 to 1.3
Not a sign-off. Schematic of ironshunt_bias; runs in build/signoff/crossings.sim.bias/spec
"""
BLOCK_LOG = """sense_dc ss_hot_low: gain_vv=8.01..8.02, rx_ohm=2.9..3.1
Not a sign-off. Schematic of ironshunt_sense; runs in build/signoff/crossings.sim.sense_dc/spec
"""
BROKEN_LOG = """ac ss_hot_low: the measure f3db found nothing, and other figures rest on it; see run.log
row bandwidth, not measured on the schematic: 1 of 1 runs gave no value
Not a sign-off. Schematic of ironshunt_bias, ironshunt_sense, ironshunt_filter; runs in build/signoff/crossings.sim.ac/spec
"""


def crossing_record(folder, logs, statuses=None, commit="0123abcd\n", extracted=("step",)):
    (folder / "commit").write_text(commit)
    (folder / "started").write_text("1000\n")
    (folder / "ended").write_text("1600\n")
    (folder / "corners").write_text("ss_hot_low\n")
    (folder / "benches").write_text(" ".join(logs) + "\n")
    (folder / "ss_hot_low").mkdir()
    for bench, log in logs.items():
        (folder / "ss_hot_low" / f"{bench}.log").write_text(log)
        (folder / "ss_hot_low" / f"{bench}.status").write_text(f"{(statuses or {}).get(bench, 0)}\n")
        if "\nrow " in log:
            (folder / "ss_hot_low" / f"{bench}.csv").write_text("row,where,value,unit,netlist\n")
            header = "* ironshunt_sense, extracted by Magic\n" if bench in extracted else ""
            (folder / "ss_hot_low" / f"{bench}.cells").write_text(header)


def test_crossings_table_keeps_each_row_as_printed(tmp_path):
    crossing_record(tmp_path, {"step": STEP_LOG, "bias": BIAS_LOG, "sense_dc": BLOCK_LOG}, {"step": 1})
    text, broken = crossings_table.document(str(tmp_path), CROSSINGS)
    assert broken == []
    assert "| bias_startup | met on the schematic | 1.3 us" in text
    assert "generated by `scripts/crossings_table.py`" in text
    assert "on commit 0123abcd, and took 10 minutes" in text
    assert "| overshoot | missed on the extracted sense core, the rest on the schematic | 2.9 % (at most 1) at " \
           "ss_hot_low; 4 values from 1.2 to 2.9, 4 outside |" in text
    assert "| settling | met on the extracted sense core, the rest on the schematic | 0.6 us (at most 1) at " \
           "ss_hot_low;" in text
    assert "A row whose bench holds a drawn cell ran on that cell's extracted netlist" in text
    assert "sense_dc ss_hot_low: gain_vv=8.01..8.02, rx_ohm=2.9..3.1" in text
    assert "Crossings not run in this record: ss_hot_high, ff_cold_low" in text


def test_crossings_table_names_uncommitted_changes(tmp_path):
    crossing_record(tmp_path, {"sense_dc": BLOCK_LOG}, commit="0123abcd\nscripts/post.py\n")
    text, _ = crossings_table.document(str(tmp_path), CROSSINGS)
    assert "on commit 0123abcd, with uncommitted changes to scripts/post.py" in text


def test_crossings_table_lists_a_bench_that_could_not_run(tmp_path):
    crossing_record(tmp_path, {"ac": BROKEN_LOG, "sense_dc": BLOCK_LOG}, {"ac": 1, "sense_dc": 1})
    text, broken = crossings_table.document(str(tmp_path), CROSSINGS)
    assert broken == ["ac at ss_hot_low", "sense_dc at ss_hot_low"]
    assert "Benches that signoff could not run: ac at ss_hot_low, sense_dc at ss_hot_low." in text


@pytest.mark.parametrize("damage", ["log", "status", "csv", "cells", "unfinished", "garbled", "commit"])
def test_crossings_table_refuses_a_damaged_record(tmp_path, damage):
    crossing_record(tmp_path, {"step": STEP_LOG}, {"step": 1})
    base = tmp_path / "ss_hot_low" / "step"
    if damage in ("log", "status", "csv", "cells"):
        (base.parent / f"step.{damage}").unlink()
    elif damage == "unfinished":
        (base.parent / "step.log").write_text(STEP_LOG.rsplit("Not a sign-off", 1)[0])
    elif damage == "garbled":
        (base.parent / "step.log").write_text(STEP_LOG.replace("row settling, met", "row settling met"))
    else:
        (tmp_path / "commit").write_text("")
    with pytest.raises(crossings_table.RecordError):
        crossings_table.document(str(tmp_path), CROSSINGS)


def test_results_table_reads_an_escaped_bar_inside_a_cell():
    assert results_table.split(r"| a \| b | at most 1 | c |") == ["a | b", "at most 1", "c"]


def test_results_table_names_the_extracted_core_where_the_run_simulated_it(tmp_path, monkeypatch):
    signoff_run(tmp_path / "run", list(results_table.rows()), RECORD, extracted=("gain", "headroom"))
    monkeypatch.setattr(results_table, "RUN", str(tmp_path / "run"))
    path = readme(tmp_path)
    results_table.main(["results_table.py", str(path)])
    lines = {line.split(" | ")[0][2:]: line for line in path.read_text().splitlines() if line.startswith("| ")}
    assert lines["gain_mismatch"].endswith("| met on the extracted sense core, the rest on the schematic |")
    assert lines["headroom"].endswith("| met on the extracted sense core, the rest on the schematic |")
    assert lines["bias_startup"].endswith("| met on the schematic |")
    assert lines["bandwidth"].endswith("| met on the schematic |")


def test_results_table_names_the_model_for_its_rows(tmp_path, monkeypatch):
    signoff_run(tmp_path / "run", list(results_table.rows()), RECORD, extracted=("model",))
    monkeypatch.setattr(results_table, "RUN", str(tmp_path / "run"))
    path = readme(tmp_path)
    results_table.main(["results_table.py", str(path)])
    lines = {line.split(" | ")[0][2:]: line for line in path.read_text().splitlines() if line.startswith("| ")}
    expected = "| met by the DVCC model, from block benches on the extracted sense core, the rest on the schematic |"
    assert lines["model_gain_range"].endswith(expected)
    assert lines["model_cutoff"].endswith(expected)
    assert lines["gain"].endswith("| met on the schematic |")


def test_results_table_refuses_a_row_whose_run_kept_no_netlist(tmp_path, monkeypatch):
    signoff_run(tmp_path / "run", list(results_table.rows()), RECORD)
    (tmp_path / "run" / "spec" / "ac" / "tt" / "cells.spice").unlink()
    monkeypatch.setattr(results_table, "RUN", str(tmp_path / "run"))
    with pytest.raises(SystemExit):
        results_table.main(["results_table.py", str(readme(tmp_path))])
