#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np
from scipy import optimize

# sized filter of examples/fsk_transmitter.tcl
C_SIZED = 15.83e-12
R2_SIZED = 50.27e3
C1_SIZED = 1.583e-12

FREF = 10e6
N_NOMINAL = 50
GAIN_TARGET = 5000.0        # Ip*Kvco after calibration, A*Hz/V
GAIN_SPREAD = 0.10
CONTROL_RANGE = (-1.0, 1.0)  # Vd, V

SETTLING_BAND = 1e-3        # of the new frequency
LOCK_CYCLES = 5
LOCK_PULSE = 0.01           # of the reference period
RUNAWAY = (0.1, 2.0)        # of the new frequency
EDGE_TOLERANCE = 1e-6       # of the reference period
EVENTS_PER_CYCLE = 8


def pump_current(code):
    if code != int(code) or not 0 <= code <= 7:
        raise ValueError(f"pump code {code} is not a whole number from 0 to 7")
    return (6 + int(code)) * 6.25e-6


def calibrated_code(kvco):
    """pump code whose Ip*Kvco lies closest to the calibration target"""
    code = min(range(8), key=lambda c: abs(pump_current(c) * kvco - GAIN_TARGET))
    gain = pump_current(code) * kvco
    if abs(gain / GAIN_TARGET - 1.0) > GAIN_SPREAD:
        raise ValueError(f"no pump code brings Kvco = {kvco:g} Hz/V within "
                         f"{GAIN_SPREAD:.0%} of {GAIN_TARGET:g} A*Hz/V")
    return code


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value} is not finite and positive")
    return value


def _whole(name, value):
    if isinstance(value, bool) or float(value) != int(value):
        raise ValueError(f"{name} = {value} is not a whole number")
    return int(value)


class Filter:
    """C1 across the outputs in parallel with R2 in series with C"""

    def __init__(self, R2, C, C1):
        self.R2, self.C, self.C1 = R2, C, C1
        self.total = C + C1
        self.tp = R2 * C * C1 / self.total

    def advance(self, vd, vc, current, span):
        """Vd, the voltage on C and the integral of Vd after span seconds"""
        charge = self.C1 * vd + self.C * vc
        across = vd - vc
        final = current * self.R2 * self.C / self.total
        decay = math.exp(-span / self.tp)
        rise = -math.expm1(-span / self.tp)
        charge_end = charge + current * span
        across_end = final + (across - final) * decay
        vd_end = (charge_end + self.C * across_end) / self.total
        vc_end = (charge_end - self.C1 * across_end) / self.total
        area = (charge * span + 0.5 * current * span * span
                + self.C * (final * span + (across - final) * self.tp * rise)) / self.total
        return vd_end, vc_end, area

    def turning_point(self, vd, vc, current, span):
        """time inside (0, span) where Vd turns around, or None"""
        across = vd - vc
        final = current * self.R2 * self.C / self.total
        if current == 0 or across == final:
            return None
        ratio = current * self.tp / (self.C * (across - final))
        if not math.exp(-span / self.tp) < ratio < 1.0:
            return None
        return -self.tp * math.log(ratio)


def extremes(values):
    """highest and lowest of a sequence"""
    values = list(values)
    return max(values), min(values)


def settling_time(times, frequencies, target, band, start):
    """last exit of the averaged frequency from target +- band, after start

    The averages are joined by straight lines, so the exit lies between the
    last sample outside the band and the next one. NaN when the last sample
    is still outside.
    """
    error = np.asarray(frequencies, dtype=float) - target
    times = np.asarray(times, dtype=float)
    outside = np.flatnonzero((np.abs(error) > band) & (times >= start))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= error.size:
        return math.nan
    edge = math.copysign(band, error[last])
    share = (error[last] - edge) / (error[last] - error[last + 1])
    return times[last] + share * (times[last + 1] - times[last]) - start


