import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))

import spice  # noqa: E402

SOURCE = "xdut.xcore.xsrc_p_up.msky130_fd_pr__pfet_01v8"


def fingers(name="xsrc_p_up"):
    text = (ROOT / "netlists" / "cp_core.spice").read_text()
    found = re.search(rf"^{name} .* w=(\S+) l=(\S+) m=(\d+)$", text, re.M)
    assert found, f"{name} not found in netlists/cp_core.spice"
    return float(found.group(1)), float(found.group(2)), int(found.group(3))


def lookup(key, value, length):
    script = (f"lappend auto_path {{{ROOT}}}\npackage require piloop\n"
              f"puts [piloop::tables::at pfet_01v8 ss 125 {length} {key} {value}]\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    return {words[k]: float(words[k + 1]) if words[k + 1] != "{}" else None for k in range(0, len(words), 2)}


@pytest.fixture(scope="module")
def operating(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables_op")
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
wrdata op.txt v(xdut.vbp) v(xdut.xcore.s_p_up) @m.{SOURCE}[id] @m.{SOURCE}[gm]
.endc
.end
"""
    spice.run(bench, folder / "op")
    with open(folder / "op" / "op.txt") as handle:
        names, values = handle.read().split("\n")[:2]
    columns = dict(zip(names.split(), map(float, values.split())))
    gate = columns["v(xdut.vbp)"]
    current = abs(columns[f"@m.{SOURCE}[id]"])

    # the source alone with its gate at the operating point, drain swept for the edge
    w, length, count = fingers()
    sweep = spice.header("ss", 125) + f"""
vdd vdd 0 1.8
vg g 0 {gate}
vd d 0 1.8
xsource d g vdd vdd sky130_fd_pr__pfet_01v8 w={w} l={length} m={count}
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
    swept = [-i for i in table["i(vd)"]]
    k3 = min(range(len(drain)), key=lambda k: abs(drain[k] - 0.3))
    k6 = min(range(len(drain)), key=lambda k: abs(drain[k] - 0.6))
    slope = (swept[k6] - swept[k3]) / (drain[k6] - drain[k3])
    ratio = [i / (swept[k3] + slope * (d - drain[k3])) for d, i in zip(drain, swept)]
    edge = next(d for d, r in zip(drain, ratio) if r >= 0.95)
    return {
        "width": w * count,
        "length": length,
        "vgs": 1.8 - gate,
        "current": current,
        "gm_id": abs(columns[f"@m.{SOURCE}[gm]"]) / current,
        "edge": edge,
        "drain": 1.8 - columns["v(xdut.xcore.s_p_up)"],
    }


def test_gate_voltage_at_the_operating_density(operating):
    density = operating["current"] * 1e6 / operating["width"]
    row = lookup("id_w", density, operating["length"])
    print(f"vgs: table {row['vgs']:.4f} V, op {operating['vgs']:.4f} V at {density:.4g} uA/um")
    assert row["vgs"] == pytest.approx(operating["vgs"], abs=0.010)


def test_current_at_the_operating_gate_voltage(operating):
    row = lookup("vgs", operating["vgs"], operating["length"])
    current = row["id_w"] * operating["width"] * 1e-6
    print(f"current: table {current * 1e6:.4g} uA, op {operating['current'] * 1e6:.4g} uA")
    assert current == pytest.approx(operating["current"], rel=0.05)


def test_gm_over_id(operating):
    row = lookup("id_w", operating["current"] * 1e6 / operating["width"], operating["length"])
    print(f"gm/Id: table {row['gm_id']:.4g} /V, op {operating['gm_id']:.4g} /V")
    assert row["gm_id"] == pytest.approx(operating["gm_id"], rel=0.05)


def test_saturation_edge(operating):
    row = lookup("id_w", operating["current"] * 1e6 / operating["width"], operating["length"])
    print(f"edge: table {row['vdsat']:.4f} V, swept {operating['edge']:.4f} V, source at {operating['drain']:.4f} V")
    assert row["vdsat"] == pytest.approx(operating["edge"], abs=0.010)


def test_source_sits_above_its_table_edge(operating):
    row = lookup("id_w", operating["current"] * 1e6 / operating["width"], operating["length"])
    assert operating["drain"] > row["vdsat"]
