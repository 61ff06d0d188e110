import os
import sys

import cm_range
from benchdata import BenchError, newton, read_columns

STATES = {"idle": (0, 0), "up": (1, 0), "dn": (0, 1), "both": (1, 1)}
# the short form runs code 7, which bounds the error (doc/ci.rst, section Short and long forms);
# the long form adds code 2
CODES = (7,)
CODES_LONG = (2, 7)
DIFFERENTIAL = (-1.0, 0.0, 1.0)
# the long form adds the quarter points of the control range
DIFFERENTIAL_LONG = (-1.0, -0.5, 0.0, 0.5, 1.0)
COMMON_MODE = 0.9
# common-mode load into each output, pump idle at code 7
RANGE_LOADS = (-5e-6, 5e-6)
PULSE_AT = 500e-9
SETTLE_TIME = 20e-6
# the short form resolves the undershoot with steps of 10 ns over 5 us, where the loop has settled
SHORT_SETTLE_TIME = 5e-6
MIN_EXCURSION = 1e-3
SETTLED = 0.1
# no element of the block carries more than the pump's 81.25 uA at code 7 and a few uA of the
# common-mode devices; the false solutions that the kit's voltage-dependent res_xhigh_po bodies
# let the solver find carry about 1 mA through the floating source, so a point past this is refused
MAX_CURRENT = 0.5e-3


def points(folder, state, code, expected=DIFFERENTIAL):
    """{Vd: (v(outp), v(outn), i(vd))} of one pump state and code, at the Vd of expected"""
    name = f"cm_{state}_{code}.txt"
    table = read_columns(os.path.join(folder, name), ("v-sweep", "v(outp)", "v(outn)", "i(vd)"))
    found = {}
    for k, swept in enumerate(table["v-sweep"]):
        held = [vd for vd in expected if abs(swept - vd) < 1e-6]
        if not held:
            raise BenchError(f"{name}: unexpected point at Vd = {swept:g} V")
        outp, outn = table["v(outp)"][k], table["v(outn)"][k]
        if abs(outp - outn - held[0]) > 1e-3:
            raise BenchError(f"{name}: v(outp) - v(outn) is {outp - outn:.4f} V at Vd = {held[0]:g} V")
        current = table["i(vd)"][k]
        if abs(current) > MAX_CURRENT:
            raise BenchError(f"{name}: i(vd) is {current * 1e3:.4g} mA at Vd = {held[0]:g} V, more than "
                             f"{MAX_CURRENT * 1e3:g} mA, which no element of the block carries: a false solution")
        found[held[0]] = (outp, outn, current)
    missing = [vd for vd in expected if vd not in found]
    if missing:
        raise BenchError(f"{name}: no point at Vd = {', '.join(f'{vd:g}' for vd in missing)} V")
    return found


def worst_error(table):
    """(error in mV, state, code, Vd) of the point farthest from the common-mode target;
    table maps (state, code) to the points of that state and code"""
    worst = None
    for (state, code), found in table.items():
        for vd, (outp, outn, _) in found.items():
            error = abs((outp + outn) / 2 - COMMON_MODE) * 1e3
            if worst is None or error > worst[0]:
                worst = (error, state, code, vd)
    if worst is None:
        raise BenchError("no operating points")
    return worst


def ringing(time, common_mode, start=PULSE_AT, length=SETTLE_TIME):
    """(undershoot in % of the first excursion, excursion, undershoot) after the pulses at start"""
    if time[0] > start:
        raise BenchError(f"the transient starts at {time[0] * 1e6:g} us, after the pulses")
    if time[-1] < start + length * (1 - 1e-9):
        raise BenchError(f"the transient ends at {time[-1] * 1e6:g} us, before {(start + length) * 1e6:g} us")
    first = next(k for k, t in enumerate(time) if t > start)
    level = common_mode[first - 1]

    # first excursion: from the pulse until the common mode falls back to the level
    rise = next((k for k in range(first, len(time)) if common_mode[k] - level >= MIN_EXCURSION), None)
    if rise is None:
        peak = max(common_mode[first:]) - level
        raise BenchError(f"no excursion after the pulses (at most {peak * 1e3:.3g} mV above the level)")
    back = next((k for k in range(rise, len(time)) if common_mode[k] <= level), len(time))
    excursion = max(common_mode[first:back]) - level
    undershoot = max([level - value for value in common_mode[back:]] + [0.0])

    drift = common_mode[-1] - level
    if abs(drift) > SETTLED * excursion:
        raise BenchError(f"unsettled: {drift * 1e3:.3g} mV from the level at {time[-1] * 1e6:g} us, "
                         f"more than {SETTLED * 100:g} % of the {excursion * 1e3:.3g} mV excursion")
    return undershoot / excursion * 100, excursion, undershoot


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        try:
            with open(os.path.join(folder, "cm_mode.txt")) as handle:
                mode = handle.read().split()
        except OSError as error:
            raise BenchError(f"cm_mode.txt: {error.strerror}") from None
        if mode not in (["corner"], ["sample"], ["long"]):
            raise BenchError(f"cm_mode.txt: unknown mode {' '.join(mode)}")
        expected = DIFFERENTIAL_LONG if mode == ["long"] else DIFFERENTIAL
        codes = CODES_LONG if mode == ["long"] else CODES
        table = {(state, code): points(folder, state, code, expected) for code in codes for state in STATES}
        error, state, code, vd = worst_error(table)
        leak = table["idle", 7][0.0][2]
        first, per_point, stepping = newton(os.path.join(folder, "run.log"))
        figures = {
            "error_mv": error,
            "error_up": STATES[state][0],
            "error_dn": STATES[state][1],
            "error_code": code,
            "error_vd": vd,
            "leak_na": leak * 1e9,
            "newton_first_op": first,
            "newton_per_point": per_point,
            "newton_stepping": stepping,
        }
        if mode != ["sample"]:
            found = cm_range.errors(os.path.join(folder, "cm_range.txt"), RANGE_LOADS, DIFFERENTIAL)
            range_error, range_load, range_vd = cm_range.worst(found)
            figures.update(range_error_mv=range_error, range_load_ua=range_load * 1e6, range_vd=range_vd)
        wave = read_columns(os.path.join(folder, "cm_ringing.txt"), ("time", "cm"))
        length = SETTLE_TIME if mode == ["long"] else SHORT_SETTLE_TIME
        percent, excursion, undershoot = ringing(wave["time"], wave["cm"], length=length)
        figures.update(ringing_pct=percent, excursion_mv=excursion * 1e3, undershoot_mv=undershoot * 1e3)
    except BenchError as error:
        print(f"cm.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"worst common mode: pump {state}, code {code}, Vd {vd:g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
