import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "benches"))

import cm  # noqa: E402
import cm_loop  # noqa: E402
import spice  # noqa: E402
from benchdata import read_columns  # noqa: E402

# the 20 fC kicks move the loop away from its quiescent point, which the small-signal .ac
# cannot see, so the two agree only within a factor of 1.45; a factor of 2 either way must
# still fail
FACTOR = 1.45


def agree(a, b):
    return abs(math.log(a / b)) <= math.log(FACTOR)


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cm_ringing")
    corner = cm_loop.corners()["tt"]
    title, body = spice.bench("cm", "benches/long")
    spice.run(f"{title}\n{cm_loop.header(*corner)}.param vdd=1.8\n{spice.schematic()}{body}", folder / "transient")
    wave = read_columns(folder / "transient" / "cm_ringing.txt", ("time", "cm"))
    transient = cm.ringing(wave["time"], wave["cm"])[0]

    parts = []
    for low in (True, False):
        sub = folder / ("ac_low" if low else "ac_high")
        spice.run(cm_loop.ringing_deck(corner, low), sub)
        parts.append(cm_loop.read_complex(sub / "z.txt", "z"))
    upper = parts[1][0] > parts[0][0][-1]
    frequency = numpy.concatenate([parts[0][0], parts[1][0][upper]])
    impedance = numpy.concatenate([parts[0][1], parts[1][1][upper]])
    predicted = cm_loop.predicted_ringing(frequency, impedance)
    print(f"tt, schematic: ringing_pct {transient:.2f} % from the long form of the cm bench, {predicted:.2f} % from the .ac impedance")
    return transient, predicted


def test_bench_ringing_against_the_ac_prediction(both):
    transient, predicted = both
    assert predicted > 0
    assert agree(transient, predicted)


def test_tolerance_catches_a_factor_of_two(both):
    transient, predicted = both
    assert not agree(2 * transient, predicted)
    assert not agree(0.5 * transient, predicted)
