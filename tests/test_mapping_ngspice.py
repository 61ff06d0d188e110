import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "examples/fsk_transmitter.tcl"
FREQUENCY = 1e6
VOLTAGE = 5e-3
NAMES = ("r2", "unit", "c", "c1_drawn")

# the kit's spinit settings are needed to read its model files
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed=1
set numdgt=10
"""


def mapped():
    run = subprocess.run(["tclsh", "tests/values.tcl", DESIGN], cwd=ROOT,
                         capture_output=True, text=True, check=True)
    values = dict(line.split(" ", 1) for line in run.stdout.splitlines())
    return {key[len("devices."):]: value for key, value in values.items()
            if key.startswith("devices.")}


def capacitors(prefix, node, count, side):
    return [f"x{prefix}{i} {node} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}"
            for i in range(1, count + 1)]


def deck(devices, library):
    segments = int(devices["r2_segments"])
    length = devices["r2_length"]
    side = devices["unit_side"]
    nodes = [f"r{i}" for i in range(segments)] + ["0"]
    lines = [
        "* piloop loop filter devices against the sky130 models",
        f'.lib "{library}" tt',
        ".temp 25",
        "",
        f"vr2 r0 0 dc {VOLTAGE}",
    ]
    lines += [f"xr{i} {nodes[i]} {nodes[i + 1]} 0 sky130_fd_pr__res_xhigh_po_0p35 l={length}"
              for i in range(segments)]
    lines += ["", "vunit u 0 dc 0 ac 1"]
    lines += capacitors("u", "u", 1, side)
    lines += ["", "vc c 0 dc 0 ac 1"]
    lines += capacitors("c", "c", int(devices["c_units"]), side)
    lines += ["", "vc1 c1 0 dc 0 ac 1"]
    lines += capacitors("d", "c1", int(devices["c1_units"]), side)
    lines += [
        "",
        ".control",
        "op",
        f"let r2 = -{VOLTAGE} / vr2#branch",
        "print r2",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        f"let w = 2 * pi * {FREQUENCY}",
        "let unit = -imag(vunit#branch) / w",
        "let c = -imag(vc#branch) / w",
        "let c1_drawn = -imag(vc1#branch) / w",
        "print unit c c1_drawn",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(output):
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", output, re.M):
        if name not in NAMES:
            continue
        if name in values:
            raise ValueError(f"{name} printed twice")
        values[name] = float(value)
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise ValueError(f"{name} = {value}")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)} in ngspice output")
    return values


@pytest.fixture(scope="module")
def devices():
    return mapped()


@pytest.fixture(scope="module")
def simulated(devices, tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert "PDK_ROOT" in os.environ, "PDK_ROOT must be set"
    library = Path(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"),
                   "libs.tech/combined/sky130.lib.spice")
    assert library.is_file(), f"{library} not found"

    run_dir = tmp_path_factory.mktemp("mapping")
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    (run_dir / "mapping.sp").write_text(deck(devices, library))
    run = subprocess.run(["ngspice", "-b", "mapping.sp"], cwd=run_dir,
                         capture_output=True, text=True)
    output = run.stdout + run.stderr
    (run_dir / "mapping.log").write_text(output)
    assert run.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.I | re.M), output
    return parse(output)


@pytest.mark.parametrize("tcl, spice", [
    ("R2", "r2"), ("unit", "unit"), ("C", "c"), ("C1_drawn", "c1_drawn"),
])
def test_mapping_matches_ngspice(devices, simulated, tcl, spice):
    assert simulated[spice] == pytest.approx(float(devices[tcl]), rel=5e-3)


@pytest.mark.parametrize("output", [
    "",
    "r2 = 5.03e+04\nunit = 1.2e-13\nc = 1.6e-11\n",
    "r2 = 5.03e+04\nunit = 1.2e-13\nc = 1.6e-11\nc1_drawn = 4.8e-1x\n",
    "r2 = 5.03e+04\nunit = 1.2e-13\nc = nan\nc1_drawn = 4.8e-13\n",
    "Error: no such vector vc1#branch\n",
])
def test_parse_rejects_bad_output(output):
    with pytest.raises(ValueError):
        parse(output)
