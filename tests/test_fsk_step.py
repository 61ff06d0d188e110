import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "checks"))

import fsk_step as fs

SIZED = dict(C=fs.C_SIZED, R2=fs.R2_SIZED, C1=fs.C1_SIZED, fref=10e6)

# N and Kvco ten times the nominal keep Ip*Kvco/N, so the loop is the nominal
# one while the phase error stays a tenth as large. The band shrinks likewise
# to stay 5 % of the step.
SMALL = dict(SIZED, kvco=1e9, N=500, vd_start=0.0, band=1e-4)
SETTLING_TOLERANCE = 10e-9      # s
OVERSHOOT_TOLERANCE = 0.005     # of the step
CYCLES = 60
STEP_CYCLE = 10


def impulse_invariant_step(kvco, ip, C, R2, C1, fref, N, band, step=1):
    """cycle-averaged frequency of the impulse-invariant closed loop at N + step"""
    period = 1.0 / fref
    divide = N + step
    total = C + C1
    gain = ip * kvco / (divide * total)
    tz = R2 * C
    tp = R2 * C * C1 / total
    a, b, c, d = signal.tf2ss([gain * tz, gain], [tp, 1.0, 0.0, 0.0])
    ad, bd, cd, _, _ = signal.cont2discrete((a, b, c, d), period, method="impulse")

    # divider phase in VCO cycles against a ramp of one cycle per period
    state = np.zeros(ad.shape[0])
    phase = np.zeros(CYCLES + 1)
    for n in range(CYCLES + 1):
        phase[n] = (cd @ state).item()
        error = max(n - STEP_CYCLE, 0) - phase[n]
        state = ad @ state + bd[:, 0] * error
    frequencies = N * fref + step * fref * np.diff(phase)
    times = (np.arange(CYCLES) + 0.5) * period
    target = divide * fref
    outside = np.flatnonzero(np.abs(frequencies - target) > band * target)
    last = outside[-1]
    low, high = frequencies[last] - target, frequencies[last + 1] - target
    edge = math.copysign(band * target, low)
    settling = times[last] + (low - edge) / (low - high) * period - STEP_CYCLE * period
    overshoot = (frequencies.max() - target) / (step * fref)
    return frequencies, settling, overshoot


def run(ip=50e-6, **changes):
    arguments = dict(SMALL, ip=ip, step_time=STEP_CYCLE / 10e6, run_time=CYCLES / 10e6)
    arguments.update(changes)
    return fs.simulate(**arguments)


def test_small_step_matches_linear_loop():
    result = run()
    frequencies, settling, overshoot = impulse_invariant_step(ip=50e-6, **{
        k: SMALL[k] for k in ("kvco", "C", "R2", "C1", "fref", "N", "band")})
    assert result["locked"]
    assert result["settling"] == pytest.approx(settling, abs=SETTLING_TOLERANCE)
    assert result["overshoot"] == pytest.approx(overshoot, abs=OVERSHOOT_TOLERANCE)
    assert np.max(np.abs(result["frequencies"] - frequencies)) < OVERSHOOT_TOLERANCE * 10e6


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_tolerance_catches_gain_factor_of_two(factor):
    _, settling, overshoot = impulse_invariant_step(ip=50e-6, **{
        k: SMALL[k] for k in ("kvco", "C", "R2", "C1", "fref", "N", "band")})
    result = run(ip=50e-6 * factor)
    assert abs(result["settling"] - settling) > SETTLING_TOLERANCE
    assert abs(result["overshoot"] - overshoot) > OVERSHOOT_TOLERANCE


def test_swapped_pump_does_not_lock():
    assert run()["locked"]
    result = run(polarity=-1)
    assert not result["locked"]
    assert "ran away" in result["reason"]
    assert math.isnan(result["settling"])


@pytest.mark.parametrize("change", [
    dict(ip=-50e-6),
    dict(fref=0.0),
    dict(kvco=float("nan")),
    dict(N=50.5),
    dict(step=0),
    dict(C1="1.5p"),
    dict(reset_width=-1e-12),
    dict(polarity=0),
])
def test_bad_argument_raises(change):
    with pytest.raises(ValueError):
        run(**change)


def test_reset_pulse_cancels():
    plain = fs.simulate(60e6, fs.pump_current(7), N=50, vd_start=0.7, **SIZED)
    reset = fs.simulate(60e6, fs.pump_current(7), N=50, vd_start=0.7, reset_width=300e-12, **SIZED)
    assert reset["vd_peak"] == pytest.approx(plain["vd_peak"], abs=1e-9)
    assert reset["settling"] == pytest.approx(plain["settling"], abs=1e-12)


@pytest.mark.parametrize("values", [[0.2, 0.9, -0.4], [-0.4, 0.9, 0.2], [0.9, -0.4, 0.2]])
def test_extremes_in_any_order(values):
    assert fs.extremes(values) == (0.9, -0.4)


@pytest.mark.parametrize("current, across", [(50e-6, 3.0), (-50e-6, -3.0)])
def test_turning_point_inside_interval(current, across):
    loop = fs.Filter(fs.R2_SIZED, fs.C_SIZED, fs.C1_SIZED)
    span = 100e-9
    turn = loop.turning_point(across, 0.0, current, span)
    assert turn is not None and 0 < turn < span
    grid = np.linspace(0.0, span, 20001)
    trace = [loop.advance(across, 0.0, current, s)[0] for s in grid]
    found = loop.advance(across, 0.0, current, turn)[0]
    extreme = min(trace) if current > 0 else max(trace)
    assert found == pytest.approx(extreme, abs=1e-9)


@pytest.mark.parametrize("error, expected", [([3.0, -2.0, 0.5], 1.4), ([-3.0, 2.0, 0.5], 1.0 + 2.0 / 3.0)])
def test_settling_takes_last_exit(error, expected):
    assert fs.settling_time([0.0, 1.0, 2.0], error, 0.0, 1.0, 0.0) == pytest.approx(expected)


def test_settling_open_at_end():
    assert math.isnan(fs.settling_time([0.0, 1.0], [0.5, 2.0], 0.0, 1.0, 0.0))


def test_calibrated_codes():
    assert fs.calibrated_code(100e6) == 2
    assert fs.calibrated_code(60e6) == 7
    assert fs.calibrated_code(140e6) == 0
    with pytest.raises(ValueError):
        fs.calibrated_code(40e6)


def test_sized_filter_follows_the_tool():
    root = Path(__file__).resolve().parents[1]
    done = subprocess.run(["tclsh", "tests/values.tcl", "examples/fsk_transmitter.tcl"],
                          cwd=root, capture_output=True, text=True, check=True)
    values = dict(line.split(" ", 1) for line in done.stdout.splitlines())
    for name, value in (("C", fs.C_SIZED), ("R2", fs.R2_SIZED), ("C1", fs.C1_SIZED)):
        assert value == pytest.approx(float(values[f"filter.{name}"]), rel=1e-3), name
