#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import spice

CORNERS = (("tt", 27), ("ss", 125), ("ff", -40), ("sf", 125), ("fs", -40), ("ss", -40), ("ff", 125))
OFFSETS = (-0.06, -0.03, 0.0, 0.03, 0.06)


def deck(process, temp, code, offset):
    """idle pump at the given code; a share of Ip drawn from (offset > 0) or fed into each sink node
    makes the sinks strong or weak against the sources"""
    bits = [1.8 * ((code >> k) & 1) for k in range(3)]
    current = offset * (6 + code) * 6.25e-6
    return spice.header(process, temp) + spice.schematic() + f"""
xdut vdd 0 up dn trim0 trim1 trim2 ibias outp outn chargepump
vdd vdd 0 1.8
ibias 0 ibias 10u
vup up 0 0
vdn dn 0 0
vtrim0 trim0 0 {bits[0]}
vtrim1 trim1 0 {bits[1]}
vtrim2 trim2 0 {bits[2]}
vp outp 0 0.9
vn outn 0 0.9
ioffset_p xdut.xcore.s_p_dn 0 {current}
ioffset_n xdut.xcore.s_n_dn 0 {current}
.control
set wr_singlescale
set wr_vecnames
op
wrdata clamp.txt v(xdut.xcore.dump) @m.xdut.xcore.xclamp_p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xclamp_n.msky130_fd_pr__nfet_01v8[id]
.endc
.end
"""


def dump_voltage(folder, process, temp, code, offset):
    run_folder = Path(folder) / f"{process}_{temp}_{code}_{offset:+.2f}"
    spice.run(deck(process, temp, code, offset), run_folder)
    columns = spice.table(run_folder / "clamp.txt", ("v(xdut.xcore.dump)",))
    return columns["v(xdut.xcore.dump)"][0]


RAILS = ("vbp", "vcp", "vcpoff", "vbn", "vcn", "vcnoff", "xcore.s_p_up", "xcore.s_p_dn")


def rails(folder, process, temp, code):
    """bias rails and source nodes of the idle pump, outputs at 0.9 V"""
    run_folder = Path(folder) / f"rails_{process}_{temp}_{code}"
    names = [f"v(xdut.{node})" for node in RAILS]
    bench = deck(process, temp, code, 0.0).replace("clamp.txt v(xdut.xcore.dump)", "rails.txt " + " ".join(names))
    spice.run(bench, run_folder)
    columns = spice.table(run_folder / "rails.txt", names)
    return [columns[name][0] for name in names]


def main():
    parser = argparse.ArgumentParser(description="idle dump node voltage with the sinks strong or weak, and the bias rails")
    parser.add_argument("--folder", default="build/clamp_range")
    parser.add_argument("--code", type=int, default=7)
    parser.add_argument("--rails", action="store_true", help="print the bias rails and source nodes instead")
    args = parser.parse_args()
    try:
        if args.rails:
            print("corner    " + " ".join(f"{node.split('.')[-1]:>7}" for node in RAILS))
            for process, temp in CORNERS:
                values = rails(args.folder, process, temp, args.code)
                print(f"{process} {temp:>4} C " + " ".join(f"{value:7.3f}" for value in values))
            return 0
        print("corner    " + " ".join(f"{offset * 100:+5.0f} %" for offset in OFFSETS))
        for process, temp in CORNERS:
            values = [dump_voltage(args.folder, process, temp, args.code, offset) for offset in OFFSETS]
            print(f"{process} {temp:>4} C " + " ".join(f"{value:7.3f}" for value in values))
    except spice.SimulationError as error:
        print(f"clamp_range.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
