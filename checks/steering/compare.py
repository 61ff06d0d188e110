#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
NETLISTS = os.path.join(ROOT, "netlists")
SERIES = os.path.join(ROOT, "checks", "steering", "cp_core_series.spice")
BUILD = os.path.join(ROOT, "build", "steering")
INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

FORMS = ("steering", "series")
CORNERS = {"tt": ("tt", 27), "ss_hot": ("ss", 125)}
CODES = (0, 7)
OUTPUTS = ("0.45", "0.9", "1.35")
WIDTHS = (0.3e-9, 1e-9, 3e-9)
EDGE = 50e-12
PERIOD = 100e-9
C1 = 1.58e-12


class Failure(Exception):
    pass


def devices(path):
    with open(path) as handle:
        return {line.split()[0]: line.split() for line in handle if line.startswith("x")}


def check_series():
    """the series form must keep cp_core's logic, sources, clamp and cascode sizes"""
    core, series = devices(os.path.join(NETLISTS, "cp_core.spice")), devices(SERIES)
    for name, words in core.items():
        if name.startswith(("xup_", "xdn_", "xsrc_", "xclamp_")):
            same = series.get(name) == words
        elif name.startswith("xcas_"):
            same = name in series and series[name][4:] == words[4:]
        else:
            continue
        if not same:
            raise Failure(f"{name} in cp_core_series.spice differs from cp_core")


def top(form, folder):
    path = os.path.join(NETLISTS, "chargepump.spice")
    if form == "steering":
        return path
    with open(path) as handle:
        text, count = re.subn(r"\bcp_core$", "cp_core_series", handle.read(), flags=re.M)
    if count != 1:
        raise Failure("chargepump.spice: expected one cp_core instance")
    path = os.path.join(folder, "chargepump_series.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def wave(pulses):
    """pwl of 1.8 V pulses given as (half-swing rise, width)"""
    points = ["0 0"]
    for start, width in pulses:
        for time, level in ((start - EDGE / 2, 0), (start + EDGE / 2, 1.8),
                            (start + width - EDGE / 2, 1.8), (start + width + EDGE / 2, 0)):
            points.append(f"{time:.6g} {level}")
    return "pwl(" + " ".join(points) + ")"


def header(title, form, corner, code, folder):
    model, temp = CORNERS[corner]
    core = os.path.join(NETLISTS, "cp_core.spice") if form == "steering" else SERIES
    trims = "".join(f"vtrim{k} trim{k} 0 {1.8 * (code >> k & 1):g}\n" for k in range(3))
    return f"""* {title}, {form} form, {corner}, code {code}
.lib "{os.path.join(os.environ['PDK_ROOT'], 'sky130A/libs.tech/combined/sky130.lib.spice')}" {model}
.temp {temp}
* gear, because trapezoidal integration aborted at the stop time of the long pulse runs, and a tight
* reltol, because the default moved the 3 ns gains of the series form by about 0.03
.option method=gear reltol=1e-4
.include {os.path.join(NETLISTS, 'cp_bias.spice')}
.include {core}
.include {top(form, folder)}
xdut vdd vss up dn trim0 trim1 trim2 ibias outp outn chargepump
vdd vdd 0 1.8
vss vss 0 0
ibias 0 ibias 10u
vdn dn 0 0
{trims}"""


# every measured pulse follows one of the nominal width a period earlier, as in lock
GAIN_WIDTHS = [w for width in WIDTHS for delta in (-50e-12, 50e-12) for w in (width, width + delta)]
GAIN_PULSES = [(5e-9 + k * PERIOD, width) for k, width in enumerate(GAIN_WIDTHS)]
STEP_PULSES = [(10e-9 + k * PERIOD, 1e-9) for k in range(4)]


def gain_deck(form, corner, code, folder):
    stop = GAIN_PULSES[-1][0] + PERIOD
    return header("pulse gain", form, corner, code, folder) + f"""vup up 0 dc 0 {wave(GAIN_PULSES)}
vp outp 0 0.9
eoutn outn_force 0 vdd outp 1
vn outn outn_force 0
.control
set wr_singlescale
set wr_vecnames
dc vp 0.45 1.35 0.45
wrdata idle.txt i(vp) i(vn)
alter vup dc = 1.8
dc vp 0.45 1.35 0.45
wrdata up.txt i(vp) i(vn)
alter vup dc = 0
foreach out {' '.join(OUTPUTS)}
  alter vp dc = $out
  tran 10p {stop:.6g}
  wrdata pulse_{{$out}}.txt v(up) i(vp) i(vn)
end
.endc
.end
"""


def step_deck(form, corner, code, folder):
    stop = STEP_PULSES[-1][0] + PERIOD
    return header("vd step", form, corner, code, folder) + f"""vup up 0 {wave(STEP_PULSES)}
cfilter outp outn {C1}
rcmp outp cm 100meg
rcmn outn cm 100meg
vcm cm 0 0.9
.ic v(outp)=0.9 v(outn)=0.9
.control
set wr_singlescale
set wr_vecnames
tran 10p {stop:.6g}
wrdata step.txt v(up) v(outp) v(outn)
.endc
.end
"""


def run(job):
    kind, form, corner, code = job
    folder = os.path.join(BUILD, "runs", f"{form}_{corner}_code{code}_{kind}")
    os.makedirs(folder, exist_ok=True)
    deck = (gain_deck if kind == "gain" else step_deck)(form, corner, code, folder)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(INIT)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise Failure(f"ngspice failed in {folder}, see ngspice.log")
    return folder


def columns(path, names, stop=None):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except (OSError, ValueError) as error:
        raise Failure(f"{path}: {error}") from None
    if not lines or lines[0].split() != names or data.ndim != 2 or data.shape[1] != len(names):
        raise Failure(f"{path}: expected the columns {' '.join(names)}")
    if stop is not None and abs(data[-1, 0] - stop) > 1e-12:
        raise Failure(f"{path}: the transient ends at {data[-1, 0]:.4g} s")
    return data.T


def edges(time, signal):
    """(rise, fall) half-swing times of each pulse"""
    above = signal > 0.9
    k = np.nonzero(above[1:] != above[:-1])[0]
    crossings = time[k] + (0.9 - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])
    return list(zip(crossings[0::2], crossings[1::2]))


