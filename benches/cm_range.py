import os
import sys

from benchdata import BenchError, newton, read_columns

LOADS = (-5e-6, -2.5e-6, -1e-6, 0.0, 1e-6, 2.5e-6, 5e-6)
DIFFERENTIAL = (-1.0, 0.0, 1.0)
COMMON_MODE = 0.9


def errors(path, loads=LOADS, differential=DIFFERENTIAL):
    """{(load into each output in A, Vd): common-mode error in mV} at every load and Vd given"""
    table = read_columns(path, ("load", "v-sweep", "v(outp)", "v(outn)"))
    found = {}
    for k, (load, swept) in enumerate(zip(table["load"], table["v-sweep"])):
        held_load = [value for value in loads if abs(load - value) < 1e-12]
        held_vd = [value for value in differential if abs(swept - value) < 1e-6]
        if not held_load or not held_vd:
            raise BenchError(f"{path}: unexpected point at a load of {load * 1e6:g} uA and Vd = {swept:g} V")
        key = (held_load[0], held_vd[0])
        if key in found:
            raise BenchError(f"{path}: two points at a load of {key[0] * 1e6:g} uA and Vd = {key[1]:g} V")
        outp, outn = table["v(outp)"][k], table["v(outn)"][k]
        if abs(outp - outn - key[1]) > 1e-3:
            raise BenchError(f"{path}: v(outp) - v(outn) is {outp - outn:.4f} V at Vd = {key[1]:g} V")
        found[key] = ((outp + outn) / 2 - COMMON_MODE) * 1e3
    missing = [(load, vd) for load in loads for vd in differential if (load, vd) not in found]
    if missing:
        where = ", ".join(f"{load * 1e6:g} uA and Vd = {vd:g} V" for load, vd in missing)
        raise BenchError(f"{path}: no point at a load of {where}")
    return found


def worst(found):
    """(|error| in mV, load, Vd) of the point farthest from the common-mode target"""
    key = max(found, key=lambda point: abs(found[point]))
    return abs(found[key]), key[0], key[1]


def name(load, vd):
    words = ["error"]
    if load != 0:
        words.append(f"{'pushed' if load > 0 else 'drawn'}_{abs(load) * 1e6:g}ua".replace(".", "p"))
    if vd != 0:
        words.append(f"vd_{'plus' if vd > 0 else 'minus'}{abs(vd):g}".replace(".", "p"))
    return "_".join(words + ["mv"])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = errors(os.path.join(folder, "cm_range.txt"))
        figures = {name(load, vd): found[load, vd] for vd in DIFFERENTIAL for load in LOADS}
        error, load, vd = worst(found)
        figures.update(worst_mv=error, worst_load_ua=load * 1e6, worst_vd=vd)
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
