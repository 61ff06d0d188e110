import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from benchdata import BenchError, newton  # noqa: E402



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
