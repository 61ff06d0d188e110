"""usage: python3 checks/cm_loop.py [--folder DIR] [--corner NAME ...] [--ringing] [--extracted FILE]

The common-mode loop of chargepump in .ac at the corners of the specification, on the
schematic netlists or, with --extracted, on the flat extracted block that signoff writes
(cells.spice of a run folder): loop gain with the loop broken at the sense node, and with
--ringing the undershoot that the closed-loop common-mode impedance predicts at tt."""
import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spice import ROOT, SimulationError, library, run, schematic, table  # noqa: E402

LIMITS = ROOT / "signoff" / "chargepump.limits.toml"
BREAK_NET = "sense"
PROBE = "xdut.xcmfb"
CHARGE = 20e-15
RINGING_END = 12e-6

BENCH = """\
xdut vdd vss up dn trim0 trim1 trim2 ibias outp outn chargepump
vdd vdd 0 1.8
vss vss 0 0
ibias 0 ibias 10u
vtrim0 trim0 0 1.8
vtrim1 trim1 0 1.8
vtrim2 trim2 0 1.8
vup up 0 0
vdn dn 0 0
vd outp outn 0
"""


def corners(path=LIMITS):
    """the specification's corners as name -> (process, temp, res, cap)"""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{path}: {error}") from None
    found = {}
    for corner in data.get("corner", []):
        found[corner["name"]] = (corner["process"], corner["temp"], corner.get("res", "nom"), corner.get("cap", "nom"))
    if not found:
        raise SimulationError(f"{path}: no corners")
    return found


def header(process, temp, res, cap):
    """the kit's models at one corner, resistors and capacitors included"""
    base = library().parent
    rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    lines = [f"* {process} {temp} C, res {res}, cap {cap}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {base}/continuous/parameters_fet_{process}.spice",
             f".include {base}/continuous/parameters_res_{res}.spice",
             f".include {base}/continuous/parameters_cap_{cap}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {base}/continuous/models_{part}.spice")
    lines += [f".include {base}/corners/{process}.spice",
              f".include {base}/corners/{process}/specialized_cells.spice",
              f".include {base}/rescap/{rescap}.spice",
              f".include {base}/rescap/{rescap}__lin.spice",
              f".temp {temp}"]
    return "\n".join(lines) + "\n"


def broken(netlist, net=BREAK_NET):
    """netlist with every transistor gate on net moved to net_in, which follows net at dc
    through a large inductor and takes the ac stimulus through a large capacitor; a copy of
    each moved transistor with its drain on its source keeps the gate load on net"""
    lines = netlist.splitlines()
    result = []
    owner = None
    inside = 0
    moved = 0
    loads = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            owner = words[1]
            inside = 0
        if words and words[0][0] in "xXmM" and any("fet_01v8" in word for word in words):
            if len(words) > 2 and words[2] == net:
                load = [f"{words[0]}_load", words[3], net] + words[3:]
                loads.append(" ".join(load))
                words[2] = f"{net}_in"
                line = " ".join(words)
                inside += 1
                moved += 1
        if words and words[0].lower() == ".ends" and owner is not None and inside:
            result += loads + [f"lbreak {net} {net}_in 1e9", f"cbreak {net}_in stimulus 1",
                               "vstimulus stimulus 0 dc 0 ac 1"]
            owner = None
            loads = []
        result.append(line)
    if moved == 0:
        raise SimulationError(f"no transistor gate on net {net}")
    return "\n".join(result) + "\n"


# the sense node and the node prefix in the schematic and in the flat extracted block
SCHEMATIC_NAMES = (BREAK_NET, PROBE)
EXTRACTED_NAMES = ("xcmfb_sense", "xdut")


def loop_deck(corner, netlist=None, names=SCHEMATIC_NAMES):
    net, probe = names
    return (f"* common-mode loop gain, broken at {net}\n" + header(*corner) + broken(netlist or schematic(), net) + BENCH
            + ".control\nset wr_singlescale\nset wr_vecnames\nac dec 50 10 1g\n"
            + f"let gain = -v({probe}.{net})/v({probe}.{net}_in)\n"
            + "wrdata loop.txt real(gain) imag(gain)\n.endc\n.end\n")


def read_complex(path, name):
    columns = table(path, ("frequency", f"real({name})", f"imag({name})"))
    frequency = numpy.array(columns["frequency"])
    value = numpy.array(columns[f"real({name})"]) + 1j * numpy.array(columns[f"imag({name})"])
    return frequency, value


