import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))

import cm_loop  # noqa: E402
import spice  # noqa: E402

# correction that Piloop architecture, section Common-mode feedback, asks of the loop: a
# common-mode load on both outputs, held within the cm_error limit; 2.5 uA is about 3 % of Ip
# at code 7, the case of DR-2
LOADS = (-2.5e-6, -1e-6, 1e-6, 2.5e-6, 5e-6, -5e-6)
LIMIT_MV = 20


@pytest.fixture(scope="module")
def errors(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cm_range")
    lines = []
    for k, load in enumerate(LOADS):
        lines += [f"alter iloadp dc = {load:g}", f"alter iloadn dc = {load:g}", "op",
                  "let error = 1000 * ((v(outp) + v(outn)) / 2 - 0.9)", f"echo \"load {k} $&error\""]
    deck = ("* common-mode error under a common-mode load\n" + cm_loop.header(*cm_loop.corners()["tt"])
            + spice.schematic() + cm_loop.BENCH + "iloadp 0 outp dc 0\niloadn 0 outn dc 0\n"
            + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    output = spice.run(deck, folder)
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "load":
            found[LOADS[int(words[1])]] = float(words[2])
    if len(found) != len(LOADS):
        raise spice.SimulationError(f"{len(found)} of {len(LOADS)} load points printed")
    return found


@pytest.mark.parametrize("load", LOADS, ids=[f"{load * 1e6:+g}uA" for load in LOADS])
def test_common_mode_error_under_load(errors, load):
    assert abs(errors[load]) <= LIMIT_MV, f"{errors[load]:.1f} mV with {load * 1e6:+g} uA into each output"
