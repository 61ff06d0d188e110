import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cm
import supply
from benchdata import BenchError

from test_benches import NEWTON_LOG, figures_of, run_post, write_table  # noqa: E402

STATES = ("idle", "up", "dn", "both")
DC_COLUMNS = ("v-sweep", "v(outp)", "v(outn)", "i(vd)")


def assert_fails(run, script, text):
    assert run.returncode != 0
    assert run.stderr.startswith(f"{script}:")
    assert len(run.stderr.strip().splitlines()) == 1
    assert text in run.stderr


# common-mode operating points

def cm_files(folder, offsets=None, leak=2e-9, vds=(-1.0, 0.0, 1.0)):
    """the points of codes 2 and 7 at a common mode of 0.9 V plus offsets[(state, code, vd)] in V;
    i(vd) is leak at idle, code 7, Vd = 0 and the sense resistors' current elsewhere"""
    offsets = offsets or {}
    for code in (2, 7):
        for state in STATES:
            rows = []
            for vd in vds:
                common = 0.9 + offsets.get((state, code, vd), 0.0)
                current = leak if (state, code, vd) == ("idle", 7, 0.0) else 1e-9 + vd / 60e6
                rows.append((vd, common + vd / 2, common - vd / 2, current))
            write_table(folder / f"cm_{state}_{code}.txt", DC_COLUMNS, rows)


def all_points(folder):
    return {(state, code): cm.points(folder, state, code) for code in (2, 7) for state in STATES}


@pytest.mark.parametrize("offset", [19.99e-3, 20.01e-3, -19.99e-3, -20.01e-3])
def test_error_either_side_of_20_mv(tmp_path, offset):
    cm_files(tmp_path, {("up", 7, 1.0): offset, ("dn", 2, 0.0): offset / 2})
    error, state, code, vd = cm.worst_error(all_points(tmp_path))
    assert error == pytest.approx(abs(offset) * 1e3, abs=1e-6)
    assert (state, code, vd) == ("up", 7, 1.0)


@pytest.mark.parametrize("first, second", [(12e-3, -15e-3), (-15e-3, 12e-3)])
def test_error_picks_the_larger_in_both_orders(tmp_path, first, second):
    cm_files(tmp_path, {("dn", 2, -1.0): first, ("both", 7, 1.0): second})
    error, state, code, vd = cm.worst_error(all_points(tmp_path))
    assert error == pytest.approx(15, abs=1e-6)
    assert (state, code, vd) == (("dn", 2, -1.0) if abs(first) > abs(second) else ("both", 7, 1.0))


def test_points_refuse_a_missing_point(tmp_path):
    cm_files(tmp_path)
    rows = [(-1.0, 0.4, 1.4, 1e-9), (0.0, 0.9, 0.9, 1e-9)]
    write_table(tmp_path / "cm_dn_2.txt", DC_COLUMNS, rows)
    with pytest.raises(BenchError, match=r"cm_dn_2.txt: no point at Vd = 1 V"):
        cm.points(tmp_path, "dn", 2)


def test_points_refuse_an_unexpected_point(tmp_path):
    cm_files(tmp_path)
    rows = [(-1.0, 0.4, 1.4, 1e-9), (0.0, 0.9, 0.9, 1e-9), (0.5, 1.15, 0.65, 1e-9), (1.0, 1.4, 0.4, 1e-9)]
    write_table(tmp_path / "cm_up_7.txt", DC_COLUMNS, rows)
    with pytest.raises(BenchError, match=r"unexpected point at Vd = 0.5 V"):
        cm.points(tmp_path, "up", 7)


def test_points_refuse_outputs_that_do_not_hold_vd(tmp_path):
    # v(outp) and v(outn) swapped
    cm_files(tmp_path)
    rows = [(-1.0, 1.4, 0.4, 1e-9), (0.0, 0.9, 0.9, 1e-9), (1.0, 0.4, 1.4, 1e-9)]
    write_table(tmp_path / "cm_idle_2.txt", DC_COLUMNS, rows)
    with pytest.raises(BenchError, match=r"v\(outp\) - v\(outn\) is 1.0000 V at Vd = -1 V"):
        cm.points(tmp_path, "idle", 2)