def simulate(kvco, ip, C, R2, C1, fref, N, vd_start, step_time=1e-6, step=1,
             run_time=6e-6, reset_width=0.0, polarity=1, band=SETTLING_BAND):
    """cycle-by-cycle run of an N step; polarity -1 swaps up and down"""
    kvco = _positive("Kvco", kvco)
    ip = _positive("Ip", ip)
    C = _positive("C", C)
    R2 = _positive("R2", R2)
    C1 = _positive("C1", C1)
    fref = _positive("fref", fref)
    band = _positive("band", band)
    N = _whole("N", N)
    step = _whole("step", step)
    vd_start = float(vd_start)
    step_time = float(step_time)
    reset_width = float(reset_width)
    period = 1.0 / fref
    cycles = int(round(float(run_time) * fref))
    step_cycle = int(round(step_time * fref))
    if N < 1 or N + step < 1 or step == 0:
        raise ValueError(f"N = {N} stepped by {step} is not a divide ratio")
    if not math.isfinite(vd_start):
        raise ValueError(f"starting Vd = {vd_start} is not finite")
    if not 0 <= step_cycle < cycles:
        raise ValueError("the step must fall inside the run")
    if not 0.0 <= reset_width < 0.5 * period:
        raise ValueError(f"reset width {reset_width} s is not within half a reference period")
    if polarity not in (1, -1):
        raise ValueError(f"polarity {polarity} is neither 1 nor -1")

    loop = Filter(R2, C, C1)
    fc = N * fref - kvco * vd_start
    target = (N + step) * fref
    slowest, fastest = (limit * target for limit in RUNAWAY)

    # state
    t = 0.0
    vd = vc = vd_start
    count = 0.0
    modulus = N
    up = down = False
    reset_end = None
    pulse_start = None

    reference_phase = 0.0
    averages = []
    pulses = []
    vd_after = []
    stopped = None

    def current():
        if up and not down:
            return polarity * ip
        if down and not up:
            return -polarity * ip
        return 0.0

    def phase_advance(span, drive):
        return fc * span + kvco * loop.advance(vd, vc, drive, span)[2]

    def set_flops(edge_time, which):
        nonlocal up, down, reset_end, pulse_start
        if reset_end is not None:
            return
        if which == "ref":
            up = True
        else:
            down = True
        if up and down:
            pulses.append((pulse_start, edge_time - pulse_start))
            pulse_start = None
            if reset_width > 0:
                reset_end = edge_time + reset_width
            else:
                up = down = False
        elif pulse_start is None:
            pulse_start = edge_time

    budget = EVENTS_PER_CYCLE * cycles
    next_reference = period
    while len(averages) < cycles:
        budget -= 1
        if budget < 0:
            raise RuntimeError("event count exceeded, the run does not advance")

        # next known event
        horizon = next_reference
        if reset_end is not None:
            horizon = min(horizon, reset_end)
        span = horizon - t
        drive = current()

        # divider edge before it
        # brentq works on the time since the last event, so an attosecond
        # tolerance stays well above the rounding of the span
        remaining = modulus - count
        edge = None
        if phase_advance(span, drive) >= remaining:
            edge = optimize.brentq(lambda s: phase_advance(s, drive) - remaining,
                                   0.0, span, xtol=1e-19, rtol=4 * np.finfo(float).eps,
                                   maxiter=200)
            span = edge

        # advance the filter and VCO
        turn = loop.turning_point(vd, vc, drive, span)
        advance = phase_advance(span, drive)
        vd_new, vc_new, _ = loop.advance(vd, vc, drive, span)
        if t + span >= step_time - EDGE_TOLERANCE * period:
            vd_after.append(vd_new)
            if turn is not None:
                vd_after.append(loop.advance(vd, vc, drive, turn)[0])
        vd, vc = vd_new, vc_new
        t = t + span if edge is not None else horizon
        reference_phase += advance

        frequency = fc + kvco * vd
        if not slowest < frequency < fastest:
            stopped = f"VCO ran away to {frequency / 1e6:.1f} MHz at {t * 1e6:.3f} us"
            break

        # events at t
        if edge is not None:
            count = 0.0
            # in lock the divider edge at the step lands on the reference edge
            # to within rounding, so a small tolerance decides it is in the step
            if t >= step_time - EDGE_TOLERANCE * period:
                modulus = N + step
            set_flops(t, "div")
            continue
        count += advance
        if reset_end is not None and t >= reset_end:
            up = down = False
            reset_end = None
        if t >= next_reference:
            averages.append(reference_phase / period)
            reference_phase = 0.0
            set_flops(t, "ref")
            next_reference = (len(averages) + 1) * period

    # averaged frequency and lock
    averages = np.array(averages)
    midpoints = (np.arange(averages.size) + 0.5) * period
    peak, trough = extremes(vd_after) if vd_after else (math.nan, math.nan)
    settling = settling_time(midpoints, averages, target, band * target, step_time)
    tail = averages[-LOCK_CYCLES:]
    last_pulse = pulses[-1][1] if pulses else 0.0
    locked = (stopped is None and tail.size == LOCK_CYCLES
              and bool(np.all(np.abs(tail - target) <= band * target))
              and last_pulse <= LOCK_PULSE * period)
    if not locked and stopped is None:
        stopped = "averaged frequency or phase error still outside the lock limits at the end"
    if not locked:
        settling = math.nan
    overshoot = math.nan
    if averages.size:
        overshoot = (averages.max() - target if step > 0 else target - averages.min()) / (abs(step) * fref)
    after = [width for start, width in pulses if start >= step_time - EDGE_TOLERANCE * period]
    return {
        "locked": locked,
        "reason": stopped,
        "vd_peak": peak,
        "vd_trough": trough,
        "vd_final": vd,
        "settling": settling,
        "times": midpoints,
        "frequencies": averages,
        "target": target,
        "overshoot": overshoot,
        "pulse_max": max(after, default=0.0),
        "fc": fc,
    }


