import os
import sys

from benchdata import BenchError, newton, read_columns

COMMON_MODE = 0.9
BAND = 20e-3
RAMP_END = 2e-6
STARTUP_END = 30e-6
UP_AT = 1e-6
UP_RELEASED = 4e-6
SLEW_END = 19e-6


def window(path, start, end):
    """time and common mode of a wrdata file, checked to cover start to end"""
    wave = read_columns(path, ("time", "cm"))
    time, common_mode = wave["time"], wave["cm"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path}: time goes backwards")
    if time[0] > start:
        raise BenchError(f"{path}: starts at {time[0] * 1e6:g} us, after {start * 1e6:g} us")
    if time[-1] < end * (1 - 1e-9):
        raise BenchError(f"{path}: ends at {time[-1] * 1e6:g} us, before {end * 1e6:g} us")
    return time, common_mode


def excursion(time, common_mode, start):
    """(largest |common mode - 0.9 V| from start on, common mode there)"""
    return max((abs(value - COMMON_MODE), value) for t, value in zip(time, common_mode) if t >= start)


def recovery(time, common_mode, start):
    """(time from start until the common mode stays within the band, 1); a common mode still
    outside the band at the end is not refused but gives (time from start to the end, 0), so a
    recovery that never comes reads longer than any within the run"""
    error = [value - COMMON_MODE for value in common_mode]
    if abs(error[-1]) > BAND:
        return time[-1] - start, 0
    outside = [k for k, t in enumerate(time) if t >= start and abs(error[k]) > BAND]
    if not outside:
        return 0.0, 1
    last = outside[-1]

    # the band edge on the side of the last point outside, between it and the next point
    edge = BAND if error[last] > 0 else -BAND
    share = (edge - error[last]) / (error[last + 1] - error[last])
    crossing = time[last] + share * (time[last + 1] - time[last])
    return crossing - start, 1


def figures(folder):
    found = {}
    time, common_mode = window(os.path.join(folder, "cm_startup.txt"), RAMP_END, STARTUP_END)
    size, peak = excursion(time, common_mode, RAMP_END)
    settle, settled = recovery(time, common_mode, RAMP_END)
    found.update(startup_excursion_mv=size * 1e3, startup_peak_v=peak, startup_recovery_us=settle * 1e6,
                 startup_recovered=settled, startup_final_mv=(common_mode[-1] - COMMON_MODE) * 1e3)

    time, common_mode = window(os.path.join(folder, "cm_slew.txt"), UP_AT, SLEW_END)
    rest = [value for t, value in zip(time, common_mode) if t <= UP_AT][-1]
    size, peak = excursion(time, common_mode, UP_AT)
    settle, settled = recovery(time, common_mode, UP_RELEASED)
    found.update(slew_rest_mv=(rest - COMMON_MODE) * 1e3, slew_excursion_mv=size * 1e3, slew_peak_v=peak,
                 slew_recovery_us=settle * 1e6, slew_recovered=settled,
                 slew_final_mv=(common_mode[-1] - COMMON_MODE) * 1e3)

    first, per_point, stepping = newton(os.path.join(folder, "run.log"))
    found.update(newton_first_op=first, newton_per_point=per_point, newton_stepping=stepping)
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = figures(folder)
    except BenchError as error:
        print(f"cm_startup.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
