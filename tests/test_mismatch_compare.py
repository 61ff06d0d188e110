import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))

import mismatch_compare as compare  # noqa: E402
from benchdata import BenchError  # noqa: E402

SWEEP = [0.4 + 0.1 * k for k in range(11)]
SOURCE = 80e-6


def write(path, vp, vn):
    lines = [" v-sweep i(vp) i(vn) v(xdut.xcore.dump)"]
    for v, p, n in zip(SWEEP, vp, vn):
        lines.append(f" {v:.10e} {p:.10e} {n:.10e} 7.0e-01")
    path.write_text("\n".join(lines) + "\n")


def sample(folder, mismatch_pct):
    """one sample whose outp up source is mismatch_pct above its down sink"""
    folder.mkdir(parents=True)
    up = SOURCE * (1 + mismatch_pct / 200)
    dn = SOURCE * (1 - mismatch_pct / 200)
    idle_p, idle_n = 1e-9, -1e-9
    write(folder / "mismatch_idle_7.txt", [idle_p] * 11, [idle_n] * 11)
    write(folder / "mismatch_up_7.txt", [idle_p + up] * 11, [idle_n - SOURCE] * 11)
    write(folder / "mismatch_dn_7.txt", [idle_p - dn] * 11, [idle_n + SOURCE] * 11)


def samples(tmp_path, values):
    for k, value in enumerate(values, start=1):
        sample(tmp_path / f"tt_sample_{k}", value)
    return tmp_path


def report(tmp_path, text):
    path = tmp_path / "report.txt"
    path.write_text(text)
    return path


SPREAD = [(-1) ** k * (1 + 0.1 * (k % 5)) for k in range(30)]


def test_sigma_of_known_samples(tmp_path):
    mean, sigma = compare.measured(samples(tmp_path, SPREAD))
    assert sigma == pytest.approx(statistics.stdev(SPREAD), rel=1e-6)
    assert mean == pytest.approx(statistics.mean(SPREAD), abs=1e-6)


def test_sign_follows_the_up_source(tmp_path):
    folder = tmp_path / "one"
    sample(folder, 2.0)
    assert compare.sample_mismatch(folder) == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("ratio, close", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_limit_on_both_sides(ratio, close):
    assert compare.compare(1.0, ratio)[1] is close


def test_prediction_read_from_the_report(tmp_path):
    path = report(tmp_path, "up/down mismatch at tt, code 0: sigma 1.1 %, 3 sigma 3.3 %\n"
                            "up/down mismatch at tt, code 7: sigma 0.9 %, 3 sigma 2.7 %\n")
    assert compare.predicted(path) == 0.9


@pytest.mark.parametrize("text", ["", "up/down mismatch at tt, code 7: sigma x %\n",
                                  "up/down mismatch at tt, code 7: sigma 0 %\n"])
def test_garbled_report_fails(tmp_path, text):
    with pytest.raises(BenchError):
        compare.predicted(report(tmp_path, text))


def test_missing_report_fails(tmp_path):
    with pytest.raises(BenchError):
        compare.predicted(tmp_path / "none.txt")


def test_too_few_samples_fail(tmp_path):
    with pytest.raises(BenchError):
        compare.measured(samples(tmp_path, SPREAD[:29]))


def test_garbled_sample_fails(tmp_path):
    folder = samples(tmp_path, SPREAD)
    (folder / "tt_sample_3" / "mismatch_up_7.txt").write_text(" v-sweep i(vp) i(vn) v(xdut.xcore.dump)\n 0.4 x 1 1\n")
    with pytest.raises(BenchError):
        compare.measured(folder)


def test_main_exit_status(tmp_path):
    folder = samples(tmp_path / "samples", SPREAD)
    sigma = statistics.stdev(SPREAD)
    good = report(tmp_path, f"up/down mismatch at tt, code 7: sigma {sigma:.4g} %\n")
    assert compare.main(["x", str(good), str(folder)]) == 0
    bad = report(tmp_path, f"up/down mismatch at tt, code 7: sigma {sigma * 2:.4g} %\n")
    assert compare.main(["x", str(bad), str(folder)]) == 1


@pytest.mark.parametrize("count, status", [("29", 0), ("30", 1), ("many", 2)])
def test_main_takes_the_sample_count(tmp_path, count, status):
    folder = samples(tmp_path / "samples", SPREAD[:29])
    sigma = statistics.stdev(SPREAD[:29])
    good = report(tmp_path, f"up/down mismatch at tt, code 7: sigma {sigma:.4g} %\n")
    assert compare.main(["x", str(good), str(folder), count]) == status
