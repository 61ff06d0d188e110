import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mismatch
import trim
from benchdata import BenchError, read_columns

NOMINAL = [(6 + code) * 6.25e-6 for code in range(8)]


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_post(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures_of(run):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in run.stdout.splitlines() if " = " in line)}


# wrdata files

def test_read_columns_garbled_line_names_file_and_line(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("v-sweep i(vp)\n0.4 1e-5\n0.5 one\n")
    with pytest.raises(BenchError, match=r"table.txt:3: not a number"):
        read_columns(path, ("i(vp)",))


def test_read_columns_short_line_and_missing_column(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("v-sweep i(vp)\n0.4\n")
    with pytest.raises(BenchError, match=r"table.txt:2: 1 fields"):
        read_columns(path, ("i(vp)",))
    with pytest.raises(BenchError, match=r"no column i\(vn\)"):
        read_columns(path, ("i(vn)",))


def test_read_columns_missing_file_and_nan(tmp_path):
    with pytest.raises(BenchError, match="No such file"):
        read_columns(tmp_path / "absent.txt", ("i(vp)",))
    path = tmp_path / "table.txt"
    path.write_text("v-sweep i(vp)\n0.4 nan\n")
    with pytest.raises(BenchError, match="not finite"):
        read_columns(path, ("i(vp)",))


# trim figures

def test_trim_ideal_table():
    result = trim.figures(NOMINAL)
    assert result["monotonic"] == 1
    assert result["step_error_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["ip0_ua"] == pytest.approx(37.5)
    assert result["lsb_ua"] == pytest.approx(6.25)


def test_trim_first_step_of_the_review():
    # Ip(1) of 46.56 uA is 0.45 LSB high on the first step (DR-5), the end points stay
    table = list(NOMINAL)
    table[1] = 46.5625e-6
    result = trim.figures(table)
    assert result["first_step_error_lsb"] == pytest.approx(0.45, abs=1e-9)
    assert result["step_error_lsb"] == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("excess, expected", [(0.49, 0.49), (0.51, 0.51)])
def test_trim_step_either_side_of_half_an_lsb(excess, expected):
    table = list(NOMINAL)
    for code in range(4, 8):
        table[code] += excess * 6.25e-6
    for code in range(5, 8):
        table[code] -= excess * 6.25e-6
    result = trim.figures(table)
    assert result["step_error_lsb"] == pytest.approx(expected, abs=1e-9)
    assert result["worst_step"] in (3, 4)


@pytest.mark.parametrize("first, second", [(0.2, 0.35), (0.35, 0.2)])
def test_trim_picks_the_larger_step_error_in_both_orders(first, second):
    table = list(NOMINAL)
    table[2] += first * 6.25e-6
    table[5] += second * 6.25e-6
    result = trim.figures(table)
    assert result["step_error_lsb"] == pytest.approx(max(first, second), abs=1e-9)
    assert result["worst_step"] in ((1, 2) if first > second else (4, 5))


def test_trim_falling_step_is_not_monotonic():
    table = list(NOMINAL)
    table[3] = table[2] - 0.1e-6
    assert trim.figures(table)["monotonic"] == 0


def test_trim_refuses_wrong_tables():
    with pytest.raises(BenchError, match="expected 8 codes"):
        trim.figures(NOMINAL[:7])
    with pytest.raises(BenchError, match="does not rise"):
        trim.figures(list(reversed(NOMINAL)))


NEWTON_LOG = "newton op 1\nTotal iterations = 14\nnewton reset\nnewton dc 3\nTotal iterations = 36\n"


def trim_files(folder, currents, leak=2e-9):
    header = ("ibias", "i(vp)", "i(vn)")
    (folder / "run.log").write_text(NEWTON_LOG)
    for code, current in enumerate(currents):
        write_table(folder / f"trim_idle_{code}.txt", header, [(0.6, leak, -leak)])
        write_table(folder / f"trim_up_{code}.txt", header, [(0.6, leak + current, -leak - current)])
        write_table(folder / f"trim_dn_{code}.txt", header, [(0.6, leak - current, -leak + current)])


def test_trim_post_reads_the_bench_files(tmp_path):
    trim_files(tmp_path, NOMINAL)
    run = run_post("trim.py", tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures_of(run)
    assert result["monotonic"] == 1
    assert result["ip7_ua"] == pytest.approx(81.25, rel=1e-6)


def test_trim_post_fails_on_a_missing_code_or_a_dead_source(tmp_path):
    trim_files(tmp_path, NOMINAL)
    (tmp_path / "trim_dn_4.txt").unlink()
    run = run_post("trim.py", tmp_path)
    assert run.returncode != 0 and "trim_dn_4.txt" in run.stderr
    trim_files(tmp_path, NOMINAL)
    header = ("ibias", "i(vp)", "i(vn)")
    write_table(tmp_path / "trim_up_2.txt", header, [(0.6, 2e-9, -2e-9 - NOMINAL[2])])
    run = run_post("trim.py", tmp_path)
    assert run.returncode != 0 and "no current" in run.stderr


# up/down mismatch

SWEEP = [round(0.4 + 0.1 * k, 1) for k in range(11)]


def test_mismatch_hand_value():
    currents = {"outp up": [100e-6] * 11, "outp dn": [97e-6] * 11,
                "outn up": [80e-6] * 11, "outn dn": [80e-6] * 11}
    value, side, voltage = mismatch.mismatch(SWEEP, currents)
    assert value == pytest.approx(3 / 98.5 * 100)
    assert side == "outp"


@pytest.mark.parametrize("high", ["outp", "outn"])
def test_mismatch_picks_the_worse_output_in_both_orders(high):
    low = "outn" if high == "outp" else "outp"
    currents = {f"{high} up": [100e-6] * 11, f"{high} dn": [98e-6] * 11,
                f"{low} up": [100e-6] * 11, f"{low} dn": [99e-6] * 11}
    currents[f"{high} dn"][3] = 96e-6
    value, side, voltage = mismatch.mismatch(SWEEP, currents)
    assert side == high
    assert value == pytest.approx(4 / 98 * 100)
    assert voltage == pytest.approx(SWEEP[3] if high == "outp" else 1.8 - SWEEP[3])


def mismatch_files(folder, up=81e-6, dn=80e-6, leak=3e-9, dump=0.7, codes=(0, 2, 7),
                   dump_name="v(xdut.xcore.dump)"):
    header = ("v-sweep", "i(vp)", "i(vn)", dump_name)
    for code in codes:
        idle = [(v, leak, -leak, dump) for v in SWEEP]
        # up: outp gets the up source, outn loses the down sink; dn: the reverse
        steered_up = [(v, leak + up, -leak - dn, dump + 0.01) for v in SWEEP]
        steered_dn = [(v, leak - dn, -leak + up, dump - 0.01) for v in SWEEP]
        write_table(folder / f"mismatch_idle_{code}.txt", header, idle)
        write_table(folder / f"mismatch_up_{code}.txt", header, steered_up)
        write_table(folder / f"mismatch_dn_{code}.txt", header, steered_dn)


@pytest.mark.parametrize("dump_name", ["v(xdut.xcore.dump)", "v(xdut.xcore_dump)"])
def test_source_currents_signs_and_idle(tmp_path, dump_name):
    mismatch_files(tmp_path, dump_name=dump_name)
    sweep, currents, dump, dump_idle = mismatch.source_currents(tmp_path, 7)
    assert currents["outp up"][0] == pytest.approx(81e-6)
    assert currents["outp dn"][0] == pytest.approx(80e-6)
    assert currents["outn up"][0] == pytest.approx(81e-6)
    assert currents["outn dn"][0] == pytest.approx(80e-6)
    assert max(dump) == pytest.approx(0.71)


def test_source_currents_refuse_a_reversed_source(tmp_path):
    mismatch_files(tmp_path, up=-81e-6)
    with pytest.raises(BenchError, match="no current"):
        mismatch.source_currents(tmp_path, 7)


# pulse gain arithmetic

def pump_wave(widths, current, start=2e-9, period=100e-9, step=25e-12, extra=0.0, leak=1e-9):
    """v(up) pulses with 50 ps edges and the charge into each output as the bench's integrators
    give it (volts on 1 pF); the pump current follows v(up), with a triangle of extra times the
    current over the first 100 ps after the rise, over a constant leak"""
    time, up, source, sink = [], [], [], []
    stop = start + period * len(widths)
    charge = [0.0, 0.0]
    for n in range(int(round(stop / step)) + 1):
        t = n * step
        k = min(max(int((t - start + 1e-9) // period), 0), len(widths) - 1)
        rise = start + k * period
        fall = rise + widths[k]
        v = 0.0
        if rise - 25e-12 <= t < rise + 25e-12:
            v = 0.9 + 1.8 * (t - rise) / 50e-12
        elif rise + 25e-12 <= t < fall - 25e-12:
            v = 1.8
        elif fall - 25e-12 <= t < fall + 25e-12:
            v = 0.9 - 1.8 * (t - fall) / 50e-12
        v = min(max(v, 0.0), 1.8)
        bump = extra * max(0.0, 1 - abs(t - rise - 50e-12) / 50e-12)
        i = current * v / 1.8 * (1 + bump)
        if time:
            charge[0] += (leak + i + source_current) / 2 * step
            charge[1] += (-leak - i + sink_current) / 2 * step
        source_current, sink_current = leak + i, -leak - i
        time.append(t)
        up.append(v)
        source.append(charge[0] / 1e-12)
        sink.append(charge[1] / 1e-12)
    return time, up, source, sink


WIDTHS = (0.3e-9, 0.25e-9, 0.35e-9, 0.95e-9, 1.05e-9, 2.95e-9, 3.05e-9)
COLUMNS = ("time", "v(up)", "v(charge_p)", "v(charge_n)")


def pulse_file(path, widths=WIDTHS, **options):
    time, up, source, sink = pump_wave(widths, **options)
    write_table(path, COLUMNS, list(zip(time, up, source, sink)))


def test_charge_of_a_ramp_less_its_drift():
    # 1 pA of drift and 10 fC from 2 to 3 ns
    time = [0.0, 2e-9, 3e-9, 10e-9]
    integral = [0.0, 2e-21, 10e-15 + 3e-21, 10e-15 + 10e-21]
    assert mismatch.charge(time, integral, 1e-9, 9e-9, 0.0) == pytest.approx(10e-15, rel=1e-9)


def test_pulse_gain_of_an_ideal_pump_is_one(tmp_path):
    pulse_file(tmp_path / "pulse.txt", current=80e-6)
    gains = mismatch.pulse_gains(tmp_path / "pulse.txt", 80e-6, 80e-6)
    assert [width for width, _, _ in gains] == [0.3e-9, 1e-9, 3e-9]
    for width, source, sink in gains:
        assert source == pytest.approx(1, abs=0.002)
        assert sink == pytest.approx(1, abs=0.002)


def test_pulse_gain_ignores_a_fixed_charge_per_pulse(tmp_path):
    pulse_file(tmp_path / "pulse.txt", current=80e-6, extra=1.0)
    for width, source, sink in mismatch.pulse_gains(tmp_path / "pulse.txt", 80e-6, 80e-6):
        assert source == pytest.approx(1, abs=0.002)


def test_pulse_gain_of_a_pump_twice_its_dc_current_is_two(tmp_path):
    pulse_file(tmp_path / "pulse.txt", current=160e-6)
    for width, source, sink in mismatch.pulse_gains(tmp_path / "pulse.txt", 80e-6, 80e-6):
        assert source == pytest.approx(2, abs=0.004)
        assert sink == pytest.approx(2, abs=0.004)


def test_pulse_gain_refuses_a_wrong_pulse_count(tmp_path):
    pulse_file(tmp_path / "pulse.txt", widths=WIDTHS[:6], current=80e-6)
    with pytest.raises(BenchError, match="6 up pulses"):
        mismatch.pulse_gains(tmp_path / "pulse.txt", 80e-6, 80e-6)


def test_pulse_gain_refuses_widths_that_do_not_straddle(tmp_path):
    pulse_file(tmp_path / "pulse.txt", widths=(0.3e-9, 0.35e-9, 0.45e-9) + WIDTHS[3:], current=80e-6)
    with pytest.raises(BenchError, match="do not straddle 0.3 ns"):
        mismatch.pulse_gains(tmp_path / "pulse.txt", 80e-6, 80e-6)


# the whole post script

def bench_folder(folder, mode="long", gain_current=None):
    mismatch_files(folder)
    (folder / "mismatch_mode.txt").write_text(mode + "\n")
    (folder / "run.log").write_text(NEWTON_LOG)
    if mode == "long":
        for code in (0, 7):
            for out in ("0.45", "0.9", "1.35"):
                pulse_file(folder / f"mismatch_pulse_{code}_{out}.txt", current=gain_current or 80.5e-6)


def test_mismatch_post_long(tmp_path):
    bench_folder(tmp_path)
    run = run_post("mismatch.py", tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures_of(run)
    assert result["worst_pct"] == pytest.approx(1 / 80.5 * 100, rel=1e-5)
    assert result["dump_v"] == pytest.approx(0.7)
    assert result["dump_max_v"] == pytest.approx(0.71)
    # the source delivers 81 uA in DC and 80.5 uA in the pulses, the sink 80 uA in DC
    assert result["pulse_gain"] == pytest.approx(80.5 / 80, rel=3e-3)


def test_mismatch_post_short_needs_no_pulses_and_no_code_2(tmp_path):
    bench_folder(tmp_path, mode="short")
    for state in ("idle", "up", "dn"):
        (tmp_path / f"mismatch_{state}_2.txt").unlink()
    run = run_post("mismatch.py", tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures_of(run)
    assert "pulse_gain" not in result and "worst_pct" in result
    assert (result["newton_first_op"], result["newton_per_point"], result["newton_stepping"]) == (14, 12, 0)


@pytest.mark.parametrize("damage", ["mode", "pulse", "dc", "garbled_mode", "log"])
def test_mismatch_post_fails_on_missing_or_garbled_input(tmp_path, damage):
    bench_folder(tmp_path)
    if damage == "log":
        (tmp_path / "run.log").write_text("newton op 1\n")
    elif damage == "mode":
        (tmp_path / "mismatch_mode.txt").unlink()
    elif damage == "pulse":
        (tmp_path / "mismatch_pulse_7_1.35.txt").unlink()
    elif damage == "dc":
        (tmp_path / "mismatch_up_2.txt").write_text("v-sweep i(vp) i(vn) v(xdut.xcore.dump)\n0.4 1e-5\n")
    else:
        (tmp_path / "mismatch_mode.txt").write_text("corners\n")
    run = run_post("mismatch.py", tmp_path)
    assert run.returncode != 0
    assert run.stderr.startswith("mismatch.py:")
