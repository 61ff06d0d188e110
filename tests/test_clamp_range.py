import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))

import clamp_range
import spice

CLAMP_P = "@m.xdut.xcore.xclamp_p.msky130_fd_pr__pfet_01v8[id]"
CLAMP_N = "@m.xdut.xcore.xclamp_n.msky130_fd_pr__nfet_01v8[id]"


def clamp_currents(folder, offset):
    run_folder = folder / f"offset_{offset:+.2f}"
    spice.run(clamp_range.deck("tt", 27, 7, offset), run_folder)
    columns = spice.table(run_folder / "clamp.txt", ("v(xdut.xcore.dump)", CLAMP_P, CLAMP_N))
    return columns["v(xdut.xcore.dump)"][0], abs(columns[CLAMP_P][0]), abs(columns[CLAMP_N][0])


@pytest.mark.parametrize("offset", [-0.06, 0.06])
def test_clamp_carries_the_offset_in_the_right_sense(tmp_path, offset):
    # the clamp's pfet less its nfet makes up what the strong sinks take from both halves
    base = clamp_currents(tmp_path, 0.0)
    dump, pull_up, pull_down = clamp_currents(tmp_path, offset)
    expected = 2 * offset * 81.25e-6
    assert (pull_up - pull_down) - (base[1] - base[2]) == pytest.approx(expected, rel=0.05)
    assert (dump < base[0]) == (offset > 0)


def test_clamp_range_fails_without_the_kit(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    run = subprocess.run([sys.executable, str(ROOT / "checks" / "clamp_range.py"), "--folder", str(tmp_path)],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert "not found" in run.stderr
