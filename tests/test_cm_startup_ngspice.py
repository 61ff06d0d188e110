import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "benches"))

import cm_loop  # noqa: E402
import cm_startup  # noqa: E402
import spice  # noqa: E402

# Piloop architecture, section Common-mode feedback, and the slewing case of DR-15: the common
# mode must come back within 20 mV of 0.9 V within 10 us of the ramp's end or of up's release
LIMIT_US = 10


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cm_startup")
    title, body = spice.bench("cm_startup", "benches/long")
    spice.run(f"{title}\n{cm_loop.header(*cm_loop.corners()['tt'])}.param vdd=1.8\n{spice.schematic()}{body}", folder)
    figures = cm_startup.figures(str(folder))
    print(", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    return figures


@pytest.mark.parametrize("case", ["startup", "slew"])
def test_recovery_within_10_us(found, case):
    assert found[f"{case}_recovered"] == 1
    assert found[f"{case}_recovery_us"] <= LIMIT_US