def margin(frequency, gain):
    """crossover, phase margin and the least phase while the gain is above one; refuses
    a response that never falls through unity or falls through it more than once"""
    magnitude = numpy.abs(gain)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    above = magnitude > 1
    if not above[0] or above[-1]:
        raise SimulationError("the loop gain does not fall from above one to below one in the sweep")
    falls = numpy.nonzero(above[:-1] & ~above[1:])[0]
    rises = numpy.nonzero(~above[:-1] & above[1:])[0]
    if len(falls) != 1 or len(rises) != 0:
        raise SimulationError(f"the loop gain crosses one {len(falls) + len(rises)} times")
    k = falls[0]
    x0, x1 = math.log10(frequency[k]), math.log10(frequency[k + 1])
    y0, y1 = math.log10(magnitude[k]), math.log10(magnitude[k + 1])
    share = y0 / (y0 - y1)
    crossover = 10 ** (x0 + share * (x1 - x0))
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    return {"crossover_hz": crossover, "margin_deg": 180 + phase_at, "least_phase_deg": float(min(phase[above]))}


def least(results):
    """name of the corner with the smallest phase margin"""
    if not results:
        raise SimulationError("no corner results")
    return min(results, key=lambda name: results[name]["margin_deg"])


def ringing_deck(corner, low, netlist=None):
    sweep = "ac lin 500 10 5k" if low else "ac lin 20000 5k 100meg"
    return ("* closed-loop common-mode impedance\n" + header(*corner) + (netlist or schematic()) + BENCH
            + "iinjp 0 outp dc 0 ac 0.5\niinjn 0 outn dc 0 ac 0.5\n"
            + f".control\nset wr_singlescale\nset wr_vecnames\n{sweep}\nlet z = (v(outp) + v(outn)) / 2\nwrdata z.txt real(z) imag(z)\n.endc\n.end\n")


def impulse(frequency, impedance, times, taper=0.5):
    """response to a unit charge from the real part of a causal impedance, integrated
    over frequency from zero; the top fraction taper of the sweep is rolled off"""
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise SimulationError("the frequencies must be positive and rising")
    f = numpy.concatenate([[0.0], frequency])
    real = numpy.concatenate([[impedance[0].real], impedance.real])
    start = f[-1] * (1 - taper)
    weight = numpy.where(f > start, 0.5 * (1 + numpy.cos(numpy.pi * (f - start) / (f[-1] - start))), 1.0)
    return numpy.array([4 * numpy.trapezoid(real * weight * numpy.cos(2 * numpy.pi * f * t), f) for t in times])


def predicted_ringing(frequency, impedance, end=RINGING_END, points=2401):
    """undershoot below the start after the first excursion, as a share of the excursion
    Q/C that the capacitance at the top of the sweep sets, in %"""
    top = impedance[-1]
    if not top.imag < 0:
        raise SimulationError("the impedance is not capacitive at the top of the sweep")
    excursion = 2 * math.pi * frequency[-1] * -top.imag
    times = numpy.linspace(0, end, points)
    response = impulse(frequency, impedance, times)
    return max(0.0, -float(response.min())) / excursion * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=str(ROOT / "build" / "cm_loop"))
    parser.add_argument("--corner", action="append")
    parser.add_argument("--ringing", action="store_true")
    parser.add_argument("--extracted")
    options = parser.parse_args(argv)
    netlist, nodes = None, SCHEMATIC_NAMES
    if options.extracted:
        try:
            netlist = Path(options.extracted).read_text()
        except OSError as error:
            print(f"cm_loop: {options.extracted}: {error.strerror}", file=sys.stderr)
            return 1
        if ".subckt chargepump " not in netlist.lower():
            print(f"cm_loop: {options.extracted}: no subcircuit chargepump", file=sys.stderr)
            return 1
        nodes = EXTRACTED_NAMES
    folder = Path(options.folder)
    known = corners()
    names = options.corner or list(known)
    try:
        results = {}
        for name in names:
            if name not in known:
                raise SimulationError(f"no corner {name} in {LIMITS.name}")
            run(loop_deck(known[name], netlist, nodes), folder / name)
            results[name] = margin(*read_complex(folder / name / "loop.txt", "gain"))
            row = results[name]
            print(f"{name}: crossover {row['crossover_hz'] / 1e6:.3f} MHz, phase margin {row['margin_deg']:.1f} deg, "
                  f"least phase above unity gain {row['least_phase_deg']:.1f} deg")
        worst = least(results)
        print(f"least margin: {worst}, {results[worst]['margin_deg']:.1f} deg")
        if options.ringing:
            parts = []
            for low in (True, False):
                sub = folder / ("ringing_low" if low else "ringing_high")
                run(ringing_deck(known["tt"], low, netlist), sub)
                parts.append(read_complex(sub / "z.txt", "z"))
            frequency = numpy.concatenate([parts[0][0], parts[1][0][parts[1][0] > parts[0][0][-1]]])
            impedance = numpy.concatenate([parts[0][1], parts[1][1][parts[1][0] > parts[0][0][-1]]])
            print(f"tt: undershoot predicted from the closed-loop impedance {predicted_ringing(frequency, impedance):.2f} %")
    except SimulationError as error:
        print(f"cm_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