def charge(time, current, start, stop):
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return np.trapezoid(np.interp(grid, time, current), grid)


def pulse_gains(folder):
    """dc current at each output voltage and the gain of every width, output voltage and output"""
    idle = columns(os.path.join(folder, "idle.txt"), ["v-sweep", "i(vp)", "i(vn)"])
    up = columns(os.path.join(folder, "up.txt"), ["v-sweep", "i(vp)", "i(vn)"])
    if not np.allclose(idle[0], [float(out) for out in OUTPUTS]) or not np.allclose(up[0], idle[0]):
        raise Failure(f"{folder}: unexpected dc sweep")
    currents, rows = {}, []
    for k, out in enumerate(OUTPUTS):
        source, sink = up[1][k] - idle[1][k], idle[2][k] - up[2][k]
        currents[out] = (source, sink)
        stop = GAIN_PULSES[-1][0] + PERIOD
        time, level, into_outp, into_outn = columns(os.path.join(folder, f"pulse_{out}.txt"),
                                                    ["time", "v(up)", "i(vp)", "i(vn)"], stop)
        found = edges(time, level)
        if len(found) != len(GAIN_PULSES):
            raise Failure(f"{folder}: {len(found)} pulses at {out} V")
        charges = []
        for rise, fall in found[1::2]:
            start, end = rise - 1e-9, rise + PERIOD - 6e-9
            charges.append((fall - rise,
                            charge(time, into_outp, start, end) - idle[1][k] * (end - start),
                            -(charge(time, into_outn, start, end) - idle[2][k] * (end - start))))
        for j, width in enumerate(WIDTHS):
            (short, q_source0, q_sink0), (long, q_source1, q_sink1) = charges[2 * j], charges[2 * j + 1]
            rows.append((width, out, "outp", (q_source1 - q_source0) / (long - short) / source))
            rows.append((width, out, "outn", (q_sink1 - q_sink0) / (long - short) / sink))
    return currents, rows


