import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "sens_post.py"
CODE = "10111000110101"

spec = importlib.util.spec_from_file_location("sens_post", SCRIPT)
sens_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sens_post)

VTH = 0.020
SIGMA = math.hypot(0.6e-3, 4e-3 / 20)
TARGET = 3.09 * SIGMA


def operating_point(power=-44, front=0.6e-3, preamp=4e-3, gain=20.0, vg_drop=2.5e-6, skip=None):
    values = {"power_dbm": power, "vg_drop_v": vg_drop, "ve_silence_v": 0.9, "front_noise_v": front,
              "vth_dc_v": 0.012, "preamp_gain": gain, "preamp_noise_v": preamp}
    return "".join(f"{name} {value:.6g}\n" for name, value in values.items() if name != skip)


def samples(one=0.040, zero=-0.010, base=0.5e-3, changed=None):
    """Lines of both runs: deviations one and zero at the run's power, changed = {bit: deviation}."""
    changed = changed or {}
    lines = []
    for bit, sent in enumerate(CODE):
        deviation = changed.get(bit, one if sent == "1" else zero)
        lines.append(f"0 {bit} {sent} {base:.6E}")
        lines.append(f"1 {bit} {sent} {base + deviation:.6E}")
    return lines


def write(folder, point, lines, vth=VTH):
    (folder / "sens_op.txt").write_text(point)
    (folder / "trip.txt").write_text(f"vth_v {vth:.6g}\n")
    (folder / "sens_tran.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done, figures


def crossing(deviation, base=0.5e-3, power=-44):
    return power + 10 * math.log10((TARGET + VTH - base) / deviation)


def test_known_answer(tmp_path):
    write(tmp_path, operating_point(), samples())
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["sigma_mv"] == pytest.approx(SIGMA * 1e3, abs=1e-3)
    assert figures["sigma_preamp_mv"] == pytest.approx(0.2, abs=1e-4)
    assert figures["vth_mv"] == pytest.approx(20.0, abs=1e-3)
    assert figures["margin_one_run_mv"] == pytest.approx(20.5, abs=1e-3)
    assert figures["margin_zero_run_mv"] == pytest.approx(29.5, abs=1e-3)
    assert figures["margin_one_sensitivity_mv"] == pytest.approx(TARGET * 1e3, abs=1e-3)
    assert figures["vg_drop_mv"] == pytest.approx(2.5e-3, abs=1e-5)
    assert figures["sensitivity_dbm"] == pytest.approx(crossing(0.040), abs=2e-3)
    assert crossing(0.040) == pytest.approx(-46.71, abs=0.01)


def test_margins_are_scaled_after_the_carrier_free_level():
    # a residual that does not scale with power moves the crossing
    lines = samples(base=-2e-3)
    parsed = sens_post.parse_samples(lines)
    scale = sens_post.lowest_scale(parsed, VTH, TARGET)
    assert -44 + 10 * math.log10(scale) == pytest.approx(crossing(0.040, base=-2e-3), abs=1e-3)


@pytest.mark.parametrize("bit", [0, 13])
def test_weakest_one_sets_the_crossing_wherever_it_stands(tmp_path, bit):
    write(tmp_path, operating_point(), samples(changed={bit: 0.030}))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["sensitivity_dbm"] == pytest.approx(crossing(0.030), abs=2e-3)


@pytest.mark.parametrize("bit", [1, 12])
def test_zero_after_ones_bounds_from_above(tmp_path, bit):
    # a zero that rises by 5 mV at the run's power leaves the crossing alone
    write(tmp_path, operating_point(), samples(changed={bit: 0.005}))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["sensitivity_dbm"] == pytest.approx(crossing(0.040), abs=2e-3)
    assert figures["margin_zero_run_mv"] == pytest.approx(14.5, abs=1e-3)


def test_zero_that_rises_too_fast_gives_no_sensitivity(tmp_path):
    write(tmp_path, operating_point(), samples(changed={1: 0.050}))
    done, figures = run(tmp_path)
    assert done.returncode != 0
    assert "sensitivity_dbm" not in figures


def test_one_level_below_threshold_at_run_power_fails(tmp_path):
    write(tmp_path, operating_point(), samples(changed={2: 0.015}))
    done, figures = run(tmp_path)
    assert done.returncode != 0
    assert "not above V_TH" in done.stderr


def test_run_power_moves_the_answer_by_the_square_law(tmp_path):
    write(tmp_path, operating_point(power=-40), samples())
    done, figures = run(tmp_path)
    assert figures["sensitivity_dbm"] == pytest.approx(crossing(0.040, power=-40), abs=2e-3)


@pytest.mark.parametrize("skip", ["front_noise_v", "power_dbm", "vg_drop_v"])
def test_missing_operating_point_value_fails(tmp_path, skip):
    write(tmp_path, operating_point(skip=skip), samples())
    done, figures = run(tmp_path)
    assert done.returncode != 0
    assert not figures


def test_missing_files_fail(tmp_path):
    done, figures = run(tmp_path)
    assert done.returncode != 0
    assert not figures


def test_missing_trip_fails(tmp_path):
    write(tmp_path, operating_point(), samples())
    (tmp_path / "trip.txt").unlink()
    done, figures = run(tmp_path)
    assert done.returncode != 0


def test_garbled_sample_fails(tmp_path):
    lines = samples()
    lines[5] = "1 2 1 nan"
    write(tmp_path, operating_point(), lines)
    done, figures = run(tmp_path)
    assert done.returncode != 0


def test_missing_sample_fails(tmp_path):
    write(tmp_path, operating_point(), samples()[:-1])
    done, figures = run(tmp_path)
    assert done.returncode != 0


def test_misaligned_keying_fails(tmp_path):
    lines = samples()
    lines[3] = lines[3].replace(" 0 ", " 1 ", 1) if lines[3].split()[2] == "0" else lines[3]
    lines[2] = "1 1 1 1.0E-03"
    write(tmp_path, operating_point(), lines)
    done, figures = run(tmp_path)
    assert done.returncode != 0
    assert "keyed" in done.stderr


@pytest.mark.parametrize("order", [1, -1])
def test_interpolated_crossing_in_either_order(order):
    powers = [-54, -48, -42][::order]
    worst = [-0.010, 0.0, 0.020][::order]
    assert sens_post.interpolated(powers, worst, 0.005) == pytest.approx(-46.5, abs=1e-9)


def test_interpolated_takes_the_highest_crossing():
    # the margin dips below the target again at -42 dBm
    assert sens_post.interpolated([-54, -48, -42, -36], [0.0, 0.010, 0.0, 0.010], 0.005) == pytest.approx(-39.0)


@pytest.mark.parametrize("worst", [[0.010, 0.020, 0.030], [-0.030, -0.020, -0.010]])
def test_interpolated_needs_a_bracket(worst):
    with pytest.raises(sens_post.InputError):
        sens_post.interpolated([-54, -48, -42], worst, 0.005)


def test_power_names():
    assert sens_post.power_name(-44) == "m44"
    assert sens_post.power_name(-45.5) == "m45p5"
