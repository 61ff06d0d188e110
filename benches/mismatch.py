import os
import sys

from benchdata import BenchError, newton, read_columns

# codes of each form: the short form holds the ends of the code range, which bound the mismatch;
# the long form reads the pulse gain at the corners only
CODES_DC = {"short": (0, 7), "long": (0, 2, 7), "long_sample": (0, 2, 7)}
CODES_PULSE = (0, 7)
OUTPUTS_PULSE = ("0.45", "0.9", "1.35")
PULSE_WIDTHS = (0.3e-9, 1e-9, 3e-9)
PULSES = 1 + 2 * len(PULSE_WIDTHS)
CHARGE_SCALE = 1e-12
DUMP = "v(xdut.xcore.dump)"
DUMP_EXTRACTED = {DUMP: ("v(xdut.xcore_dump)",)}


def source_currents(folder, code):
    """sweep voltage of outp and the four source currents, each steered to its output less idle"""
    table = {}
    for state in ("idle", "up", "dn"):
        table[state] = read_columns(os.path.join(folder, f"mismatch_{state}_{code}.txt"),
                                    ("v-sweep", "i(vp)", "i(vn)", DUMP), DUMP_EXTRACTED)
    sweep = table["idle"]["v-sweep"]
    for state in ("up", "dn"):
        if table[state]["v-sweep"] != sweep:
            raise BenchError(f"code {code}: the {state} sweep does not match the idle sweep")
    idle, up, dn = table["idle"], table["up"], table["dn"]
    currents = {
        "outp up": [a - b for a, b in zip(up["i(vp)"], idle["i(vp)"])],
        "outp dn": [b - a for a, b in zip(dn["i(vp)"], idle["i(vp)"])],
        "outn up": [a - b for a, b in zip(dn["i(vn)"], idle["i(vn)"])],
        "outn dn": [b - a for a, b in zip(up["i(vn)"], idle["i(vn)"])],
    }
    for name, values in currents.items():
        if min(values) <= 0:
            raise BenchError(f"code {code}: the {name} source delivers no current somewhere in the sweep")
    dump = idle[DUMP] + up[DUMP] + dn[DUMP]
    return sweep, currents, dump, idle[DUMP]


def mismatch(sweep, currents):
    """worst abs(Iup - Idn) over their mean, in %, with the output and its voltage"""
    worst = None
    for side in ("outp", "outn"):
        for k, v in enumerate(sweep):
            up, dn = currents[f"{side} up"][k], currents[f"{side} dn"][k]
            value = abs(up - dn) / ((up + dn) / 2) * 100
            voltage = v if side == "outp" else 1.8 - v
            if worst is None or value > worst[0]:
                worst = (value, side, voltage)
    return worst


def interpolate(xs, ys, x):
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1] or xs[k] >= x >= xs[k + 1]:
            return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])
    raise BenchError(f"{x} V lies outside the sweep")


def pulses(time, signal, level):
    """(rise, fall) times of each pulse, at the level crossings"""
    edges = []
    for k in range(1, len(time)):
        a, b = signal[k - 1] - level, signal[k] - level
        if (a < 0) != (b < 0):
            edges.append(time[k - 1] + (time[k] - time[k - 1]) * a / (a - b))
    if len(edges) % 2:
        raise BenchError("up ends high")
    return list(zip(edges[0::2], edges[1::2]))


def sample(time, signal, at):
    for k in range(1, len(time)):
        if time[k - 1] <= at <= time[k]:
            if time[k] == time[k - 1]:
                return signal[k]
            return signal[k - 1] + (signal[k] - signal[k - 1]) * (at - time[k - 1]) / (time[k] - time[k - 1])
    raise BenchError(f"{at * 1e9:.3f} ns lies outside the transient")


def charge(time, integral, start, stop, base_start):
    """charge from start to stop of an integrated current, less the drift of base_start..start"""
    drift = (sample(time, integral, start) - sample(time, integral, base_start)) / (start - base_start)
    return sample(time, integral, stop) - sample(time, integral, start) - drift * (stop - start)


def pulse_gains(path, dc_source, dc_sink):
    """charge per unit of pulse width over the dc current, source on outp and sink on outn, per width;
    the first pulse only settles the rails"""
    table = read_columns(path, ("time", "v(up)", "v(charge_p)", "v(charge_n)"))
    time = table["time"]
    found = pulses(time, table["v(up)"], 0.9)
    if len(found) != PULSES:
        raise BenchError(f"{path}: {len(found)} up pulses where {PULSES} were expected")
    charges = []
    for k in range(1, len(found)):
        rise, fall = found[k]
        start = rise - 1e-9
        stop = found[k + 1][0] - 1e-9 if k + 1 < len(found) else time[-1]
        source = charge(time, table["v(charge_p)"], start, stop, rise - 10e-9) * CHARGE_SCALE
        sink = -charge(time, table["v(charge_n)"], start, stop, rise - 10e-9) * CHARGE_SCALE
        charges.append((fall - rise, source, sink))
    gains = []
    for k, width in enumerate(PULSE_WIDTHS):
        (w0, source0, sink0), (w1, source1, sink1) = charges[2 * k], charges[2 * k + 1]
        if not w0 < width < w1:
            raise BenchError(f"{path}: pulses of {w0 * 1e9:.3f} and {w1 * 1e9:.3f} ns do not straddle {width * 1e9:g} ns")
        gains.append((width, (source1 - source0) / (w1 - w0) / dc_source, (sink1 - sink0) / (w1 - w0) / dc_sink))
    return gains


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        try:
            with open(os.path.join(folder, "mismatch_mode.txt")) as handle:
                mode = handle.read().split()
        except OSError as error:
            raise BenchError(f"mismatch_mode.txt: {error.strerror}") from None
        if mode not in (["short"], ["long"], ["long_sample"]):
            raise BenchError(f"mismatch_mode.txt: unknown mode {' '.join(mode)}")
        form = mode[0]

        worst, dumps, sweeps = None, [], {}
        for code in CODES_DC[form]:
            sweep, currents, dump, dump_idle = source_currents(folder, code)
            sweeps[code] = (sweep, currents, dump_idle)
            dumps += dump
            value, side, voltage = mismatch(sweep, currents)
            if worst is None or value > worst[0]:
                worst = (value, side, voltage, code)
        figures = {
            "worst_pct": worst[0],
            "worst_code": worst[3],
            "worst_v": worst[2],
            "dump_v": interpolate(sweeps[7][0], sweeps[7][2], 0.9),
            "dump_min_v": min(dumps),
            "dump_max_v": max(dumps),
        }

        first, per_point, stepping = newton(os.path.join(folder, "run.log"))
        figures.update(newton_first_op=first, newton_per_point=per_point, newton_stepping=stepping)

        if form == "long":
            gains = []
            for code in CODES_PULSE:
                sweep, currents, _ = sweeps[code]
                for out in OUTPUTS_PULSE:
                    dc_source = interpolate(sweep, currents["outp up"], float(out))
                    dc_sink = interpolate(sweep, currents["outn dn"], float(out))
                    path = os.path.join(folder, f"mismatch_pulse_{code}_{out}.txt")
                    for width, source, sink in pulse_gains(path, dc_source, dc_sink):
                        gains += [source, sink]
            figures["pulse_gain"] = max(gains, key=lambda gain: abs(gain - 1))
            figures["pulse_gain_min"] = min(gains)
            figures["pulse_gain_max"] = max(gains)
    except BenchError as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