@pytest.mark.parametrize("current, refused", [(0.49e-3, False), (0.51e-3, True), (-0.49e-3, False), (-0.51e-3, True)])
def test_points_refuse_a_current_past_any_in_the_block(tmp_path, current, refused):
    # the false solutions found in the cm bench carry about 1 mA through the floating source
    cm_files(tmp_path)
    rows = [(-1.0, 0.4, 1.4, 1e-9), (0.0, 0.9, 0.9, 1e-9), (1.0, 1.4, 0.4, current)]
    write_table(tmp_path / "cm_both_2.txt", DC_COLUMNS, rows)
    if refused:
        with pytest.raises(BenchError, match=r"cm_both_2.txt: i\(vd\) is -?0.51 mA at Vd = 1 V"):
            cm.points(tmp_path, "both", 2)
    else:
        assert cm.points(tmp_path, "both", 2)[1.0][2] == current


def test_cm_post_fails_on_a_false_solution(tmp_path):
    # a point of the CI run of 98c47cb, sample 16, pump up, code 7
    cm_folder(tmp_path)
    rows = [(-1.0, 0.3972, 1.3972, 80.9e-6), (0.0, 0.8991, 0.8991, 80.7e-6), (1.0, 2.4009, 1.4009, -1.028e-3)]
    write_table(tmp_path / "cm_up_7.txt", DC_COLUMNS, rows)
    assert_fails(run_post("cm.py", tmp_path), "cm.py", "cm_up_7.txt: i(vd) is -1.028 mA at Vd = 1 V")


# ringing

def second_order(zeta, excursion=9e-3, level=0.9, fn=1e6, step=2e-9, stop=20.6e-6):
    """common mode after a charge step that decays as one minus the unit step response of a
    second-order system, whose undershoot is exp(-pi zeta / sqrt(1 - zeta^2)) of the step"""
    wn = 2 * math.pi * fn
    root = math.sqrt(1 - zeta ** 2)
    time, common = [], []
    for n in range(int(round(stop / step)) + 1):
        t = round(n * step, 15)
        after = t - cm.PULSE_AT
        value = level
        if after > 0:
            value += excursion * math.exp(-zeta * wn * after) * (math.cos(wn * root * after)
                                                                 + zeta / root * math.sin(wn * root * after))
        time.append(t)
        common.append(value)
    return time, common


def first_order(excursion=9e-3, level=0.9, final=0.0, tau=0.5e-6, step=5e-9, stop=20.6e-6):
    """a step of excursion that decays to final times the excursion, never below the level"""
    time, common = [], []
    for n in range(int(round(stop / step)) + 1):
        t = round(n * step, 15)
        after = t - cm.PULSE_AT
        value = level
        if after > 0:
            value += excursion * (final + (1 - final) * math.exp(-after / tau))
        time.append(t)
        common.append(value)
    return time, common


def piecewise(level, steps):
    """a flat level up to the pulse, then (time after the pulse, value above the level) pairs"""
    time = [0.0, cm.PULSE_AT] + [cm.PULSE_AT + after for after, _ in steps]
    common = [level, level] + [level + value for _, value in steps]
    return time, common


UNDERSHOOT_20 = -math.log(0.2) / math.sqrt(math.pi ** 2 + math.log(0.2) ** 2)


@pytest.mark.parametrize("zeta", [0.3, 0.7, UNDERSHOOT_20 - 0.002, UNDERSHOOT_20 + 0.002])
def test_ringing_of_a_second_order_response(zeta):
    time, common = second_order(zeta)
    percent, excursion, undershoot = cm.ringing(time, common)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert percent == pytest.approx(expected, rel=1e-3)
    assert excursion == pytest.approx(9e-3, rel=1e-3)
    if zeta < UNDERSHOOT_20:
        assert percent > 20
    elif zeta > UNDERSHOOT_20:
        assert percent < 20