def cases():
    sized = dict(C=C_SIZED, R2=R2_SIZED, C1=C1_SIZED, fref=FREF, N=N_NOMINAL)
    fast = pump_current(calibrated_code(140e6))
    return [
        ("nominal", dict(sized, kvco=100e6, ip=pump_current(2), vd_start=0.0)),
        ("review", dict(sized, kvco=60e6, ip=pump_current(7), vd_start=0.70)),
        ("fast_low", dict(sized, kvco=140e6, ip=fast, vd_start=-0.85)),
        ("fast_high", dict(sized, kvco=140e6, ip=fast, vd_start=0.70)),
    ]


def report(name, arguments, result, frequencies=False):
    lines = [
        ("kvco_mhz_per_v", arguments["kvco"] / 1e6),
        ("ip_ua", arguments["ip"] * 1e6),
        ("vd_start_v", arguments["vd_start"]),
        ("vd_peak_v", result["vd_peak"]),
        ("vd_trough_v", result["vd_trough"]),
        ("vd_final_v", result["vd_final"]),
        ("vd_peak_below_top_v", CONTROL_RANGE[1] - result["vd_peak"]),
        ("vd_trough_above_bottom_v", result["vd_trough"] - CONTROL_RANGE[0]),
        ("settling_us", result["settling"] * 1e6),
        ("overshoot_pct_of_step", 100 * result["overshoot"]),
        ("pulse_max_ns", result["pulse_max"] * 1e9),
        ("locked", int(result["locked"])),
    ]
    for label, value in lines:
        print(f"{name}.{label} = {value:.6g}")
    if result["reason"]:
        print(f"# {name}: {result['reason']}")
    if frequencies:
        for when, value in zip(result["times"], result["frequencies"]):
            print(f"{name}.f_avg_mhz[{when * 1e6:.2f} us] = {value / 1e6:.6f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="cycle-by-cycle FSK step of the charge-pump loop with ideal blocks")
    parser.add_argument("--kvco", type=float, help="Hz/V")
    parser.add_argument("--ip", type=float, help="A")
    parser.add_argument("--code", type=int, help="pump code instead of --ip")
    parser.add_argument("--vd", type=float, default=0.0, help="starting Vd, V")
    parser.add_argument("--C", type=float, default=C_SIZED)
    parser.add_argument("--R2", type=float, default=R2_SIZED)
    parser.add_argument("--C1", type=float, default=C1_SIZED)
    parser.add_argument("--fref", type=float, default=FREF)
    parser.add_argument("--N", type=int, default=N_NOMINAL)
    parser.add_argument("--step", type=int, default=1)
    parser.add_argument("--step-time", type=float, default=1e-6)
    parser.add_argument("--run-time", type=float, default=6e-6)
    parser.add_argument("--reset-width", type=float, default=0.0)
    parser.add_argument("--frequencies", action="store_true",
                        help="also print the averaged frequency of every reference cycle")
    options = parser.parse_args(argv)

    extra = dict(step=options.step, step_time=options.step_time,
                 run_time=options.run_time, reset_width=options.reset_width)
    if options.kvco is None:
        runs = cases()
    else:
        ip = options.ip if options.code is None else pump_current(options.code)
        if ip is None:
            parser.error("--kvco needs --ip or --code")
        runs = [("custom", dict(kvco=options.kvco, ip=ip, vd_start=options.vd,
                                C=options.C, R2=options.R2, C1=options.C1,
                                fref=options.fref, N=options.N))]

    for name, arguments in runs:
        result = simulate(**arguments, **extra)
        report(name, arguments, result, options.frequencies)
    return 0


if __name__ == "__main__":
    sys.exit(main())
