import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
from benchdata import newton  # noqa: E402

# Piloop architecture, section Sign-off and CI: without gmin or source stepping
FIRST_OP = 150
PER_POINT = 20


def bench(name):
    """a bench deck on the committed netlists at tt"""
    title, body = spice.bench(name)
    return title + "\n" + spice.header("tt", 27) + ".param vdd=1.8\n" + spice.schematic() + body


@pytest.fixture(scope="module")
def mismatch_counts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("convergence")
    spice.run(bench("mismatch"), folder)
    return newton(folder / "run.log")


def test_mismatch_first_operating_point(mismatch_counts):
    assert mismatch_counts[0] <= FIRST_OP


def test_mismatch_sweeps_per_point(mismatch_counts):
    assert mismatch_counts[1] <= PER_POINT


def test_mismatch_needs_no_stepping(mismatch_counts):
    assert mismatch_counts[2] == 0
