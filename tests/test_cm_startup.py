import math
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "checks"))

import characterise  # noqa: E402
import cm_startup  # noqa: E402
from test_benches import figures_of, run_post, write_table  # noqa: E402

STEP = 10e-9
RUN_LOG = ("newton op 1\nTotal iterations = 12\nnewton reset\nnewton op 1\nTotal iterations = 27\n"
           "newton reset\nnewton op 1\nTotal iterations = 48\n")

# window starts and ends of the two transients
STARTUP = (2e-6, 30e-6)
SLEW = (4e-6, 19e-6)


def settled(t):
    return 0.9


def ramp(t):
    return 0.9 * min(t / 2e-6, 1.0)


def write_wave(path, shape, end, step=STEP):
    count = round(end / step)
    write_table(path, ("time", "cm"), [(k * step, shape(k * step)) for k in range(count + 1)])


def bench_folder(folder, startup=ramp, slew=settled, step=STEP):
    write_wave(folder / "cm_startup.txt", startup, STARTUP[1], step)
    write_wave(folder / "cm_slew.txt", slew, SLEW[1], step)
    (folder / "run.log").write_text(RUN_LOG)


def run(folder):
    result = run_post("cm_startup.py", folder)
    assert result.returncode == 0, result.stderr
    return figures_of(result)


def test_settled_waveforms(tmp_path):
    bench_folder(tmp_path)
    result = run(tmp_path)
    assert result["startup_excursion_mv"] == pytest.approx(0, abs=1e-6)
    assert result["startup_recovery_us"] == 0
    assert result["startup_recovered"] == 1
    assert result["slew_excursion_mv"] == pytest.approx(0, abs=1e-6)
    assert result["slew_recovery_us"] == 0
    assert result["slew_recovered"] == 1
    assert (result["newton_first_op"], result["newton_per_point"], result["newton_stepping"]) == (12, 48, 0)


def late_bump(start, height):
    """50 mV high for 4 us from start, then 0.9 V but for a bump of height from start + 6 us to 7 us"""
    def shape(t):
        if t < start:
            return ramp(t)
        if t < start + 4e-6:
            return 0.95
        if start + 6e-6 <= t < start + 7e-6:
            return 0.9 + height
        return 0.9
    return shape


@pytest.mark.parametrize("part, start", [("startup", STARTUP[0]), ("slew", SLEW[0])])
@pytest.mark.parametrize("height, expected", [(19.9e-3, 4.0), (20.1e-3, 7.0), (-19.9e-3, 4.0), (-20.1e-3, 7.0)])
def test_recovery_at_the_band_edge(tmp_path, part, start, height, expected):
    bench_folder(tmp_path, **{part: late_bump(start, height)})
    result = run(tmp_path)
    assert result[f"{part}_recovery_us"] == pytest.approx(expected, abs=0.02)
    assert result[f"{part}_recovered"] == 1


@pytest.mark.parametrize("part, start, window", [("startup", STARTUP[0], 28.0), ("slew", SLEW[0], 15.0)])
@pytest.mark.parametrize("final", [19.9e-3, 20.1e-3, -20.1e-3])
def test_a_final_level_at_the_band_edge(tmp_path, part, start, window, final):
    bench_folder(tmp_path, **{part: lambda t: ramp(t) if t < start else 0.9 + final})
    result = run(tmp_path)
    if abs(final) < 20e-3:
        assert result[f"{part}_recovery_us"] == 0
        assert result[f"{part}_recovered"] == 1
    else:
        assert result[f"{part}_recovery_us"] == pytest.approx(window)
        assert result[f"{part}_recovery_us"] > 10
        assert result[f"{part}_recovered"] == 0
    assert result[f"{part}_final_mv"] == pytest.approx(final * 1e3)


def test_no_recovery_gives_the_window_and_a_flag(tmp_path):
    bench_folder(tmp_path, startup=lambda t: 1.25 if t > 2e-6 else ramp(t), slew=lambda t: 0.85 if t > 1e-6 else 0.9)
    result = run(tmp_path)
    assert result["startup_recovery_us"] == pytest.approx(28)
    assert result["startup_recovered"] == 0
    assert result["slew_recovery_us"] == pytest.approx(15)
    assert result["slew_recovered"] == 0


def two_excursions(start, first, second):
    def shape(t):
        if t < start:
            return ramp(t)
        if start + 1e-6 <= t < start + 1.5e-6:
            return 0.9 + first
        if start + 3e-6 <= t < start + 3.5e-6:
            return 0.9 + second
        return 0.9
    return shape


@pytest.mark.parametrize("part, start", [("startup", STARTUP[0]), ("slew", 1e-6)])
@pytest.mark.parametrize("first, second", [(0.3, -0.4), (-0.4, 0.3), (-0.3, 0.4), (0.4, -0.3)])
def test_excursion_is_the_larger_in_both_orders(tmp_path, part, start, first, second):
    bench_folder(tmp_path, **{part: two_excursions(start, first, second)})
    result = run(tmp_path)
    assert result[f"{part}_excursion_mv"] == pytest.approx(400)
    larger = first if abs(first) > abs(second) else second
    assert result[f"{part}_peak_v"] == pytest.approx(0.9 + larger)


