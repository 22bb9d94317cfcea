import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import offset_seeds  # noqa: E402

HASH = "0123456789abcdef0123456789abcdef01234567"


def write_set(folder, name, low, high):
    lines = ["common_mode_v,offset_mv,gain_vv"]
    lines += [f"0.8,{value},8.0" for value in low] + [f"1.1,{value},8.0" for value in high]
    (folder / f"{name}.csv").write_text("\n".join(lines) + "\n")


@pytest.fixture
def record(tmp_path):
    commit = tmp_path / HASH[:12]
    commit.mkdir()
    (commit / "commit").write_text(f"{HASH} clean\n")
    return commit


def test_a_set_reads_its_known_figure(record):
    # mean 1 and sample sigma 1 at 0.8 V, so abs(mean) + 3 sigma is 4; 1.1 V is narrower
    write_set(record, "default", [0.0, 1.0, 2.0], [0.1, 0.2, 0.3])
    found = offset_seeds.sets(str(record))
    assert offset_seeds.figure(found["default"]) == pytest.approx(4.0)
    assert found["default"][0.8][1] == 3


@pytest.mark.parametrize("low, high", [([0.0, 1.0, 2.0], [-3.0, -2.0, -1.0]),
                                       ([-3.0, -2.0, -1.0], [0.0, 1.0, 2.0])])
def test_the_figure_is_the_worse_common_mode_in_either_order(record, low, high):
    write_set(record, "default", low, high)
    assert offset_seeds.figure(offset_seeds.sets(str(record))["default"]) == pytest.approx(5.0)


def test_the_report_orders_the_sets_and_counts_the_misses(record, tmp_path):
    write_set(record, "2", [0.0, 0.1, 0.2], [0.0, 0.1, 0.2])
    write_set(record, "default", [0.0, 1.0, 2.0], [0.1, 0.2, 0.3])
    write_set(record, "1", [0.0, 0.2, 0.4], [0.0, 0.1, 0.2])
    text = offset_seeds.report(str(tmp_path))
    rows = [line.split(" | ")[1] for line in text.splitlines() if line.startswith(f"| {HASH[:12]}")]
    assert rows == ["default", "1", "2", "all 3, pooled"]
    assert "from 0.400 to 4.000 mV over 3 sets and misses 2.0 mV in 1 of them" in text
    assert "the default set reads 4.000 mV" in text and "(clean)" in text


def test_the_pooled_figure_takes_every_set_as_one_draw(record, tmp_path):
    write_set(record, "default", [0.0, 1.0, 2.0], [0.0, 0.0, 0.0])
    write_set(record, "1", [3.0, 4.0, 5.0], [1.0, 1.0, 1.0])
    pool = offset_seeds.pooled(offset_seeds.sets(str(record)))
    values = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    mean = sum(values) / 6
    sigma = (sum((value - mean) ** 2 for value in values) / 5) ** 0.5
    assert pool[0.8][1] == 6 and pool[0.8][0]["bound"] == pytest.approx(mean + 3 * sigma)
    assert pool[1.1][0]["bound"] == pytest.approx(0.5 + 3 * (0.3) ** 0.5)
    text = offset_seeds.report(str(tmp_path))
    assert f"| {HASH[:12]} | all 2, pooled | +2.500 |" in text
    assert (f"All 2 sets pooled (6 samples at each common mode) read {mean + 3 * sigma:.3f} mV at 0.8 V and "
            f"{0.5 + 3 * 0.3 ** 0.5:.3f} mV at 1.1 V") in text


def test_a_record_without_the_default_set_is_refused(record, tmp_path):
    write_set(record, "1", [0.0, 1.0, 2.0], [0.1, 0.2, 0.3])
    with pytest.raises(offset_seeds.SeedError, match="default"):
        offset_seeds.report(str(tmp_path))


def test_a_set_missing_a_common_mode_is_refused(record):
    (record / "default.csv").write_text("common_mode_v,offset_mv,gain_vv\n0.8,0.1,8\n0.8,0.2,8\n")
    with pytest.raises(offset_seeds.SeedError, match="common modes"):
        offset_seeds.sets(str(record))


def test_a_garbled_set_is_refused(record):
    (record / "default.csv").write_text("common_mode_v,offset_mv,gain_vv\n0.8,0.1,8\n1.1,abc,8\n")
    with pytest.raises(offset_seeds.distributions.DistributionError):
        offset_seeds.sets(str(record))


@pytest.mark.parametrize("text", ["", HASH, f"{HASH} dirty", f"{HASH[:12]} clean"])
def test_a_garbled_or_missing_commit_is_refused(record, tmp_path, text):
    write_set(record, "default", [0.0, 1.0, 2.0], [0.1, 0.2, 0.3])
    (record / "commit").write_text(text)
    with pytest.raises(offset_seeds.SeedError):
        offset_seeds.report(str(tmp_path))
    (record / "commit").unlink()
    with pytest.raises(offset_seeds.SeedError):
        offset_seeds.report(str(tmp_path))
