import os
import sys

from benchdata import BenchError, newton, read_columns

CODES = (0, 7)
SHARES = (-0.06, -0.03, 0.0, 0.03, 0.06)


def dump_voltages(path):
    """{share of Ip: dump voltage} of one code"""
    table = read_columns(path, ("share", "dump"))
    found = {}
    for share, dump in zip(table["share"], table["dump"]):
        held = [value for value in SHARES if abs(share - value) < 1e-9]
        if not held:
            raise BenchError(f"{path}: unexpected share {share:g}")
        found[held[0]] = dump
    missing = [share for share in SHARES if share not in found]
    if missing:
        raise BenchError(f"{path}: no point at a share of {', '.join(f'{share:g}' for share in missing)}")
    return found


def name(share):
    if share == 0:
        return "dump_v"
    return f"dump_sinks_{'strong' if share > 0 else 'weak'}_{abs(share) * 100:g}pct_v"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = {}
    try:
        for code in CODES:
            for share, dump in dump_voltages(os.path.join(folder, f"clamp_{code}.txt")).items():
                figures[f"code{code}_{name(share)}"] = dump
        values = list(figures.values())
        figures["dump_least_v"] = min(values)
        figures["dump_greatest_v"] = max(values)
        first, per_point, stepping = newton(os.path.join(folder, "run.log"))
        figures.update(newton_first_op=first, newton_per_point=per_point, newton_stepping=stepping)
    except BenchError as error:
        print(f"clamp.py: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
