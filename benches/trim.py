import os
import sys

from benchdata import BenchError, newton, read_columns


def pump_current(folder, code):
    """mean of the four source currents at one code, from the idle, up and dn operating points"""
    point = {}
    for state in ("idle", "up", "dn"):
        table = read_columns(os.path.join(folder, f"trim_{state}_{code}.txt"), ("i(vp)", "i(vn)"))
        if len(table["i(vp)"]) != 1:
            raise BenchError(f"trim_{state}_{code}.txt: expected one operating point, found {len(table['i(vp)'])}")
        point[state] = (table["i(vp)"][0], table["i(vn)"][0])
    idle, up, dn = point["idle"], point["up"], point["dn"]
    sources = (up[0] - idle[0], -(up[1] - idle[1]), -(dn[0] - idle[0]), dn[1] - idle[1])
    if min(sources) <= 0:
        raise BenchError(f"code {code}: a source delivers no current ({', '.join(f'{s:.3g}' for s in sources)} A)")
    return sum(sources) / 4


def figures(currents):
    """monotonic flag and worst step error against the end-point line, from Ip of codes 0 to 7"""
    if len(currents) != 8:
        raise BenchError(f"expected 8 codes, found {len(currents)}")
    steps = [b - a for a, b in zip(currents, currents[1:])]
    lsb = (currents[-1] - currents[0]) / 7
    if lsb <= 0:
        raise BenchError("Ip does not rise from code 0 to code 7")
    errors = [abs(step / lsb - 1) for step in steps]
    worst = max(range(7), key=lambda k: errors[k])
    return {
        "monotonic": 1 if all(step > 0 for step in steps) else 0,
        "step_error_lsb": errors[worst],
        "worst_step": worst,
        "first_step_error_lsb": errors[0],
        "ip0_ua": currents[0] * 1e6,
        "ip7_ua": currents[-1] * 1e6,
        "lsb_ua": lsb * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures([pump_current(folder, code) for code in range(8)])
        first, per_point, stepping = newton(os.path.join(folder, "run.log"))
        result.update(newton_first_op=first, newton_per_point=per_point, newton_stepping=stepping)
    except BenchError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
