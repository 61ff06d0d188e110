import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from benchdata import BenchError, read_columns  # noqa: E402

CELLS = ("cp_core", "cp_bias", "cp_cmfb", "chargepump")
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed=1
"""


class SimulationError(Exception):
    pass


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root, os.environ.get("PDK", "sky130A"), "libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise SimulationError(f"{path} not found")
    return path


def schematic():
    return "".join((ROOT / "netlists" / f"{cell}.spice").read_text() for cell in CELLS)


def header(process, temp):
    return f'* {process} {temp} C\n.lib "{library()}" {process}\n.temp {temp}\n'


def run(deck, folder):
    """run a deck in its own folder with one ngspice thread; the output, or an error"""
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise SimulationError(f"ngspice failed in {folder}, see run.log")
    return output


def table(path, names):
    try:
        return read_columns(path, names)
    except BenchError as error:
        raise SimulationError(str(error)) from None


def bench(name, folder="benches"):
    """(title, body) of a bench deck with its project includes written in, as signoff writes them"""
    text = (ROOT / folder / f"{name}.sp").read_text()
    title, body = text.split("\n", 1)
    lines = []
    for line in body.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            lines.append((ROOT / words[1]).read_text().rstrip("\n"))
        else:
            lines.append(line)
    return title, "\n".join(lines) + "\n"
