"""Arithmetic of checks/steering/compare.py on synthetic waveforms whose charge is known exactly"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks" / "steering"))

import compare

IDLE_P, IDLE_N = 1.0e-6, -1.5e-6
SOURCE, SINK = 80e-6, 78e-6


def corners(pulses):
    """corner points of the pwl pulses and the level at each, as the deck draws them"""
    time, level = [0.0], [0.0]
    for start, width in pulses:
        for t, v in ((start - compare.EDGE / 2, 0), (start + compare.EDGE / 2, 1.8),
                     (start + width - compare.EDGE / 2, 1.8), (start + width + compare.EDGE / 2, 0)):
            time.append(t)
            level.append(v)
    stop = pulses[-1][0] + compare.PERIOD
    filler = np.linspace(0, stop, 2001)
    grid = np.union1d(time + [stop], filler)
    return grid, np.interp(grid, time + [stop], level + [0.0])


def write(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def gain_folder(folder, gain_source, gain_sink, stop_early=0.0, drop_pulse=False):
    sweep = [float(out) for out in compare.OUTPUTS]
    write(folder / "idle.txt", ["v-sweep", "i(vp)", "i(vn)"], [sweep, [IDLE_P] * 3, [IDLE_N] * 3])
    write(folder / "up.txt", ["v-sweep", "i(vp)", "i(vn)"], [sweep, [IDLE_P + SOURCE] * 3, [IDLE_N - SINK] * 3])
    pulses = compare.GAIN_PULSES[:-1] if drop_pulse else compare.GAIN_PULSES
    time, level = corners(compare.GAIN_PULSES)
    if drop_pulse:
        last_start = compare.GAIN_PULSES[-1][0]
        level = np.where(time > last_start - compare.EDGE, 0.0, level)
    assert pulses
    on = level / 1.8
    # charge follows the pulse: gain times the DC current over the half-swing width
    into_outp = IDLE_P + gain_source * SOURCE * on
    into_outn = IDLE_N - gain_sink * SINK * on
    keep = time <= time[-1] - stop_early
    for out in compare.OUTPUTS:
        write(folder / f"pulse_{out}.txt", ["time", "v(up)", "i(vp)", "i(vn)"],
              [time[keep], level[keep], into_outp[keep], into_outn[keep]])


def test_pulse_gain_of_known_charge(tmp_path):
    gain_folder(tmp_path, 0.95, 1.06)
    currents, rows = compare.pulse_gains(str(tmp_path))
    assert currents["0.9"] == pytest.approx((SOURCE, SINK))
    assert len(rows) == len(compare.WIDTHS) * len(compare.OUTPUTS) * 2
    for width, out, side, gain in rows:
        assert gain == pytest.approx(0.95 if side == "outp" else 1.06, abs=1e-6)


def test_pulse_gain_fails_when_the_transient_ends_early(tmp_path):
    gain_folder(tmp_path, 1.0, 1.0, stop_early=2e-12)
    with pytest.raises(compare.Failure, match="ends at"):
        compare.pulse_gains(str(tmp_path))


def test_pulse_gain_fails_with_a_pulse_missing(tmp_path):
    gain_folder(tmp_path, 1.0, 1.0, drop_pulse=True)
    with pytest.raises(compare.Failure, match="pulses at"):
        compare.pulse_gains(str(tmp_path))


def test_pulse_gain_fails_on_a_garbled_line(tmp_path):
    gain_folder(tmp_path, 1.0, 1.0)
    path = tmp_path / "pulse_0.9.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(compare.Failure):
        compare.pulse_gains(str(tmp_path))


def test_pulse_gain_fails_on_a_missing_file(tmp_path):
    gain_folder(tmp_path, 1.0, 1.0)
    (tmp_path / "up.txt").unlink()
    with pytest.raises(compare.Failure):
        compare.pulse_gains(str(tmp_path))


@pytest.mark.parametrize("rows", [[(1e-9, "0.9", "outp", 0.90), (1e-9, "0.9", "outn", 1.05)],
                                  [(1e-9, "0.9", "outn", 1.05), (1e-9, "0.9", "outp", 0.90)]])
def test_farthest_from_one_in_both_orders(rows):
    assert compare.farthest_from_one(rows)[3] == 0.90


def test_farthest_from_one_above_one_in_both_orders():
    rows = [(1e-9, "0.45", "outp", 0.97), (1e-9, "1.35", "outn", 1.04)]
    assert compare.farthest_from_one(rows)[3] == 1.04
    assert compare.farthest_from_one(rows[::-1])[3] == 1.04


def test_farthest_from_one_of_nothing_fails():
    with pytest.raises(compare.Failure):
        compare.farthest_from_one([])


def step_folder(folder, current, stop_early=0.0):
    time, level = corners(compare.STEP_PULSES)
    on = level / 1.8
    # charge current x on into C1 across the outputs, half of vd on each side
    dt = np.diff(time, prepend=0.0)
    vd = np.cumsum(current * 0.5 * (on + np.concatenate(([0.0], on[:-1]))) * dt) / compare.C1
    keep = time <= time[-1] - stop_early
    write(folder / "step.txt", ["time", "v(up)", "v(outp)", "v(outn)"],
          [time[keep], level[keep], 0.9 + vd[keep] / 2, 0.9 - vd[keep] / 2])


def test_vd_step_of_known_charge(tmp_path):
    step_folder(tmp_path, 80e-6)
    rows = compare.vd_steps(str(tmp_path), 80e-6)
    ideal = 80e-6 * 1e-9 / compare.C1
    assert len(rows) == len(compare.STEP_PULSES)
    for k, (before, swing, step, late, expected) in enumerate(rows):
        assert expected == pytest.approx(ideal, rel=1e-6)
        assert step == pytest.approx(ideal, rel=1e-3)
        assert late == pytest.approx(ideal, rel=1e-3)
        assert swing == pytest.approx(ideal, rel=1e-3)
        assert before == pytest.approx(k * ideal, rel=1e-3, abs=1e-9)


def test_vd_step_keeps_the_sense_of_the_charge(tmp_path):
    step_folder(tmp_path, -80e-6)
    rows = compare.vd_steps(str(tmp_path), 80e-6)
    assert all(step < 0 for _, _, step, _, _ in rows)
    assert all(swing > 0 for _, swing, _, _, _ in rows)


def test_vd_step_fails_when_the_transient_ends_early(tmp_path):
    step_folder(tmp_path, 80e-6, stop_early=2e-12)
    with pytest.raises(compare.Failure, match="ends at"):
        compare.vd_steps(str(tmp_path), 80e-6)


def test_vd_step_fails_on_wrong_columns(tmp_path):
    step_folder(tmp_path, 80e-6)
    path = tmp_path / "step.txt"
    text = path.read_text().replace("v(outn)", "v(out)", 1)
    path.write_text(text)
    with pytest.raises(compare.Failure, match="expected the columns"):
        compare.vd_steps(str(tmp_path), 80e-6)