def test_ringing_hand_numbers():
    # 8 mV up, 1.2 mV below the level, back at the level
    time, common = piecewise(0.9, [(1e-9, 8e-3), (0.3e-6, 2e-3), (0.6e-6, -1.2e-3), (1e-6, 0.0), (20.1e-6, 0.0)])
    percent, excursion, undershoot = cm.ringing(time, common)
    assert percent == pytest.approx(15, abs=1e-9)
    assert undershoot == pytest.approx(1.2e-3, abs=1e-12)


@pytest.mark.parametrize("first, second", [(-3e-3, -1e-3), (-1e-3, -3e-3)])
def test_ringing_takes_the_deeper_undershoot_in_both_orders(first, second):
    time, common = piecewise(0.9, [(1e-9, 10e-3), (1e-6, first), (2e-6, 0.5e-3), (3e-6, second),
                                   (4e-6, 0.0), (20.1e-6, 0.0)])
    assert cm.ringing(time, common)[0] == pytest.approx(30, abs=1e-9)


def test_ringing_is_zero_without_undershoot():
    time, common = first_order()
    assert cm.ringing(time, common)[0] == 0


@pytest.mark.parametrize("final, settled", [(0.099, True), (0.101, False)])
def test_ringing_either_side_of_the_settling_bound(final, settled):
    time, common = first_order(final=final)
    if settled:
        assert cm.ringing(time, common)[0] == 0
    else:
        with pytest.raises(BenchError, match="unsettled"):
            cm.ringing(time, common)


@pytest.mark.parametrize("excursion, found", [(0.99e-3, False), (1.01e-3, True)])
def test_ringing_either_side_of_the_least_excursion(excursion, found):
    time, common = second_order(0.7, excursion=excursion)
    if found:
        assert cm.ringing(time, common)[1] == pytest.approx(excursion, rel=1e-3)
    else:
        with pytest.raises(BenchError, match="no excursion"):
            cm.ringing(time, common)


@pytest.mark.parametrize("wave", ["flat", "downward"])
def test_ringing_refuses_no_excursion(wave):
    time, common = second_order(0.7, excursion=0.0 if wave == "flat" else -9e-3)
    with pytest.raises(BenchError, match="no excursion"):
        cm.ringing(time, common)


def test_ringing_refuses_a_short_transient():
    time, common = second_order(0.7, stop=15e-6)
    with pytest.raises(BenchError, match="ends at 15 us, before 20.5 us"):
        cm.ringing(time, common)


@pytest.mark.parametrize("stop, accepted", [(5.49e-6, False), (5.5e-6, True)])
def test_short_form_window_of_5_us(stop, accepted):
    time, common = second_order(0.7, stop=stop)
    if accepted:
        assert cm.ringing(time, common, length=cm.SHORT_SETTLE_TIME)[0] > 0
    else:
        with pytest.raises(BenchError, match="before 5.5 us"):
            cm.ringing(time, common, length=cm.SHORT_SETTLE_TIME)


# the whole cm post script

RANGE_COLUMNS = ("load", "v-sweep", "v(outp)", "v(outn)")


def range_file(folder, errors_mv=None):
    """the six points under load at a common mode of 0.9 V plus errors_mv[(load, vd)] in mV"""
    errors_mv = errors_mv or {}
    rows = []
    for load in (-5e-6, 5e-6):
        for vd in (-1.0, 0.0, 1.0):
            common = 0.9 + errors_mv.get((load, vd), 0.0) / 1e3
            rows.append((load, vd, common + vd / 2, common - vd / 2))
    write_table(folder / "cm_range.txt", RANGE_COLUMNS, rows)


def cm_folder(folder, offsets=None, leak=2e-9, zeta=0.7, mode="corner", vds=(-1.0, 0.0, 1.0)):
    cm_files(folder, offsets, leak, vds)
    range_file(folder, {(-5e-6, 0.0): -3.0, (5e-6, 1.0): 4.0})
    (folder / "cm_mode.txt").write_text(mode + "\n")
    (folder / "run.log").write_text(NEWTON_LOG)
    time, common = second_order(zeta)
    write_table(folder / "cm_ringing.txt", ("time", "cm"), list(zip(time, common)))


