import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import isi_post  # noqa: E402

CASES = ROOT / "tests" / "cases" / "isi"


def sweep(trip=0.0117, gain=20.0):
    vdiff = np.arange(-50e-3, 100.05e-3, 0.1e-3)
    return vdiff, gain * (vdiff - trip)


def transient(end=40.1e-6, silence=0.3e-3, zero=-15.7e-3):
    time = np.concatenate((np.arange(0, 32.2e-6, 10e-9), np.arange(32.2e-6, end, 1e-9)))
    dv = np.where(time < 32.2e-6, silence, zero)
    vg = np.full_like(time, 0.1856)
    vbed = np.full_like(time, 0.1855)
    rfin = np.zeros_like(time)
    return time, dv, vg, vbed, rfin


def test_known_answer():
    found = isi_post.figures(*sweep(), *transient())
    assert found["vth_mv"] == pytest.approx(11.7, abs=1e-6)
    assert found["dv_silence_mv"] == pytest.approx(0.3, abs=1e-9)
    assert found["dv_zero_mv"] == pytest.approx(-15.7, abs=1e-9)
    assert found["vg_offset_mv"] == pytest.approx(0.1, abs=1e-9)
    assert found["zero_margin_mv"] == pytest.approx(27.4, abs=1e-6)


def test_trip_is_interpolated_between_the_points_around_zero():
    vdiff = np.array([0.0, 1e-3, 2e-3, 3e-3])
    split = np.array([-3e-3, -1e-3, 3e-3, 5e-3])
    assert isi_post.trip_point(vdiff, split) == pytest.approx(1.25e-3)


def test_trip_takes_the_last_point_below_zero():
    vdiff = np.array([0.0, 1e-3, 2e-3, 3e-3, 4e-3])
    split = np.array([-2e-3, 1e-3, -1e-3, 1e-3, 2e-3])
    assert isi_post.trip_point(vdiff, split) == pytest.approx(2.5e-3)


@pytest.mark.parametrize("first, second", [(0.0117, 0.0089), (0.0089, 0.0117)])
def test_unequal_trips_in_both_orders(first, second):
    low, high = sorted((first, second))
    margins = [isi_post.figures(*sweep(trip), *transient())["zero_margin_mv"] for trip in (first, second)]
    assert margins[0] - margins[1] == pytest.approx((first - second) * 1e3, abs=1e-6)
    assert min(margins) == pytest.approx(low * 1e3 + 15.7, abs=1e-6)
    assert max(margins) == pytest.approx(high * 1e3 + 15.7, abs=1e-6)


@pytest.mark.parametrize("first, second", [(-15.7e-3, -2.0e-3), (-2.0e-3, -15.7e-3)])
def test_unequal_zero_levels_in_both_orders(first, second):
    margins = [isi_post.figures(*sweep(), *transient(zero=zero))["zero_margin_mv"] for zero in (first, second)]
    assert margins[0] == pytest.approx(11.7 - first * 1e3, abs=1e-6)
    assert margins[1] == pytest.approx(11.7 - second * 1e3, abs=1e-6)


def test_late_window_is_averaged():
    time, dv, vg, vbed, rfin = transient()
    late = time > 39.9e-6
    dv[late] = -10e-3 + 10e-3 * (time[late] - 39.95e-6) / 0.1e-6
    assert isi_post.figures(*sweep(), time, dv, vg, vbed, rfin)["dv_zero_mv"] == pytest.approx(-5.0, abs=1e-3)


def test_lowest_vg_and_rfin():
    time, dv, vg, vbed, rfin = transient()
    vg[5000] = -0.4
    rfin[6000] = -0.75
    found = isi_post.figures(*sweep(), time, dv, vg, vbed, rfin)
    assert found["vg_low_v"] == pytest.approx(-0.4)
    assert found["rfin_low_v"] == pytest.approx(-0.75)


def test_lows_before_the_one_are_left_out():
    time, dv, vg, vbed, rfin = transient()
    vg[time < 32.1e-6] = 0.0
    rfin[time < 32.1e-6] = -1.0
    vg[6000] = 0.05
    found = isi_post.figures(*sweep(), time, dv, vg, vbed, rfin)
    assert found["vg_low_v"] == pytest.approx(0.05)
    assert found["rfin_low_v"] == pytest.approx(0.0)


@pytest.mark.parametrize("end", [40.0e-6, 40.04e-6, 36e-6])
def test_run_ending_before_the_window_fails(end):
    with pytest.raises(ValueError):
        isi_post.figures(*sweep(), *transient(end=end))


def test_trip_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        isi_post.figures(*sweep(trip=0.2), *transient())
    with pytest.raises(ValueError):
        isi_post.figures(*sweep(trip=-0.1), *transient())


def test_falling_split_fails():
    vdiff, split = sweep()
    with pytest.raises(ValueError):
        isi_post.trip_point(vdiff, -split)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "isi_post.py")],
                          env=env, capture_output=True, text=True)


def test_script_reads_the_deck_files():
    result = run_post(CASES / "good")
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(found["vth_mv"]) == pytest.approx(11.5)
    assert float(found["dv_silence_mv"]) == pytest.approx(0.5)
    assert float(found["dv_zero_mv"]) == pytest.approx(-15.0)
    assert float(found["vg_offset_mv"]) == pytest.approx(0.2)
    assert float(found["zero_margin_mv"]) == pytest.approx(26.5)
    assert float(found["vg_low_v"]) == pytest.approx(-0.3)
    assert float(found["rfin_low_v"]) == pytest.approx(-0.6)


@pytest.mark.parametrize("case", ["garbled", "short_run", "no_trip", "columns"])
def test_bad_cases_fail(case):
    result = run_post(CASES / case)
    assert result.returncode != 0
    assert "zero_margin_mv" not in result.stdout


def test_missing_files_fail(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "zero_margin_mv" not in result.stdout
