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


def range_folder(folder, errors_mv=None):
    errors_mv = errors_mv or {}
    rows = []
    for load in (-5e-6, -2.5e-6, -1e-6, 0.0, 1e-6, 2.5e-6, 5e-6):
        common = 0.9 + errors_mv.get(load, 0.0) / 1e3
        rows.append((load, common, common))
    write_table(folder / "cm_range.txt", ("load", "v(outp)", "v(outn)"), rows)
    (folder / "run.log").write_text(NEWTON_LOG)


@pytest.mark.parametrize("drawn, pushed", [(-19.5, 20.5), (20.5, -19.5)])
def test_cm_range_worst_in_both_orders(tmp_path, drawn, pushed):
    range_folder(tmp_path, {-5e-6: drawn, 5e-6: pushed})
    run = run_post("cm_range.py", tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures_of(run)
    assert result["worst_mv"] == pytest.approx(20.5)
    assert result["error_drawn_5ua_mv"] == pytest.approx(drawn)
    assert result["error_pushed_2p5ua_mv"] == pytest.approx(0)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_cm_range_fails_on_missing_or_garbled_input(tmp_path, damage):
    range_folder(tmp_path)
    path = tmp_path / "cm_range.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text("load v(outp) v(outn)\n-5e-06 0.9 nan\n")
    else:
        write_table(path, ("load", "v(outp)", "v(outn)"), [(0.0, 0.9, 0.9)])
    run = run_post("cm_range.py", tmp_path)
    assert run.returncode != 0
    assert run.stderr.startswith("cm_range.py:") and "cm_range.txt" in run.stderr