@pytest.mark.parametrize("part, start", [("startup", STARTUP[0]), ("slew", 1e-6)])
def test_excursion_before_the_window_is_left_out(tmp_path, part, start):
    bench_folder(tmp_path, **{part: lambda t: 0.2 if start - 0.5e-6 <= t < start - 0.1e-6 else 0.9})
    result = run(tmp_path)
    assert result[f"{part}_excursion_mv"] == pytest.approx(0, abs=1e-6)


def test_slew_rest_level_before_up(tmp_path):
    bench_folder(tmp_path, slew=lambda t: 0.7 if t <= 1e-6 else 0.66)
    result = run(tmp_path)
    assert result["slew_rest_mv"] == pytest.approx(-200)
    assert result["slew_excursion_mv"] == pytest.approx(240)
    assert result["slew_recovered"] == 0


# A = 200 mV and tau = 1.5 us reach 20 mV after tau ln(A / 20 mV) = 1.5 us x ln 10 = 3.4539 us. On the
# 100 ns grid the crossing must be interpolated to come within 5 ns.
@pytest.mark.parametrize("step", [10e-9, 100e-9])
@pytest.mark.parametrize("part, start", [("startup", STARTUP[0]), ("slew", SLEW[0])])
def test_first_order_recovery_against_hand_calculation(tmp_path, part, start, step):
    amplitude, tau = 0.2, 1.5e-6
    bench_folder(tmp_path, step=step,
                 **{part: lambda t: ramp(t) if t < start else 0.9 + amplitude * math.exp(-(t - start) / tau)})
    result = run(tmp_path)
    assert result[f"{part}_recovery_us"] == pytest.approx(3.4539, abs=0.005)
    if part == "startup":
        assert result["startup_excursion_mv"] == pytest.approx(200)


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "no_time", "short", "late", "backwards"])
@pytest.mark.parametrize("name", ["cm_startup.txt", "cm_slew.txt"])
def test_a_missing_or_garbled_waveform_fails(tmp_path, damage, name):
    bench_folder(tmp_path)
    path = tmp_path / name
    end = STARTUP[1] if name == "cm_startup.txt" else SLEW[1]
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text("time cm\n0 0.9\n1e-08 0.9x\n")
    elif damage == "nan":
        path.write_text("time cm\n0 0.9\n1e-08 nan\n")
    elif damage == "no_time":
        path.write_text("t cm\n" + "".join(f"{k * 1e-6:e} 0.9\n" for k in range(41)))
    elif damage == "short":
        write_wave(path, settled, end - 1e-6)
    elif damage == "late":
        write_table(path, ("time", "cm"), [(5e-6, 0.9), (end, 0.9)])
    else:
        write_table(path, ("time", "cm"), [(0.0, 0.9), (2e-6, 0.9), (1e-6, 0.9), (end, 0.9)])
    result = run_post("cm_startup.py", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("cm_startup.py:") and name in result.stderr
    assert len(result.stderr.splitlines()) == 1


def test_a_missing_run_log_fails(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "run.log").unlink()
    result = run_post("cm_startup.py", tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith("cm_startup.py:") and "run.log" in result.stderr


def test_make_characterise_runs_and_tabulates_the_bench():
    config = tomllib.loads((ROOT / "signoff" / "characterise.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["cm_startup"]["deck"] == "benches/long/cm_startup.sp"
    assert benches["cm_startup"]["post"] == "python3 benches/cm_startup.py"
    long_benches = re.search(r"^LONG_BENCHES = (.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    assert "cm_startup" in long_benches
    assert ("cm_startup", config["name"]) in [(bench, name) for bench, name, _ in characterise.BENCHES]


def spice_seconds(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12}
    return float(text[:-1]) * scale[text[-1]]


def test_deck_times_match_the_post_script():
    deck = (ROOT / "benches" / "long" / "cm_startup.sp").read_text()
    stops = [spice_seconds(stop) for stop in re.findall(r"^tran \S+ (\S+)", deck, re.M)]
    assert stops == pytest.approx([cm_startup.SLEW_END, cm_startup.STARTUP_END])
    ramp_end = re.search(r"^vdd vdd 0 .* pwl\(0 \S+ (\S+) \{vdd\}\)", deck, re.M).group(1)
    assert spice_seconds(ramp_end) == pytest.approx(cm_startup.RAMP_END)
    delay, rise, fall, width = re.search(r"^vup up 0 .* pulse\(0 \S+ (\S+) (\S+) (\S+) (\S+)", deck, re.M).groups()
    assert spice_seconds(delay) == pytest.approx(cm_startup.UP_AT)
    assert spice_seconds(delay) + spice_seconds(rise) + spice_seconds(width) + spice_seconds(fall) \
        == pytest.approx(cm_startup.UP_RELEASED, abs=1e-9)
