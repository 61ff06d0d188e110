import os
import sys

from benchdata import BenchError, newton, read_columns


def point(folder, name, columns):
    """the values of one operating point, by column"""
    table = read_columns(os.path.join(folder, name), columns)
    if len(table[columns[0]]) != 1:
        raise BenchError(f"{name}: expected one operating point, found {len(table[columns[0]])}")
    return {column: table[column][0] for column in columns}


def output_currents(folder, state):
    """(into outp, into outn) from the block with the outputs held"""
    held = point(folder, f"supply_{state}.txt", ("i(vd)", "i(vhold)"))
    return held["i(vd)"], held["i(vhold)"] - held["i(vd)"]


def figures(supply, idle, up, dn):
    """vdd current less the two up sources, from the vdd current (A, as ngspice signs it) and the
    (outp, outn) currents of the idle, up and dn points"""
    source_p, source_n = up[0] - idle[0], dn[1] - idle[1]
    for name, current in (("outp", source_p), ("outn", source_n)):
        if current <= 0:
            raise BenchError(f"the {name} up source delivers no current ({current:.3g} A)")
    total = -supply
    if total <= 0:
        raise BenchError(f"vdd delivers no current ({total:.3g} A)")
    return {
        "idd_ua": (total - source_p - source_n) * 1e6,
        "vdd_ua": total * 1e6,
        "source_outp_ua": source_p * 1e6,
        "source_outn_ua": source_n * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        supply = point(folder, "supply_cmfb.txt", ("i(vdd)",))["i(vdd)"]
        result = figures(supply, *(output_currents(folder, state) for state in ("idle", "up", "dn")))
        first, per_point, stepping = newton(os.path.join(folder, "run.log"))
        result.update(newton_first_op=first, newton_per_point=per_point, newton_stepping=stepping)
    except BenchError as error:
        print(f"supply.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
