import functools
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
import pytest
from scipy import linalg, signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))

import recompute_loop as rl  # noqa: E402

DEFAULT = ROOT / "examples" / "fsk_transmitter.tcl"
SPECS = [DEFAULT] + sorted((ROOT / "tests" / "cases").glob("spec_*.tcl"))
IDS = [spec.stem for spec in SPECS]

RELATIVE = 1e-3            # every numeric value
SETTLING_RELATIVE = 0.05   # settling times
COUNTS = {"N", "N_min", "N_max", "r2_segments", "c1_units", "c_units"}


def lines(command):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=True)
    return dict(line.split(" ", 1) if " " in line else (line, "") for line in done.stdout.splitlines())


@functools.lru_cache(maxsize=None)
def tcl_values(spec):
    return lines(["tclsh", "tests/values.tcl", str(spec)])


@functools.lru_cache(maxsize=None)
def py_values(spec):
    return lines([sys.executable, "checks/recompute_loop.py", str(spec)])


def kind(name):
    return name.rsplit(".", 1)[1]


def compare(spec):
    """(mismatches, {kind: largest relative difference})"""
    tcl, py = tcl_values(spec), py_values(spec)
    bad, largest = [], defaultdict(float)
    for name, text in tcl.items():
        other = py.get(name)
        what = kind(name)
        if other is None:
            bad.append(f"{name}: missing from the recomputation")
        elif what == "settling_direction" or what in COUNTS:
            if text != other and not (what in COUNTS and int(float(text)) == int(float(other))):
                bad.append(f"{name}: {text} != {other}")
        elif text == "" or other == "":
            if text != other:
                bad.append(f"{name}: '{text}' != '{other}'")
        else:
            a, b = float(text), float(other)
            difference = abs(a - b) / max(abs(a), abs(b), 1e-300)
            largest[what] = max(largest[what], difference)
            limit = SETTLING_RELATIVE if what == "settling" else RELATIVE
            if difference > limit:
                bad.append(f"{name}: {a!r} vs {b!r}, {difference:.2e} relative")
    return bad, dict(largest)