def farthest_from_one(rows):
    """the (width, out, side, gain) row whose gain lies farthest from 1, the first of equals"""
    if not rows:
        raise Failure("no pulse gain to compare")
    return max(rows, key=lambda row: abs(row[3] - 1))


def vd_steps(folder, current):
    """per pulse: vd before, peak-to-peak within the event, settled step and the ideal step"""
    stop = STEP_PULSES[-1][0] + PERIOD
    time, level, outp, outn = columns(os.path.join(folder, "step.txt"), ["time", "v(up)", "v(outp)", "v(outn)"], stop)
    vd = outp - outn
    found = edges(time, level)
    if len(found) != len(STEP_PULSES):
        raise Failure(f"{folder}: {len(found)} pulses")
    rows = []
    for rise, fall in found:
        start, end = rise - 1e-9, fall + 20e-9
        inside = np.concatenate((np.interp([start, end], time, vd), vd[(time > start) & (time < end)]))
        before, after, late = np.interp([start, end, rise + PERIOD - 1e-9], time, vd)
        rows.append((before, inside.max() - inside.min(), after - before, late - before, current * (fall - rise) / C1))
    return rows


def main():
    if "PDK_ROOT" not in os.environ:
        print("compare.py: PDK_ROOT is not set", file=sys.stderr)
        return 1
    jobs = [(kind, form, corner, code) for kind in ("gain", "step") for form in FORMS for corner in CORNERS for code in CODES]
    try:
        check_series()
        with ThreadPoolExecutor(2) as pool:
            folders = dict(zip(jobs, pool.map(run, jobs)))

        summary, gain_lines, step_lines = [], [], []
        for form in FORMS:
            for corner in CORNERS:
                for code in CODES:
                    gain_folder = folders[("gain", form, corner, code)]
                    step_folder = folders[("step", form, corner, code)]
                    currents, rows = pulse_gains(gain_folder)
                    for width, out, side, gain in rows:
                        gain_lines.append(f"{form:9} {corner:7} {code:4} {width * 1e9:5.1f} {out:>5} {side:6} {gain:7.3f}"
                                          f"  {os.path.relpath(gain_folder, ROOT)}")
                    width, out, side, gain = farthest_from_one(rows)
                    ip = sum(currents["0.9"]) / 2
                    steps = vd_steps(step_folder, ip)
                    for k, (before, swing, step, late, ideal) in enumerate(steps):
                        step_lines.append(f"{form:9} {corner:7} {code:4} {k + 1:5} {before * 1e3:12.1f} {swing * 1e3:6.2f}"
                                          f" {step * 1e3:7.2f} {late * 1e3:7.2f} {ideal * 1e3:8.2f}  {os.path.relpath(step_folder, ROOT)}")

                    # the second pulse is the first to follow another one a period earlier
                    before, swing, step, late, ideal = steps[1]
                    summary.append(f"{form:9} {corner:7} {code:4} {ip * 1e6:6.2f} {gain:7.3f} {width * 1e9:4.1f} ns {out:>4} V"
                                   f" {side:4} {swing * 1e3:7.2f} {step * 1e3:7.2f} {ideal * 1e3:7.2f}")
    except Failure as error:
        print(f"compare.py: {error}", file=sys.stderr)
        return 1

    gain_head = "form      corner  code  T_ns     v output    gain  run"
    step_head = "form      corner  code pulse vd_before_mv  pp_mv step_mv late_mv ideal_mv  run"
    with open(os.path.join(BUILD, "pulse_gain.txt"), "w") as handle:
        handle.write("\n".join([gain_head] + gain_lines) + "\n")
    with open(os.path.join(BUILD, "vd_step.txt"), "w") as handle:
        handle.write("\n".join([step_head] + step_lines) + "\n")
    table = ["form      corner  code  ip_ua    gain  farthest from 1   vd_pp_mv step_mv ideal_mv"] + summary
    with open(os.path.join(BUILD, "summary.txt"), "w") as handle:
        handle.write("\n".join(table) + "\n")
    print("\n".join(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
