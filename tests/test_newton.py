import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from benchdata import BenchError, newton  # noqa: E402

from test_benches import figures_of, run_post, write_table  # noqa: E402


def log(path, text):
    path.write_text(text)
    return path


FIRST = "Note: some other line\nnewton op 1\nTotal iterations = 14\n"


def test_counts_between_labels_and_resets(tmp_path):
    text = (FIRST + "newton reset\nnewton dc 3\nTotal iterations = 36\n"
            + "newton reset\nnewton op 1\nTotal iterations = 11\nnewton dc 11\nTotal iterations = 143\n")
    # 36 over 3 points, 11 for one, (143 - 11) over 11 points
    assert newton(log(tmp_path / "run.log", text)) == (14, 12.0, 0)


@pytest.mark.parametrize("first, second", [(30, 63), (63, 30)])
def test_worst_sweep_in_both_orders(tmp_path, first, second):
    text = (FIRST + f"newton reset\nnewton dc 3\nTotal iterations = {first}\n"
            + f"newton reset\nnewton dc 3\nTotal iterations = {second}\n")
    assert newton(log(tmp_path / "run.log", text))[1] == 21.0


def test_counts_without_a_reset_are_differences(tmp_path):
    text = FIRST + "newton dc 2\nTotal iterations = 54\n"
    assert newton(log(tmp_path / "run.log", text)) == (14, 20.0, 0)


def test_unlabelled_counts_are_not_read(tmp_path):
    text = "Total iterations = 500\nnewton reset\n" + FIRST
    assert newton(log(tmp_path / "run.log", text)) == (14, 0.0, 0)


def test_stepping_notes_are_counted(tmp_path):
    text = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" + FIRST
            + "Note: Starting source stepping\nnewton reset\nnewton op 1\nTotal iterations = 9\n")
    assert newton(log(tmp_path / "run.log", text)) == (14, 9.0, 2)


@pytest.mark.parametrize("text, message", [
    ("", "no iteration count of a first operating point"),
    ("newton op 1\n", "no iteration count after the label"),
    ("newton op 1\nnewton dc 3\nTotal iterations = 20\n", "no iteration count after the label on an earlier line"),
    ("newton sweep 3\nTotal iterations = 20\n", "not a newton label"),
    ("newton dc 0\nTotal iterations = 20\n", "not a newton label"),
    ("newton op 1\nTotal iterations = twelve\n", "not an iteration count"),
    ("newton dc 3\nTotal iterations = 20\n", "the first count is not of an operating point"),
    (FIRST + "newton dc 3\nTotal iterations = 10\n", "went back from 14 to 10"),
])
def test_garbled_logs_are_refused(tmp_path, text, message):
    with pytest.raises(BenchError, match=message):
        newton(log(tmp_path / "run.log", text))


def test_a_missing_log_is_refused(tmp_path):
    with pytest.raises(BenchError, match="No such file"):
        newton(tmp_path / "run.log")


# long-form post scripts

def clamp_folder(folder, dumps=None):
    dumps = dumps or {}
    for code in (0, 7):
        rows = [(share, dumps.get((code, share), 0.68 + share)) for share in (-0.06, -0.03, 0.0, 0.03, 0.06)]
        write_table(folder / f"clamp_{code}.txt", ("share", "dump"), rows)
    log(folder / "run.log", FIRST)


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
    log(folder / "run.log", FIRST)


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
