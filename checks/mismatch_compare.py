"""usage: python3 checks/mismatch_compare.py REPORT SAMPLES_FOLDER [SAMPLES]"""
import glob
import os
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from benchdata import BenchError  # noqa: E402
from mismatch import source_currents  # noqa: E402

CODE = 7
OUTPUT = 0.9
SAMPLES = 30
TOLERANCE = 0.3


def predicted(report):
    try:
        text = Path(report).read_text()
    except OSError as error:
        raise BenchError(f"{report}: {error.strerror}") from None
    found = re.findall(rf"^up/down mismatch at tt, code {CODE}: sigma (\S+) %", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{report}: no single line of the code {CODE} prediction")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{report}: prediction '{found[0]}' is not a number") from None
    if not value > 0:
        raise BenchError(f"{report}: prediction {value} is not positive")
    return value


def sample_mismatch(folder):
    """signed (Iup - Idn) over their mean at outp = 0.9 V, code 7, in %"""
    sweep, currents, _, _ = source_currents(folder, CODE)
    nearest = min(range(len(sweep)), key=lambda k: abs(sweep[k] - OUTPUT))
    if abs(sweep[nearest] - OUTPUT) > 1e-6:
        raise BenchError(f"{folder}: the sweep has no point at {OUTPUT} V")
    up, dn = currents["outp up"][nearest], currents["outp dn"][nearest]
    return (up - dn) / ((up + dn) / 2) * 100


def measured(samples_folder, count=SAMPLES):
    folders = sorted(glob.glob(os.path.join(samples_folder, "tt_sample_*")))
    if len(folders) != count:
        raise BenchError(f"{samples_folder}: {len(folders)} sample folders, not {count}")
    values = [sample_mismatch(folder) for folder in folders]
    return statistics.mean(values), statistics.stdev(values)


def compare(prediction, sigma):
    ratio = sigma / prediction
    return ratio, abs(ratio - 1) <= TOLERANCE


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        count = int(argv[3]) if len(argv) == 4 else SAMPLES
    except ValueError:
        print(f"mismatch_compare: sample count '{argv[3]}' is not a whole number", file=sys.stderr)
        return 2
    try:
        prediction = predicted(argv[1])
        mean, sigma = measured(argv[2], count)
    except BenchError as error:
        print(f"mismatch_compare: {error}", file=sys.stderr)
        return 1
    ratio, close = compare(prediction, sigma)
    print(f"predicted sigma {prediction:.4g} %, {count} samples: mean {mean:.4g} %, sigma {sigma:.4g} %, "
          f"ratio {ratio:.3f} ({'within' if close else 'outside'} {TOLERANCE * 100:.0f} %)")
    return 0 if close else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