def test_cm_post_prints_the_figures_and_the_worst_point(tmp_path):
    cm_folder(tmp_path, {("dn", 7, -1.0): -7e-3, ("up", 7, 1.0): 4e-3}, leak=-3.5e-9, zeta=0.5)
    run = run_post("cm.py", tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures_of(run)
    assert result["error_mv"] == pytest.approx(7, rel=1e-6)
    assert (result["error_up"], result["error_dn"], result["error_code"], result["error_vd"]) == (0, 1, 7, -1)
    assert result["leak_na"] == pytest.approx(-3.5, rel=1e-6)
    assert result["ringing_pct"] == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), rel=1e-3)
    assert "pump dn, code 7, Vd -1 V" in run.stdout


@pytest.mark.parametrize("mode", ["corner", "sample"])
def test_cm_post_short_form_reads_code_7_only(tmp_path, mode):
    # the short form runs code 7 alone; a code 2 file left in the folder is not read
    cm_folder(tmp_path, {("dn", 2, -1.0): -30e-3, ("up", 7, 1.0): 4e-3}, mode=mode)
    (tmp_path / "cm_both_2.txt").write_text("garbled\n")
    run = run_post("cm.py", tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures_of(run)
    assert result["error_mv"] == pytest.approx(4, rel=1e-6)
    assert result["error_code"] == 7


def test_cm_post_long_form_reads_code_2(tmp_path):
    cm_folder(tmp_path, {("dn", 2, -0.5): -7e-3, ("up", 7, 1.0): 4e-3}, mode="long",
              vds=(-1.0, -0.5, 0.0, 0.5, 1.0))
    run = run_post("cm.py", tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures_of(run)
    assert result["error_mv"] == pytest.approx(7, rel=1e-6)
    assert (result["error_code"], result["error_vd"]) == (2, -0.5)


def test_cm_post_long_form_fails_on_a_missing_code_2_file(tmp_path):
    cm_folder(tmp_path, mode="long", vds=(-1.0, -0.5, 0.0, 0.5, 1.0))
    (tmp_path / "cm_idle_2.txt").unlink()
    assert_fails(run_post("cm.py", tmp_path), "cm.py", "cm_idle_2.txt")


@pytest.mark.parametrize("leak", [4.99e-9, 5.01e-9, -5.01e-9])
def test_cm_post_leak_is_the_signed_idle_current_at_code_7(tmp_path, leak):
    cm_folder(tmp_path, leak=leak)
    run = run_post("cm.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures_of(run)["leak_na"] == pytest.approx(leak * 1e9, rel=1e-6)


@pytest.mark.parametrize("name", ["cm_both_7.txt", "cm_idle_7.txt", "cm_ringing.txt", "cm_range.txt"])
def test_cm_post_fails_on_a_missing_file(tmp_path, name):
    cm_folder(tmp_path)
    (tmp_path / name).unlink()
    assert_fails(run_post("cm.py", tmp_path), "cm.py", name)


@pytest.mark.parametrize("name, text", [
    ("cm_up_7.txt", "v-sweep v(outp) v(outn) i(vd)\n-1 0.4 1.4 1e-9\n0 0.9 0.9 one\n1 1.4 0.4 1e-9\n"),
    ("cm_up_7.txt", "v-sweep v(outp) v(outn) i(vd)\n-1 0.4 1.4 1e-9\n0 0.9 0.9\n1 1.4 0.4 1e-9\n"),
    ("cm_idle_7.txt", "v-sweep v(outp) v(outn) i(vd)\n-1 0.4 1.4 1e-9\n0 0.9 0.9 nan\n1 1.4 0.4 1e-9\n"),
    ("cm_ringing.txt", "time cm\n0 0.9\n5e-7 0.9\n6e-7 inf\n"),
    ("cm_ringing.txt", "time v(outp)\n0 0.9\n"),
    ("cm_range.txt", "load v-sweep v(outp) v(outn)\n-5e-6 -1 0.4 1.4\n-5e-6 0 0.9 0.9x\n"),
    ("cm_range.txt", "load v(outp) v(outn)\n-5e-6 0.9 0.9\n5e-6 0.9 0.9\n"),
])
def test_cm_post_fails_on_a_garbled_file(tmp_path, name, text):
    cm_folder(tmp_path)
    (tmp_path / name).write_text(text)
    assert_fails(run_post("cm.py", tmp_path), "cm.py", name)


def test_cm_post_fails_on_a_missing_point(tmp_path):
    cm_folder(tmp_path)
    write_table(tmp_path / "cm_both_7.txt", DC_COLUMNS, [(0.0, 0.9, 0.9, 1e-9), (1.0, 1.4, 0.4, 1e-9)])
    assert_fails(run_post("cm.py", tmp_path), "cm.py", "cm_both_7.txt: no point at Vd = -1 V")


def test_cm_post_fails_on_an_unsettled_transient(tmp_path):
    cm_folder(tmp_path)
    time, common = first_order(final=0.2)
    write_table(tmp_path / "cm_ringing.txt", ("time", "cm"), list(zip(time, common)))
    assert_fails(run_post("cm.py", tmp_path), "cm.py", "unsettled")


# supply current

def test_supply_hand_numbers():
    # 347.4 uA from vdd, 81.2 and 81.1 uA in the up sources over 0.1 uA from the CMFB at idle
    result = supply.figures(-347.4e-6, (0.1e-6, 0.1e-6), (81.3e-6, -81.0e-6), (-81.0e-6, 81.2e-6))
    assert result["idd_ua"] == pytest.approx(347.4 - 81.2 - 81.1, abs=1e-9)
    assert result["source_outp_ua"] == pytest.approx(81.2, abs=1e-9)
    assert result["source_outn_ua"] == pytest.approx(81.1, abs=1e-9)


@pytest.mark.parametrize("total, expected", [(462.3e-6, 299.9), (462.5e-6, 300.1)])
def test_supply_either_side_of_300_ua(total, expected):
    result = supply.figures(-total, (0.0, 0.0), (81.2e-6, -81.2e-6), (-81.2e-6, 81.2e-6))
    assert result["idd_ua"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("dead", ["outp", "outn"])
def test_supply_refuses_a_dead_source(dead):
    up = (0.1e-6 if dead == "outp" else 81.2e-6, 0.0)
    dn = (0.0, 0.1e-6 if dead == "outn" else 81.2e-6)
    with pytest.raises(BenchError, match=f"the {dead} up source delivers no current"):
        supply.figures(-347e-6, (0.1e-6, 0.1e-6), up, dn)


def test_supply_refuses_a_supply_that_sinks():
    with pytest.raises(BenchError, match="vdd delivers no current"):
        supply.figures(347e-6, (0.0, 0.0), (81.2e-6, 0.0), (0.0, 81.2e-6))


def supply_files(folder, total=347.4e-6, source=81.2e-6, cmfb=0.1e-6):
    """the four operating points; i(vd) is the current into outp and i(vhold) into both outputs"""
    (folder / "run.log").write_text(NEWTON_LOG)
    write_table(folder / "supply_cmfb.txt", ("ibias", "i(vdd)", "v(outp)", "v(outn)"), [(0.65, -total, 0.9, 0.9)])
    header = ("ibias", "i(vd)", "i(vhold)")
    write_table(folder / "supply_idle.txt", header, [(0.65, cmfb, 2 * cmfb)])
    write_table(folder / "supply_up.txt", header, [(0.65, cmfb + source, 2 * cmfb)])
    write_table(folder / "supply_dn.txt", header, [(0.65, cmfb - source, 2 * cmfb)])


def test_supply_post_reads_the_bench_files(tmp_path):
    # with up on, outp gains the source and outn loses the sink; with dn on, the reverse
    supply_files(tmp_path)
    run = run_post("supply.py", tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures_of(run)
    assert result["idd_ua"] == pytest.approx(347.4 - 2 * 81.2, rel=1e-6)
    assert result["vdd_ua"] == pytest.approx(347.4, rel=1e-6)
    assert result["source_outn_ua"] == pytest.approx(81.2, rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "garbled", "two_points", "no_column"])
def test_supply_post_fails_on_missing_or_garbled_input(tmp_path, damage):
    supply_files(tmp_path)
    path = tmp_path / "supply_dn.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text("ibias i(vd) i(vhold)\n0.65 -8.1e-5 2e-7x\n")
    elif damage == "two_points":
        path.write_text("ibias i(vd) i(vhold)\n0.65 -8.1e-5 2e-7\n0.65 -8.1e-5 2e-7\n")
    else:
        path.write_text("ibias i(vd)\n0.65 -8.1e-5\n")
    assert_fails(run_post("supply.py", tmp_path), "supply.py", "supply_dn.txt")


# common-mode load

def test_cm_post_prints_the_range_figures(tmp_path):
    cm_folder(tmp_path)
    run = run_post("cm.py", tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures_of(run)
    assert result["range_error_mv"] == pytest.approx(4, rel=1e-6)
    assert (result["range_load_ua"], result["range_vd"]) == (5, 1)
    for line in run.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            assert name.isidentifier() and math.isfinite(float(value))


@pytest.mark.parametrize("error", [19.99, 20.01, -19.99, -20.01])
def test_cm_post_range_either_side_of_20_mv(tmp_path, error):
    cm_folder(tmp_path)
    range_file(tmp_path, {(-5e-6, -1.0): error, (5e-6, 0.0): error / 2})
    run = run_post("cm.py", tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures_of(run)
    assert result["range_error_mv"] == pytest.approx(abs(error), abs=1e-6)
    assert (result["range_error_mv"] > 20) == (abs(error) > 20)
    assert (result["range_load_ua"], result["range_vd"]) == (-5, -1)


@pytest.mark.parametrize("first, second", [(12.0, -15.0), (-15.0, 12.0)])
def test_cm_post_range_picks_the_larger_in_both_orders(tmp_path, first, second):
    cm_folder(tmp_path)
    range_file(tmp_path, {(-5e-6, 1.0): first, (5e-6, -1.0): second})
    run = run_post("cm.py", tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures_of(run)
    assert result["range_error_mv"] == pytest.approx(15, abs=1e-6)
    expected = (-5, 1) if abs(first) > abs(second) else (5, -1)
    assert (result["range_load_ua"], result["range_vd"]) == expected


@pytest.mark.parametrize("rows, text", [
    ([(-5e-6, -1.0, 0.4, 1.4), (-5e-6, 0.0, 0.9, 0.9), (-5e-6, 1.0, 1.4, 0.4),
      (5e-6, -1.0, 0.4, 1.4), (5e-6, 0.0, 0.9, 0.9)],
     "no point at a load of 5 uA and Vd = 1 V"),
    ([(-5e-6, -1.0, 0.4, 1.4), (-5e-6, 0.0, 0.9, 0.9), (-5e-6, 1.0, 1.4, 0.4),
      (5e-6, -1.0, 0.4, 1.4), (5e-6, 0.0, 0.9, 0.9), (5e-6, 1.0, 1.4, 0.4), (2.5e-6, 0.0, 0.9, 0.9)],
     "unexpected point at a load of 2.5 uA and Vd = 0 V"),
    ([(-5e-6, -1.0, 0.4, 1.4), (-5e-6, 0.0, 0.9, 0.9), (-5e-6, 0.5, 1.15, 0.65), (-5e-6, 1.0, 1.4, 0.4),
      (5e-6, -1.0, 0.4, 1.4), (5e-6, 0.0, 0.9, 0.9), (5e-6, 1.0, 1.4, 0.4)],
     "unexpected point at a load of -5 uA and Vd = 0.5 V"),
    ([(-5e-6, -1.0, 0.4, 1.4), (-5e-6, 0.0, 0.9, 0.9), (-5e-6, 1.0, 1.4, 0.4),
      (5e-6, -1.0, 0.4, 1.4), (5e-6, 0.0, 0.9, 0.9), (5e-6, 1.0, 1.4, 0.4), (5e-6, 1.0, 1.4, 0.4)],
     "two points at a load of 5 uA and Vd = 1 V"),
    ([(-5e-6, -1.0, 1.4, 0.4), (-5e-6, 0.0, 0.9, 0.9), (-5e-6, 1.0, 1.4, 0.4),
      (5e-6, -1.0, 0.4, 1.4), (5e-6, 0.0, 0.9, 0.9), (5e-6, 1.0, 1.4, 0.4)],
     "v(outp) - v(outn) is 1.0000 V at Vd = -1 V"),
])
def test_cm_post_refuses_a_bad_range_point(tmp_path, rows, text):
    cm_folder(tmp_path)
    write_table(tmp_path / "cm_range.txt", RANGE_COLUMNS, rows)
    assert_fails(run_post("cm.py", tmp_path), "cm.py", text)


@pytest.mark.parametrize("mode", ["corner", "long"])
def test_cm_post_needs_the_range_outside_samples(tmp_path, mode):
    cm_folder(tmp_path, mode=mode)
    if mode == "long":
        long_points(tmp_path)
    (tmp_path / "cm_range.txt").unlink()
    assert_fails(run_post("cm.py", tmp_path), "cm.py", "cm_range.txt: No such file")


# forms of the cm bench

def long_points(folder, worst=None):
    """the long form's 40 points, one of them worst[1] V off at worst[0] = (state, code, vd)"""
    for code in (2, 7):
        for state in STATES:
            rows = []
            for vd in (-1.0, -0.5, 0.0, 0.5, 1.0):
                common = 0.9 + (worst[1] if worst and worst[0] == (state, code, vd) else 0.0)
                rows.append((vd, common + vd / 2, common - vd / 2, 1e-9))
            write_table(folder / f"cm_{state}_{code}.txt", DC_COLUMNS, rows)


def test_cm_post_sample_prints_the_ringing_and_no_range(tmp_path):
    cm_folder(tmp_path, mode="sample", zeta=0.5)
    (tmp_path / "cm_range.txt").unlink()
    run = run_post("cm.py", tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures_of(run)
    assert result["ringing_pct"] == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), rel=1e-3)
    assert "excursion_mv" in result and "undershoot_mv" in result and "leak_na" in result
    assert not [name for name in result if name.startswith("range_")]


def test_cm_post_sample_fails_without_the_ringing(tmp_path):
    cm_folder(tmp_path, mode="sample")
    (tmp_path / "cm_ringing.txt").unlink()
    assert_fails(run_post("cm.py", tmp_path), "cm.py", "cm_ringing.txt")


def test_cm_post_long_reads_the_quarter_points(tmp_path):
    cm_folder(tmp_path, mode="long")
    long_points(tmp_path, (("both", 7, 0.5), 9e-3))
    run = run_post("cm.py", tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures_of(run)
    assert result["error_mv"] == pytest.approx(9, rel=1e-6)
    assert result["error_vd"] == 0.5
    assert result["range_error_mv"] == pytest.approx(4, rel=1e-6)
    # the short form's files lack the quarter points
    cm_folder(tmp_path, mode="long")
    assert_fails(run_post("cm.py", tmp_path), "cm.py", "no point at Vd = -0.5, 0.5 V")


@pytest.mark.parametrize("text", ["corners\n", ""])
def test_cm_post_fails_on_an_unknown_mode(tmp_path, text):
    cm_folder(tmp_path)
    (tmp_path / "cm_mode.txt").write_text(text)
    assert_fails(run_post("cm.py", tmp_path), "cm.py", "cm_mode.txt")
