import os
import sys

from benchdata import BenchError, newton, read_columns

LOADS = (-5e-6, -2.5e-6, -1e-6, 0.0, 1e-6, 2.5e-6, 5e-6)
COMMON_MODE = 0.9


def errors(path):
    """{load into each output in A: common-mode error in mV}"""
    table = read_columns(path, ("load", "v(outp)", "v(outn)"))
    found = {}
    for load, outp, outn in zip(table["load"], table["v(outp)"], table["v(outn)"]):
        held = [value for value in LOADS if abs(load - value) < 1e-12]
        if not held:
            raise BenchError(f"{path}: unexpected load {load:g} A")
        found[held[0]] = ((outp + outn) / 2 - COMMON_MODE) * 1e3
    missing = [load for load in LOADS if load not in found]
    if missing:
        raise BenchError(f"{path}: no point at a load of {', '.join(f'{load * 1e6:g}' for load in missing)} uA")
    return found


def name(load):
    if load == 0:
        return "error_mv"
    return f"error_{'pushed' if load > 0 else 'drawn'}_{abs(load) * 1e6:g}ua_mv".replace(".", "p")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = errors(os.path.join(folder, "cm_range.txt"))
        figures = {name(load): error for load, error in found.items()}
        figures["worst_mv"] = max(abs(error) for error in found.values())
        first, per_point, stepping = newton(os.path.join(folder, "run.log"))
        figures.update(newton_first_op=first, newton_per_point=per_point, newton_stepping=stepping)
    except BenchError as error:
        print(f"cm_range.py: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
