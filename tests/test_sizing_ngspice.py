import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "checks"))

import spice

# the hand calculation of doc/sizing.rst for the up source at ss, 125 C, code 7
MOBILITY = 0.01217 * 0.95        # u0 of the kit's pfet bin for l = 2 um, times the ss factor, m2/Vs
OXIDE = 4.23e-9                  # toxe, m
SLOPE = 1.3
TEMPERATURE = 398.15
SOURCE = re.search(r"^xsrc_p_up .* w=(\S+) l=(\S+) m=(\d+)$",
                   (Path(__file__).resolve().parents[1] / "netlists" / "cp_core.spice").read_text(), re.M)
WIDTH, LENGTH, FINGERS = float(SOURCE.group(1)), float(SOURCE.group(2)), int(SOURCE.group(3))
RATIO = WIDTH * FINGERS / LENGTH  # W/L of one up source
IP_CODE7 = 81.25e-6


def hand_edge(current=IP_CODE7):
    cox = 3.9 * 8.854e-12 / OXIDE
    thermal = 1.380649e-23 * TEMPERATURE / 1.602177e-19
    mobility = MOBILITY * (TEMPERATURE / 300.15) ** -1.5
    specific = 2 * SLOPE * mobility * cox * RATIO * thermal ** 2
    inversion = current / specific
    forward = math.log(math.exp(math.sqrt(inversion)) - 1)
    reverse = math.log(math.exp(math.sqrt(0.05 * inversion)) - 1)
    return 2 * thermal * (forward - reverse), inversion


def test_hand_numbers_of_the_manual():
    edge, inversion = hand_edge()
    assert RATIO == 150
    assert inversion == pytest.approx(2.86, abs=0.01)
    assert edge == pytest.approx(0.155, abs=0.001)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("edge")
    source = "xdut.xcore.xsrc_p_up.msky130_fd_pr__pfet_01v8"
    bench = spice.header("ss", 125) + spice.schematic() + f"""
xdut vdd 0 up dn trim0 trim1 trim2 ibias outp outn chargepump
vdd vdd 0 1.8
ibias 0 ibias 10u
vup up 0 1.8
vdn dn 0 0
vtrim0 trim0 0 1.8
vtrim1 trim1 0 1.8
vtrim2 trim2 0 1.8
vp outp 0 0.9
vn outn 0 0.9
.control
set wr_singlescale
set wr_vecnames
op
wrdata op.txt v(xdut.vbp) v(xdut.xcore.s_p_up) @m.{source}[id] @m.{source}[vdsat] @m.{source}[gm]
.endc
.end
"""
    spice.run(bench, folder / "op")
    op = spice.table(folder / "op" / "op.txt", ("v(xdut.vbp)", "v(xdut.xcore.s_p_up)"))
    gate = op["v(xdut.vbp)"][0]

    # the same fingers alone, gate held at the operating point, drain swept
    sweep = spice.header("ss", 125) + f"""
vdd vdd 0 1.8
vg g 0 {gate}
vd d 0 1.8
xsource d g vdd vdd sky130_fd_pr__pfet_01v8 w={WIDTH} l={LENGTH} m={FINGERS}
.control
set wr_singlescale
set wr_vecnames
dc vd 1.8 1.2 -0.002
wrdata sweep.txt i(vd)
.endc
.end
"""
    spice.run(sweep, folder / "sweep")
    table = spice.table(folder / "sweep" / "sweep.txt", ("v-sweep", "i(vd)"))
    drain = [1.8 - v for v in table["v-sweep"]]
    current = [-i for i in table["i(vd)"]]
    k3, k6 = drain.index(min(drain, key=lambda d: abs(d - 0.3))), drain.index(min(drain, key=lambda d: abs(d - 0.6)))
    slope = (current[k6] - current[k3]) / (drain[k6] - drain[k3])
    ratio = [i / (current[k3] + slope * (d - drain[k3])) for d, i in zip(drain, current)]
    edge = next(d for d, r in zip(drain, ratio) if r >= 0.95)
    with open(folder / "op" / "op.txt") as handle:
        names, values = handle.read().split("\n")[:2]
    columns = dict(zip(names.split(), map(float, values.split())))
    return {
        "edge": edge,
        "vdsat": columns[f"@m.{source}[vdsat]"],
        "current": columns[f"@m.{source}[id]"],
        "gm_id": abs(columns[f"@m.{source}[gm]"] / columns[f"@m.{source}[id]"]),
        "vgs": 1.8 - gate,
        "drain": 1.8 - op["v(xdut.xcore.s_p_up)"][0],
    }


def test_up_source_current_is_ip(simulated):
    assert simulated["current"] == pytest.approx(IP_CODE7, rel=0.05)


def test_hand_edge_against_the_swept_edge(simulated):
    print(f"hand {hand_edge()[0]:.4f} V, swept {simulated['edge']:.4f} V, vdsat {simulated['vdsat']:.4f} V, "
          f"source at {simulated['drain']:.4f} V carrying {simulated['current'] * 1e6:.4g} uA")
    assert hand_edge()[0] == pytest.approx(simulated["edge"], rel=0.2)


def test_hand_edge_against_bsim_vdsat(simulated):
    assert hand_edge()[0] == pytest.approx(simulated["vdsat"], rel=0.2)


def test_up_source_sits_above_its_edge(simulated):
    assert simulated["drain"] > simulated["edge"]


# the device tables at the same point: ss, 125 C, the up source's length and current density
def lookup(key, value):
    root = Path(__file__).resolve().parents[1]
    script = (f"lappend auto_path {{{root}}}\npackage require piloop\n"
              f"puts [piloop::tables::at pfet_01v8 ss 125 {LENGTH} {key} {value}]\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    return {words[k]: float(words[k + 1]) if words[k + 1] != "{}" else None for k in range(0, len(words), 2)}


def density(simulated):
    return abs(simulated["current"]) * 1e6 / (WIDTH * FINGERS)


def test_table_gate_voltage(simulated):
    row = lookup("id_w", density(simulated))
    print(f"vgs: table {row['vgs']:.4f} V, op {simulated['vgs']:.4f} V at {density(simulated):.4g} uA/um")
    assert row["vgs"] == pytest.approx(simulated["vgs"], abs=0.010)


def test_table_current(simulated):
    current = lookup("vgs", simulated["vgs"])["id_w"] * WIDTH * FINGERS * 1e-6
    print(f"current: table {current * 1e6:.4g} uA, op {abs(simulated['current']) * 1e6:.4g} uA")
    assert current == pytest.approx(abs(simulated["current"]), rel=0.05)


def test_table_gm_over_id(simulated):
    row = lookup("id_w", density(simulated))
    print(f"gm/Id: table {row['gm_id']:.4g} /V, op {simulated['gm_id']:.4g} /V")
    assert row["gm_id"] == pytest.approx(simulated["gm_id"], rel=0.05)


def test_table_saturation_edge(simulated):
    row = lookup("id_w", density(simulated))
    print(f"edge: table {row['vdsat']:.4f} V, swept {simulated['edge']:.4f} V")
    assert row["vdsat"] == pytest.approx(simulated["edge"], abs=0.010)
