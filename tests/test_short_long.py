import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))

import short_long  # noqa: E402

CONFIG = """\
[[spec]]
name = "updown_mismatch"
figure = "mismatch.worst_pct"
max = 3

[[spec]]
name = "trim_monotonic"
figure = "trim.monotonic"
min = 1

[[spec]]
name = "cm_range"
figure = "cm.range_error_mv"
max = 20
"""

CORNERS = ("tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold")


def values(path, rows):
    """a values.csv of rows (row, where, value)"""
    lines = ["row,where,value,unit,netlist"] + [f'{row},"{where}",{value},%,layout' for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, short_rows, long_rows):
    config = tmp_path / "limits.toml"
    config.write_text(CONFIG)
    short = values(tmp_path / "short.csv", short_rows)
    long = values(tmp_path / "long.csv", long_rows)
    return short_long.main([str(short), str(long), "--config", str(config)])


def mismatch(values_by_corner):
    return [("updown_mismatch", corner, value) for corner, value in zip(CORNERS, values_by_corner)]


@pytest.mark.parametrize("short, long, result", [
    (1.0, 1.299, 0), (1.0, 1.301, 1),
    (1.301, 1.0, 1), (1.299, 1.0, 0),
])
def test_a_tenth_of_the_limit_in_both_orders(tmp_path, short, long, result):
    # the limit is 3 %, so a tenth is 0.3 percentage points
    assert run(tmp_path, mismatch([short, 1, 1, 1, 1]), mismatch([long, 1, 1, 1, 1])) == result


def test_a_minimum_row_scales_with_its_minimum(tmp_path):
    rows = [("trim_monotonic", "tt", 1)]
    assert run(tmp_path, rows, [("trim_monotonic", "tt", 1)]) == 0
    assert run(tmp_path, rows, [("trim_monotonic", "tt", 0)]) == 1


def test_samples_are_left_out(tmp_path):
    short = mismatch([1] * 5) + [("updown_mismatch", "tt, 3sigma of 30 samples", 2.0)]
    long = mismatch([1] * 5) + [("updown_mismatch", "tt, 3sigma of 30 samples", 3.0)]
    assert run(tmp_path, short, long) == 0


@pytest.mark.parametrize("short_corners, long_corners", [(CORNERS[:4], CORNERS), (CORNERS, CORNERS[1:])])
def test_a_corner_missing_from_either_form_fails(tmp_path, capsys, short_corners, long_corners):
    short = [("updown_mismatch", corner, 1) for corner in short_corners]
    long = [("updown_mismatch", corner, 1) for corner in long_corners]
    assert run(tmp_path, short, long) == 1
    assert "only in the" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["one", "nan", ""])
def test_a_garbled_value_fails(tmp_path, capsys, value):
    assert run(tmp_path, mismatch([1] * 5), mismatch([1, 1, value, 1, 1])) == 1
    assert "long.csv:4:" in capsys.readouterr().err


def test_a_row_of_one_form_only_is_left_out(tmp_path, capsys):
    short = mismatch([1] * 5) + [("mismatch_newton_op", corner, 15) for corner in CORNERS]
    assert run(tmp_path, short, mismatch([1] * 5)) == 0
    assert "mismatch_newton_op: judged by one form only" in capsys.readouterr().out


def test_a_row_without_a_limit_fails(tmp_path, capsys):
    rows = [("ripple", "tt", 1)]
    assert run(tmp_path, rows, rows) == 1
    assert "no limit" in capsys.readouterr().err


def test_a_missing_file_or_header_fails(tmp_path, capsys):
    config = tmp_path / "limits.toml"
    config.write_text(CONFIG)
    short = values(tmp_path / "short.csv", mismatch([1] * 5))
    assert short_long.main([str(short), str(tmp_path / "absent.csv"), "--config", str(config)]) == 1
    (tmp_path / "long.csv").write_text("corner,figure\ntt,1\n")
    assert short_long.main([str(short), str(tmp_path / "long.csv"), "--config", str(config)]) == 1
    assert "no row, where and value columns" in capsys.readouterr().err


def test_a_corner_twice_fails(tmp_path):
    assert run(tmp_path, mismatch([1] * 5) + [("updown_mismatch", "tt", 1)], mismatch([1] * 5)) == 1


@pytest.mark.parametrize("short, long, result", [(15, 16.99, 0), (15, 17.01, 1), (17.01, 15, 1), (16.99, 15, 0)])
def test_cm_range_of_the_cm_bench_against_the_long_cm_range_bench(tmp_path, short, long, result):
    # the short cm bench's values.csv holds every cm row, the long cm_range bench's only cm_range
    short_rows = [("cm_range", corner, short if corner == "tt" else 15) for corner in CORNERS]
    short_rows += [("cm_error", corner, 3) for corner in CORNERS]
    long_rows = [("cm_range", corner, long if corner == "tt" else 15) for corner in CORNERS]
    assert run(tmp_path, short_rows, long_rows) == result


def test_cm_range_rows_of_both_configurations():
    # the row of each form reads its own bench, under one name and one limit
    rows = {}
    for name in ("chargepump.toml", "characterise.toml"):
        specs = tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
        rows[name] = [spec for spec in specs if spec["name"] == "cm_range"]
    assert [spec["figure"] for spec in rows["chargepump.toml"]] == ["cm.range_error_mv"]
    assert [spec["figure"] for spec in rows["characterise.toml"]] == ["cm_range.worst_mv"]
    assert rows["chargepump.toml"][0]["max"] == rows["characterise.toml"][0]["max"]
    configs = [ROOT / "signoff" / "chargepump.limits.toml", ROOT / "signoff" / "chargepump.toml"]
    assert short_long.limits(configs)["cm_range"] == (None, 20)
