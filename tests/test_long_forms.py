import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from test_benches import NEWTON_LOG, figures_of, run_post, write_table  # noqa: E402

def clamp_folder(folder, dumps=None):
    dumps = dumps or {}
    for code in (0, 7):
        rows = [(share, dumps.get((code, share), 0.68 + share)) for share in (-0.06, -0.03, 0.0, 0.03, 0.06)]
        write_table(folder / f"clamp_{code}.txt", ("share", "dump"), rows)
    (folder / "run.log").write_text(NEWTON_LOG)


@pytest.mark.parametrize("low, high", [(0.45, 1.2), (1.2, 0.45)])
def test_clamp_least_and_greatest_in_both_orders(tmp_path, low, high):
    clamp_folder(tmp_path, {(0, 0.06): low, (7, -0.06): high})
    run = run_post("clamp.py", tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures_of(run)
    assert result["dump_least_v"] == pytest.approx(0.45)
    assert result["dump_greatest_v"] == pytest.approx(1.2)
    assert result["code0_dump_sinks_strong_6pct_v"] == pytest.approx(low)
    assert result["code7_dump_sinks_weak_6pct_v"] == pytest.approx(high)
    assert result["code7_dump_v"] == pytest.approx(0.68)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "extra"])
def test_clamp_fails_on_missing_or_garbled_input(tmp_path, damage):
    clamp_folder(tmp_path)
    path = tmp_path / "clamp_7.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text("share dump\n-0.06 0.7\n-0.03 zero\n")
    elif damage == "short":
        write_table(path, ("share", "dump"), [(-0.06, 0.7), (0.0, 0.68)])
    else:
        write_table(path, ("share", "dump"),
                    [(share, 0.68) for share in (-0.06, -0.03, 0.0, 0.03, 0.06, 0.09)])
    run = run_post("clamp.py", tmp_path)
    assert run.returncode != 0
    assert run.stderr.startswith("clamp.py:") and "clamp_7.txt" in run.stderr


LOADS = (-5e-6, -2.5e-6, -1e-6, 0.0, 1e-6, 2.5e-6, 5e-6)
RANGE_COLUMNS = ("load", "v-sweep", "v(outp)", "v(outn)")


def range_rows(errors_mv=None, loads=LOADS, differential=(-1.0, 0.0, 1.0)):
    """(load, Vd, v(outp), v(outn)) at a common mode of 0.9 V plus errors_mv[(load, vd)] in mV"""
    errors_mv = errors_mv or {}
    rows = []
    for load in loads:
        for vd in differential:
            common = 0.9 + errors_mv.get((load, vd), 0.0) / 1e3
            rows.append((load, vd, common + vd / 2, common - vd / 2))
    return rows


def range_folder(folder, errors_mv=None):
    write_table(folder / "cm_range.txt", RANGE_COLUMNS, range_rows(errors_mv))
    (folder / "run.log").write_text(NEWTON_LOG)


@pytest.mark.parametrize("drawn, pushed", [(-19.5, 20.5), (20.5, -19.5)])
def test_cm_range_worst_in_both_orders(tmp_path, drawn, pushed):
    range_folder(tmp_path, {(-5e-6, 0.0): drawn, (5e-6, 0.0): pushed})
    run = run_post("cm_range.py", tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures_of(run)
    assert result["worst_mv"] == pytest.approx(20.5)
    assert result["worst_load_ua"] == (-5 if abs(drawn) > abs(pushed) else 5)
    assert result["error_drawn_5ua_mv"] == pytest.approx(drawn)
    assert result["error_mv"] == pytest.approx(0)


@pytest.mark.parametrize("first, second", [(12.0, -15.0), (-15.0, 12.0)])
def test_cm_range_worst_over_vd_in_both_orders(tmp_path, first, second):
    range_folder(tmp_path, {(-5e-6, -1.0): first, (5e-6, 1.0): second, (0.0, 0.0): 3.0})
    run = run_post("cm_range.py", tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures_of(run)
    assert result["worst_mv"] == pytest.approx(15)
    expected = (-5, -1) if abs(first) > abs(second) else (5, 1)
    assert (result["worst_load_ua"], result["worst_vd"]) == pytest.approx(expected)
    assert result["error_drawn_5ua_vd_minus1_mv"] == pytest.approx(first)
    assert result["error_pushed_5ua_vd_plus1_mv"] == pytest.approx(second)
    assert result["error_mv"] == pytest.approx(3)
    assert len([name for name in result if name.startswith("error")]) == 21


@pytest.mark.parametrize("first, second", [(6.0, -7.0), (-7.0, 6.0)])
def test_cm_range_worst_at_the_partial_loads_in_both_orders(tmp_path, first, second):
    range_folder(tmp_path, {(-2.5e-6, 1.0): first, (1e-6, -1.0): second})
    run = run_post("cm_range.py", tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures_of(run)
    assert result["worst_mv"] == pytest.approx(7)
    expected = (-2.5, 1) if abs(first) > abs(second) else (1, -1)
    assert (result["worst_load_ua"], result["worst_vd"]) == pytest.approx(expected)
    assert result["error_drawn_2p5ua_vd_plus1_mv"] == pytest.approx(first)
    assert result["error_pushed_1ua_vd_minus1_mv"] == pytest.approx(second)


def test_cm_range_fails_without_the_partial_loads(tmp_path):
    # the form before the 1 and 2.5 uA loads returned
    write_table(tmp_path / "cm_range.txt", RANGE_COLUMNS, range_rows(loads=(-5e-6, 0.0, 5e-6)))
    (tmp_path / "run.log").write_text(NEWTON_LOG)
    run = run_post("cm_range.py", tmp_path)
    assert run.returncode != 0
    assert "no point at a load of -2.5 uA" in run.stderr


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "no_vd", "extra_vd", "twice", "swapped"])
def test_cm_range_fails_on_missing_or_garbled_input(tmp_path, damage):
    range_folder(tmp_path)
    path = tmp_path / "cm_range.txt"
    rows = range_rows()
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text("load v-sweep v(outp) v(outn)\n-5e-06 0 0.9 nan\n")
    elif damage == "short":
        write_table(path, RANGE_COLUMNS, range_rows(differential=(0.0,)))
    elif damage == "no_vd":
        # the form before the Vd column
        write_table(path, ("load", "v(outp)", "v(outn)"), [(load, 0.9, 0.9) for load in LOADS])
    elif damage == "extra_vd":
        write_table(path, RANGE_COLUMNS, rows + [(0.0, 0.5, 1.15, 0.65)])
    elif damage == "twice":
        write_table(path, RANGE_COLUMNS, rows + [rows[4]])
    else:
        write_table(path, RANGE_COLUMNS, [(load, vd, outn, outp) for load, vd, outp, outn in rows])
    run = run_post("cm_range.py", tmp_path)
    assert run.returncode != 0
    assert run.stderr.startswith("cm_range.py:") and "cm_range.txt" in run.stderr
    assert len(run.stderr.strip().splitlines()) == 1
