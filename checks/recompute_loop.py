#!/usr/bin/env python3
import math
import re
import sys

import numpy as np
from scipy import integrate, optimize, signal

REQUIRED = ("fref", "N", "Kvco", "Ip", "fn", "zeta")
OPTIONAL = ("c_over_c1", "c_cm", "c_sense", "r2_segments", "c1_units",
            "N_min", "N_max", "gain_low", "gain_high")
DEFAULTS = {"c_over_c1": 10.0, "c_cm": 2e-12, "c_sense": 0.2e-12,
            "r2_segments": 4, "c1_units": 4, "gain_low": 1.0, "gain_high": 1.0}
WHOLE = ("N", "N_min", "N_max", "r2_segments", "c1_units")

# sky130 kit, nominal (tt) process parameters and layout rules
KIT = {"xhigh_rs": 2000.0, "poly_head": 1.0, "polycd": 0.0,
       "mim_ca": 2e-15, "mim_dw": 1.5e-7}
GRID = 0.005            # um
RES_WIDTH = 0.35        # um, res_xhigh_po_0p35
RES_LMIN = 0.50         # um
MIM_SIDE = (2.0, 30.0)  # um

SETTLING_BAND = 1e-3    # of the output frequency, N' fref


# ---------------------------------------------------------------- spec

def read_spec(path):
    """`set NAME VALUE` lines, # comments (also after ;#), blank lines."""
    values = {}
    with open(path, encoding="utf-8") as handle:
        for number, raw in enumerate(handle, 1):
            line = re.sub(r";\s*#.*$", "", raw).strip()
            if not line or line.startswith("#"):
                continue
            match = re.fullmatch(r'set\s+(\w+)\s+(?:\{([^{}"\s]*)\}|"([^{}"\s]*)"|([^{}"\s;]+))\s*;?', line)
            if not match:
                raise ValueError(f"{path}:{number}: not a `set NAME VALUE` line: {raw.strip()}")
            name = match.group(1)
            values[name] = next(text for text in match.groups()[1:] if text is not None)
    return values


def check_spec(values):
    unknown = set(values) - set(REQUIRED) - set(OPTIONAL)
    if unknown:
        raise ValueError(f"unknown inputs {sorted(unknown)}")
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise ValueError(f"missing inputs {missing}")
    merged = dict(DEFAULTS)
    merged.update(values)
    merged.setdefault("N_min", merged["N"])
    merged.setdefault("N_max", merged["N"])
    spec = {}
    for name in REQUIRED + OPTIONAL:
        value = float(merged[name])
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {merged[name]} is not finite and positive")
        if name in WHOLE:
            if value != int(value):
                raise ValueError(f"{name} = {merged[name]} is not whole")
            value = int(value)
        spec[name] = value
    return spec


def operating_points(spec):
    """(N, gain factor), nominal first, then N_min/N_max x gain_low/gain_high."""
    points = [(spec["N"], 1.0)]
    for divide in (spec["N_min"], spec["N_max"]):
        for factor in (spec["gain_low"], spec["gain_high"]):
            if (divide, factor) not in points:
                points.append((divide, factor))
    return points


# ---------------------------------------------------------------- filter

def size_filter(spec):
    wn = 2 * np.pi * spec["fn"]
    C = spec["Ip"] * spec["Kvco"] / (spec["N"] * wn**2)
    R2 = 2 * spec["zeta"] / (wn * C)
    C1 = C / spec["c_over_c1"]
    return {"C": C, "R2": R2, "C1": C1,
            "C1_drawn": C1 - spec["c_cm"] / 2 - spec["c_sense"] / 2}


# ---------------------------------------------------------------- devices

def xhigh_ohms(length, width=RES_WIDTH, kit=KIT):
    """sky130_fd_pr__res_xhigh_po: body plus two heads, um."""
    crowding = 0.0672 * max(0.69 - width, 0.0)
    weff = width - 0.056 + 2 * kit["polycd"]
    head = 188.2 / (weff - crowding + 1.41) * kit["poly_head"]
    body = kit["xhigh_rs"] * (length - 0.0592) / (weff - crowding)
    return 2 * head + body


def mim_farads(w, l, kit=KIT):
    """sky130_fd_pr__cap_mim_m3_1, um."""
    dw = kit["mim_dw"] * 1e6
    return kit["mim_ca"] * (w + dw) * (l + dw)


def snap(length):
    # half away from zero, the Tcl round()
    return math.floor(length / GRID + 0.5) * GRID