@pytest.mark.parametrize("spec", SPECS, ids=IDS)
def test_spec_is_sized(spec):
    done = subprocess.run(["bin/piloop", "size", str(spec)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("spec", SPECS, ids=IDS)
def test_same_names(spec):
    assert list(py_values(spec)) == list(tcl_values(spec))


@pytest.mark.parametrize("spec", SPECS, ids=IDS)
def test_values_agree(spec):
    bad, _ = compare(spec)
    assert not bad, "\n".join(bad)


def test_largest_differences():
    largest = defaultdict(float)
    for spec in SPECS:
        for what, value in compare(spec)[1].items():
            largest[what] = max(largest[what], value)
    print(f"largest relative difference over {len(SPECS)} specs")
    for what, value in sorted(largest.items()):
        if value > 0:
            print(f"  {what:14s} {value:.2e}")
    print("  equal: " + " ".join(sorted(what for what, value in largest.items() if value == 0)))
    assert largest["settling"] <= SETTLING_RELATIVE


# hand calculation of the default design

def default_at(N, factor):
    """sized lag of the default spec at (N, factor), from the recomputation"""
    spec = rl.check_spec(rl.read_spec(DEFAULT))
    filt = rl.size_filter(spec)
    args = (filt["R2"], filt["C"], filt["C1"], N, spec["Ip"] * spec["Kvco"] * factor, spec["fref"])
    return rl.figures(*args)["lag"]


# (label, name in values.tcl, printed value, scale, decimals)
HAND_TABLE = [
    ("C 15.8 pF", "filter.C", 15.8, 1e-12, 1),
    ("R2 50.3 kOhm", "filter.R2", 50.3, 1e3, 1),
    ("C1 1.58 pF", "filter.C1", 1.58, 1e-12, 2),
    ("zero 200 kHz", "sized.zero", 200, 1e3, 0),
    ("third pole 2.20 MHz", "sized.pole", 2.20, 1e6, 2),
    ("crossover 718 kHz", "sized.crossover", 718, 1e3, 0),
    ("phase margin 56 deg", "sized.margin", 56, 1, 0),
    ("sampling lag 13 deg at N = 50", "sized.lag", 13, 1, 0),
    ("sampling lag 17 deg at N = 40, gain 1", (40, 1.0), 17, 1, 0),
    ("settling 1.60 us", "sized.settling", 1.60, 1e-6, 2),
    ("settling 1.84 us at N = 60, x0.9", "sized.N60x0.9.settling", 1.84, 1e-6, 2),
    ("ripple 0.63 mV per 10 nA", "sized.ripple_10na", 0.63, 1e-3, 2),
]


# tests/loop.test holds the Tcl side of the same table
@pytest.mark.parametrize("label, name, printed, scale, decimals", HAND_TABLE, ids=[re.sub(r"\W+", "_", row[0]).strip("_") for row in HAND_TABLE])
def test_hand_table(label, name, printed, scale, decimals):
    value = default_at(*name) if isinstance(name, tuple) else float(py_values(DEFAULT)[name])
    assert abs(value / scale - printed) <= 0.5 * 10.0**-decimals, \
        f"{label}: scipy gives {value / scale:.{decimals + 2}f}"


# discrete-time poles, second route

def test_discrete_poles_match_state_space():
    """numpy.roots of the built characteristic polynomial against eig(Ad - T Ad B C), Ad = expm(A T)"""
    spec = rl.check_spec(rl.read_spec(DEFAULT))
    filt = rl.size_filter(spec)
    T = 1 / spec["fref"]
    num, den = rl.open_loop(filt["R2"], filt["C"], filt["C1"], spec["N"], spec["Ip"] * spec["Kvco"])
    znum, zden = rl.impulse_invariant(num, den, T)
    roots = np.sort_complex(np.roots(np.polyadd(zden, znum)))
    A, B, Cm, _ = signal.tf2ss(num / den[0], den / den[0])
    Ad = linalg.expm(A * T)
    eig = np.sort_complex(linalg.eigvals(Ad - T * Ad @ B @ Cm))
    assert np.allclose(roots, eig, rtol=0, atol=1e-9)


# repeated closed-loop pole

def made_up_loop(a, b, separation):
    """K, tz, tp with tp s^3 + s^2 + K tz s + K = tp (s + a)(s + a (1 + separation))(s + b)"""
    if separation == 0:
        tp = 1 / (2 * a + b)
        K = tp * a * a * b
        return K, tp * (a * a + 2 * a * b) / K, tp
    c = np.poly([-a, -a * (1 + separation), -b])
    tp = 1 / c[1]
    K = c[3] * tp
    return float(K), float(c[2] * tp / K), float(tp)


def tcl_step(K, tz, tp, times, band):
    listed = " ".join(repr(float(t)) for t in times)
    script = f"""lappend auto_path {{{ROOT}}}
package require piloop
set terms [piloop::loop::step_terms {K!r} {tz!r} {tp!r}]
foreach t {{{listed}}} {{ puts [piloop::loop::step_error $terms $t] }}
puts [piloop::loop::settling_time {K!r} {tz!r} {tp!r} {band!r}]
"""
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    values = [float(x) for x in done.stdout.split()]
    return np.array(values[:-1]), values[-1]


@functools.lru_cache(maxsize=None)
def made_up_run(separation):
    K, tz, tp = made_up_loop(1e6, 2e6, separation)
    grid = np.linspace(0.0, 8e-6, 8001)
    _, y = signal.step(([K * tz, K], [tp, 1.0, K * tz, K]), T=grid)
    error, settled = tcl_step(K, tz, tp, grid[PICKS], BAND)
    expected = rl.closed_loop_settling(np.array([K * tz, K]), np.array([tp, 1.0, 0.0, 0.0]), BAND)
    # the last sample of scipy's step outside the band brackets the solve_ivp figure
    outside = np.nonzero(np.abs(1.0 - y) >= BAND)[0][-1]
    assert grid[outside] <= expected <= grid[outside + 1]
    return grid, y, error, settled, expected


BAND = 0.05
PICKS = [100, 250, 500, 1000, 2000, 4000, 8000]      # 0.1 to 8 us
# the Tcl merges two poles closer than a part in 1e4 into one double pole
SEPARATIONS = pytest.mark.parametrize(
    "separation", [0.3, 1.1e-4, 0.9e-4, 1e-7, 0.0],
    ids=["distinct", "just_apart", "just_merged", "near", "repeated"])


@SEPARATIONS
def test_made_up_step_error(separation):
    grid, y, error, _, _ = made_up_run(separation)
    scipy_error = y[PICKS] - 1.0
    worst = np.max(np.abs(error - scipy_error))
    assert worst <= 1e-6, "\n".join(
        f"t = {grid[i] * 1e6:.2f} us: step_error {e:+.6f}, scipy {s:+.6f}"
        for i, e, s in zip(PICKS, error, scipy_error))


@SEPARATIONS
def test_made_up_settling(separation):
    _, _, _, settled, expected = made_up_run(separation)
    assert settled == pytest.approx(expected, rel=1e-4), \
        f"settling_time {settled * 1e6:.4f} us, scipy {expected * 1e6:.4f} us"


# the recomputation refuses what the tool refuses
@pytest.mark.parametrize("case", ["refuse_garbled", "refuse_missing_ip", "refuse_zeta_nan",
                                  "refuse_command", "no_such_spec"])
def test_recompute_refuses(case):
    done = subprocess.run([sys.executable, "checks/recompute_loop.py", f"tests/cases/{case}.tcl"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and not done.stdout
