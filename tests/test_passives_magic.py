import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SCRIPT = """\
source {root}/layout/rows.tcl
source {root}/layout/passives.tcl
load refusals
set cases {{
    {{empty row}} {{passives::resistors 0 0 5 {{}}}} {{*at least one segment*}}
    {{length off the grid}} {{passives::resistors 0 0 5.005 {{a b}}}} {{*off the 5 nm grid*}}
    {{length not a number}} {{passives::resistors 0 0 five {{a b}}}} {{*not a number*}}
    {{four links overlapping at one end}} {{passives::resistors 0 0 5 {{a b c d a b c d}}}} {{*more than 3 tracks*}}
    {{three top nets}} {{passives::capacitors 0 0 9.85 {{{{a b c}}}} {{a {{outp vss}} b {{outn vss}} c {{outx vss}}}}}} {{*at most two nets fit*}}
    {{ragged matrix}} {{passives::capacitors 0 0 9.85 {{{{a b}} {{a}}}} {{a {{outp vss}} b {{outn vss}}}}}} {{*has 1 units, not 2*}}
    {{label without nets}} {{passives::capacitors 0 0 9.85 {{{{a z}}}} {{a {{outp vss}}}}}} {{*capacitor z has no nets*}}
    {{top plate on vss}} {{passives::capacitors 0 0 9.85 {{{{a}}}} {{a {{vss vb}}}}}} {{*top plate on 'vss'*}}
    {{net on both plates}} {{passives::capacitors 0 0 9.85 {{{{a b}}}} {{a {{outp vb}} b {{vb vss}}}}}} {{*vb is on top and bottom plates*}}
    {{odd side in 5 nm}} {{passives::capacitors 0 0 9.855 {{{{a}}}} {{a {{outp vss}}}}}} {{*off the*}}
    {{crossing stubs}} {{rows::channel_between {{{{a 0 0.3}} {{b 10 0.3}}}} {{{{b 0 0.3}} {{a 10 0.3}}}} {{}} 0}} {{*cross in the channel*}}
}}

foreach {{name script pattern}} $cases {{
    set refused [catch $script message]
    puts "CASE $name | $refused | [string match $pattern $message] | $message"
}}
quit -noprompt
"""


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    if not shutil.which("magic"):
        pytest.fail("magic is not on PATH")
    rc = Path(os.environ.get("PDK_ROOT", "/nonexistent"), os.environ.get("PDK", "sky130A"),
              "libs.tech/magic/sky130A.magicrc")
    if not rc.is_file():
        pytest.fail(f"{rc} not found")
    folder = tmp_path_factory.mktemp("refusals")
    (folder / "refusals.tcl").write_text(SCRIPT.format(root=ROOT))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "refusals.tcl"],
                            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    found = {}
    for line in result.stdout.splitlines():
        if line.startswith("CASE "):
            name, refused, matched, message = (part.strip() for part in line[5:].split("|", 3))
            found[name] = (refused == "1", matched == "1", message)
    if not found:
        pytest.fail("magic printed no case:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    return found


NAMES = ['empty row', 'length off the grid', 'length not a number', 'four links overlapping at one end', 'three top nets', 'ragged matrix', 'label without nets', 'top plate on vss', 'net on both plates', 'odd side in 5 nm', 'crossing stubs']


@pytest.mark.parametrize("name", NAMES)
def test_passives_refuse(cases, name):
    refused, matched, message = cases[name]
    assert refused and matched, message