def map_devices(spec, R2, C, C1):
    segments = spec["r2_segments"]
    target = R2 / segments
    length = snap(optimize.brentq(lambda l: xhigh_ohms(l) - target, 1e-3, 1e6, xtol=1e-12, rtol=1e-14))
    if length < RES_LMIN:
        raise ValueError(f"R2 segment {length:.3f} um is under {RES_LMIN} um")
    other = spec["c_cm"] / 2 + spec["c_sense"] / 2
    drawn = C1 - other
    if drawn <= 0:
        raise ValueError("C1 leaves nothing to draw")
    unit_target = drawn / spec["c1_units"]
    side = snap(optimize.brentq(lambda s: mim_farads(s, s) - unit_target, 0.0, 1e4, xtol=1e-12, rtol=1e-14))
    if not MIM_SIDE[0] <= side <= MIM_SIDE[1]:
        raise ValueError(f"MiM unit side {side:.3f} um is outside {MIM_SIDE}")
    unit = mim_farads(side, side)
    c_units = max(2, 2 * int(math.floor(C / unit / 2 + 0.5)))
    drawn_mapped = spec["c1_units"] * unit
    return {"R2": segments * xhigh_ohms(length), "C": c_units * unit,
            "C1_drawn": drawn_mapped, "C1": drawn_mapped + other,
            "r2_segments": segments, "r2_length": length,
            "unit": unit, "unit_side": side, "c_units": c_units,
            "c1_units": spec["c1_units"]}


# ---------------------------------------------------------------- loop

def open_loop(R2, C, C1, N, gain):
    """G(s) = gain Z(s)/(N s) as (num, den) in descending powers of s."""
    total = C + C1
    num = gain * np.array([R2 * C, 1.0])
    den = N * total * np.array([R2 * C * C1 / total, 1.0, 0.0, 0.0])
    return num, den


def wrap_phase(angle_deg):
    """into (-360, 0]"""
    return angle_deg - 360.0 if angle_deg > 0 else angle_deg


def continuous_crossover(num, den):
    def log_gain(w):
        return math.log(abs(np.polyval(num, 1j * w) / np.polyval(den, 1j * w)))
    low, high = 1.0, 10.0
    while log_gain(high) > 0:
        low, high = high, high * 10
    while log_gain(low) < 0:
        low, high = low / 10, low
    return optimize.brentq(log_gain, low, high, xtol=1e-14, rtol=1e-15)


def impulse_invariant(num, den, T):
    """L(z) = T Z{g(kT)}, the sampled impulse response of num/den, as (num, den) in z."""
    residues, poles, direct = signal.residue(num, den)
    if np.any(np.abs(direct) > 0):
        raise ValueError("G(s) is not strictly proper")
    # residue() lists a repeated pole once per power, r/(s-p) first, then r/(s-p)^2
    terms = []           # (residue, pole, power)
    for residue, pole in zip(residues, poles):
        if terms and abs(pole - terms[-1][1]) <= 1e-9 * max(1.0, abs(pole)):
            terms.append((residue, terms[-1][1], terms[-1][2] + 1))
        else:
            terms.append((residue, pole, 1))
    multiplicity = {}
    for _, pole, power in terms:
        multiplicity[pole] = max(multiplicity.get(pole, 0), power)
    zden = np.array([1.0 + 0j])
    for pole, power in multiplicity.items():
        for _ in range(power):
            zden = np.polymul(zden, [1.0, -np.exp(pole * T)])
    znum = np.zeros(1, dtype=complex)
    for residue, pole, power in terms:
        a = np.exp(pole * T)
        if power == 1:        # r e^{pt}      -> r z/(z-a)
            top, bottom = residue * np.array([1.0, 0.0]), np.array([1.0, -a])
        elif power == 2:      # r t e^{pt}    -> r T a z/(z-a)^2
            top, bottom = residue * T * a * np.array([1.0, 0.0]), np.polymul([1.0, -a], [1.0, -a])
        else:
            raise ValueError("pole of multiplicity above 2")
        rest, remainder = np.polydiv(zden, bottom)
        if np.max(np.abs(remainder)) > 1e-9 * np.max(np.abs(zden)):
            raise ValueError("partial fractions do not share the denominator")
        znum = np.polyadd(znum, np.polymul(top, rest))
    znum = T * znum
    for poly in (znum, zden):
        if np.max(np.abs(poly.imag)) > 1e-9 * np.max(np.abs(poly)):
            raise ValueError("L(z) has complex coefficients")
    return znum.real, zden.real


def discrete_margin(znum, zden, T):
    """(crossover Hz, margin deg) on the unit circle, (None, None) if |L| > 1 up to fref/2."""
    def L(theta):
        z = np.exp(1j * theta)
        return np.polyval(znum, z) / np.polyval(zden, z)
    grid = np.geomspace(1e-7, np.pi, 4000)
    below = np.nonzero(np.abs(L(grid)) <= 1.0)[0]
    if len(below) == 0:
        return None, None
    i = below[0]
    if i == 0:
        raise ValueError("discrete loop gain is below 1 at the start of the search")
    theta = optimize.brentq(lambda x: math.log(abs(L(x))), grid[i - 1], grid[i], xtol=1e-15, rtol=1e-15)
    path = np.append(grid[:i], theta)
    phase = np.degrees(np.unwrap(np.angle(L(path))))
    phase += wrap_phase(phase[0]) - phase[0]
    return theta / (2 * np.pi * T), 180.0 + phase[-1]


def closed_loop_settling(num, den, tolerance):
    """Last time |1 - y(t)| leaves the band tolerance after a unit step into num/(den+num).

    solve_ivp of the closed-loop state equations (controllable form, time in units
    of 1/w0 so that the coefficients are of order one), dense output."""
    cnum = np.trim_zeros(np.asarray(num, float), "f")
    cden = np.polyadd(den, num)
    cden = np.trim_zeros(cden, "f")
    poles = np.roots(cden)
    w0 = float(np.exp(np.mean(np.log(np.abs(poles)))))
    order = len(cden) - 1
    scale_den = cden * w0 ** np.arange(order, -1, -1)
    scale_num = cnum * w0 ** np.arange(len(cnum) - 1, -1, -1)
    scale_num, scale_den = scale_num / scale_den[0], scale_den / scale_den[0]
    A, B, Cm, D = signal.tf2ss(scale_num, scale_den)
    b = B[:, 0]
    c = Cm[0]
    d = D[0, 0]

    slowest = float(np.min(np.abs(poles.real))) / w0
    horizon = 60.0 / slowest
    solution = integrate.solve_ivp(lambda t, x: A @ x + b, (0.0, horizon), np.zeros(order),
                                   method="DOP853", rtol=1e-12, atol=1e-14, dense_output=True)
    if not solution.success:
        raise RuntimeError(solution.message)

    def error(t):
        return 1.0 - (c @ solution.sol(t) + d)

    fastest = float(np.max(np.abs(poles))) / w0
    count = int(max(20000, 40 * horizon * fastest))
    times = np.linspace(0.0, horizon, count + 1)
    outside = np.nonzero(np.abs(error(times)) >= tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == count:
        raise RuntimeError("still outside the band at the horizon")
    t = optimize.brentq(lambda x: abs(error(x)) - tolerance, times[last], times[last + 1],
                        xtol=1e-15, rtol=1e-14)
    return t / w0


def figures(R2, C, C1, N, gain, fref):
    T = 1.0 / fref
    num, den = open_loop(R2, C, C1, N, gain)
    zeros = np.roots(num)
    poles = np.roots(den)
    wc = continuous_crossover(num, den)
    G = np.polyval(num, 1j * wc) / np.polyval(den, 1j * wc)
    margin = 180.0 + wrap_phase(math.degrees(np.angle(G)))
    lag = math.degrees(wc * T / 2)
    znum, zden = impulse_invariant(num, den, T)
    dt_crossover, dt_margin = discrete_margin(znum, zden, T)
    radius = float(np.max(np.abs(np.roots(np.polyadd(zden, znum)))))

    worst = None
    for direction, divide in (("up", N + 1), ("down", N)):
        n, d = open_loop(R2, C, C1, divide, gain)
        time = closed_loop_settling(n, d, SETTLING_BAND * divide)
        if worst is None or time > worst[1]:
            worst = (direction, time)

    return {
        "zero": float(np.abs(zeros[0])) / (2 * np.pi),
        "pole": float(np.max(np.abs(poles))) / (2 * np.pi),
        "crossover": wc / (2 * np.pi),
        "margin": margin,
        "lag": lag,
        "margin_lag": margin - lag,
        "dt_crossover": dt_crossover,
        "dt_margin": dt_margin,
        "pole_radius": radius,
        "settling": worst[1],
        "settling_direction": worst[0],
        "ripple_10na": 10e-9 * T / C1,
    }


def evaluate(spec, R2, C, C1):
    gain = spec["Ip"] * spec["Kvco"]
    nominal = figures(R2, C, C1, spec["N"], gain, spec["fref"])
    points = []
    for divide, factor in operating_points(spec):
        values = figures(R2, C, C1, divide, gain * factor, spec["fref"])
        values.update(N=divide, factor=factor)
        points.append((f"N{divide}x{factor!r}", values))
    return nominal, points


def recompute(spec):
    """name -> value, in the order and with the names of tests/values.tcl"""
    out = {}
    for name, value in spec.items():
        out[f"spec.{name}"] = value
    filt = size_filter(spec)
    for name, value in filt.items():
        out[f"filter.{name}"] = value
    devices = map_devices(spec, filt["R2"], filt["C"], filt["C1"])
    for name, value in devices.items():
        out[f"devices.{name}"] = value
    for label, (R2, C, C1) in (("sized", (filt["R2"], filt["C"], filt["C1"])),
                               ("mapped", (devices["R2"], devices["C"], devices["C1"]))):
        nominal, points = evaluate(spec, R2, C, C1)
        for name, value in nominal.items():
            out[f"{label}.{name}"] = value
        for point, values in points:
            for name, value in values.items():
                out[f"{label}.{point}.{name}"] = value
    return out


def text(value):
    if value is None:
        return ""
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if isinstance(value, str):
        return value
    return repr(float(value))


def main(argv):
    if len(argv) != 2:
        print("usage: recompute_loop.py SPEC", file=sys.stderr)
        return 2
    for name, value in recompute(check_spec(read_spec(argv[1]))).items():
        print(f"{name} {text(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
