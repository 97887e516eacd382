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


def operating_point(powers=(-48, -42, -36), vth=0.020, front=0.6e-3, preamp=4e-3, gain=20.0, vg_drop=2.5e-6):
    return "\n".join([
        "powers " + " ".join(f"{power:g}" for power in powers),
        f"vg_drop_v {vg_drop:.6E}",
        f"front_noise_v {front:.6g}",
        f"vth_v {vth:.6g}",
        f"preamp_gain {gain:.6g}",
        f"preamp_noise_v {preamp:.6g}",
    ]) + "\n"


def code_samples(power, one, zero, worst_one_bit=None, worst_zero_bit=None, dip=0.0):
    """Lines for one power: ones at one, zeros at zero, and one bit of each kind nearer the threshold by dip."""
    lines = []
    for bit, sent in enumerate(CODE):
        level = one if sent == "1" else zero
        if bit == worst_one_bit:
            level -= dip
        if bit == worst_zero_bit:
            level += dip
        lines.append(f"{power:g} {bit} {sent} {level:.6E}")
    return lines


def write(folder, point, samples):
    (folder / "sens_op.txt").write_text(point)
    (folder / "sens_tran.txt").write_text("\n".join(samples) + "\n")


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done, figures


# the ones sit at vth - 10 mV, vth + 10 mV and vth + 50 mV, the zeros far below
STANDARD = (code_samples(-48, 0.010, -0.100) + code_samples(-42, 0.030, -0.100)
            + code_samples(-36, 0.070, -0.100))
SIGMA = math.hypot(0.6e-3, 4e-3 / 20)
CROSSING = -48 + (3.09 * SIGMA + 0.010) / (0.020 / 6)


def test_known_answer(tmp_path):
    write(tmp_path, operating_point(), STANDARD)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["sigma_mv"] == pytest.approx(SIGMA * 1e3, abs=1e-3)
    assert figures["sigma_preamp_mv"] == pytest.approx(0.2, abs=1e-4)
    assert figures["vth_mv"] == pytest.approx(20.0, abs=1e-3)
    assert figures["margin_one_m48_mv"] == pytest.approx(-10.0, abs=1e-3)
    assert figures["margin_one_m42_mv"] == pytest.approx(10.0, abs=1e-3)
    assert figures["margin_zero_m36_mv"] == pytest.approx(120.0, abs=1e-3)
    assert figures["vg_drop_mv"] == pytest.approx(2.5e-3, abs=1e-5)
    assert figures["sensitivity_dbm"] == pytest.approx(CROSSING, abs=2e-3)
    assert CROSSING == pytest.approx(-44.414, abs=1e-3)
    assert figures["sensitivity_extrapolated"] == 0
    assert "note:" not in done.stdout


def test_lines_in_any_order(tmp_path):
    write(tmp_path, operating_point(), list(reversed(STANDARD)))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["sensitivity_dbm"] == pytest.approx(CROSSING, abs=2e-3)


@pytest.mark.parametrize("bit", [0, 2, 13])
def test_smallest_one_margin(bit):
    samples = sens_post.parse_samples(code_samples(-42, 0.050, -0.050, worst_one_bit=bit, dip=0.020), [-42])[-42]
    one, zero = sens_post.margins(samples, 0.020)
    assert one == pytest.approx(0.010)
    assert zero == pytest.approx(0.070)


@pytest.mark.parametrize("bit", [1, 5, 12])
def test_smallest_zero_margin(bit):
    samples = sens_post.parse_samples(code_samples(-42, 0.050, -0.050, worst_zero_bit=bit, dip=0.060), [-42])[-42]
    one, zero = sens_post.margins(samples, 0.020)
    assert one == pytest.approx(0.030)
    assert zero == pytest.approx(0.010)


@pytest.mark.parametrize("one, zero, worst", [(0.040, -0.100, 0.020), (0.100, 0.0, 0.020), (0.030, 0.015, 0.005)])
def test_worst_of_ones_and_zeros(tmp_path, one, zero, worst):
    # at -42 dBm the worst margin is set by the ones, by the zeros, or by the zeros near vth
    samples = code_samples(-48, 0.010, -0.100) + code_samples(-42, one, zero) + code_samples(-36, 0.070, -0.100)
    write(tmp_path, operating_point(), samples)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert min(figures["margin_one_m42_mv"], figures["margin_zero_m42_mv"]) == pytest.approx(worst * 1e3)
    expected = -48 + (3.09 * SIGMA + 0.010) / ((worst + 0.010) / 6)
    assert figures["sensitivity_dbm"] == pytest.approx(expected, abs=2e-3)


def test_dip_at_a_higher_power_is_not_skipped():
    powers = [-48, -42, -36]
    level, extrapolated = sens_post.sensitivity(powers, [0.004, -0.002, 0.010], 0.002)
    assert level == pytest.approx(-42 + 0.004 / (0.012 / 6))
    assert not extrapolated


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_power_order(order):
    powers, worst = [-48, -42, -36], [-0.010, 0.010, 0.050]
    level, _ = sens_post.sensitivity([powers[i] for i in order], [worst[i] for i in order], 0.0)
    assert level == pytest.approx(-45.0)


def test_extrapolated_below(tmp_path):
    samples = code_samples(-48, 0.030, -0.100) + code_samples(-42, 0.040, -0.100) + code_samples(-36, 0.070, -0.100)
    write(tmp_path, operating_point(), samples)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["sensitivity_extrapolated"] == 1
    assert "note:" in done.stdout
    assert figures["sensitivity_dbm"] == pytest.approx(-48 - (0.010 - 3.09 * SIGMA) / (0.010 / 6), abs=2e-3)


def test_extrapolated_above(tmp_path):
    samples = code_samples(-48, 0.000, -0.100) + code_samples(-42, 0.010, -0.100) + code_samples(-36, 0.020, -0.100)
    write(tmp_path, operating_point(), samples)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["sensitivity_extrapolated"] == 1
    assert figures["sensitivity_dbm"] == pytest.approx(-36 + 3.09 * SIGMA / (0.010 / 6), abs=2e-3)
    assert figures["sensitivity_dbm"] > -36


def test_margin_that_never_grows_fails(tmp_path):
    samples = code_samples(-48, 0.015, -0.100) + code_samples(-42, 0.012, -0.100) + code_samples(-36, 0.010, -0.100)
    write(tmp_path, operating_point(), samples)
    done, figures = run(tmp_path)
    assert done.returncode != 0
    assert not figures


def broken_inputs():
    point = operating_point()
    yield "no noise", point.replace("front_noise_v 0.0006\n", ""), STANDARD
    yield "empty value", point.replace("front_noise_v 0.0006", "front_noise_v "), STANDARD
    yield "text", point.replace("vth_v 0.02", "vth_v abc"), STANDARD
    yield "nan", point.replace("vth_v 0.02", "vth_v nan"), STANDARD
    yield "twice", point + "vth_v 0.02\n", STANDARD
    yield "zero gain", point.replace("preamp_gain 20", "preamp_gain 0"), STANDARD
    yield "one power", operating_point(powers=(-48,)), STANDARD[:14]
    yield "missing power", point, STANDARD[:28]
    yield "missing bit", point, STANDARD[:-1]
    yield "repeated bit", point, STANDARD[:-1] + [STANDARD[-2]]
    yield "wrong key", point, STANDARD[:-1] + ["-36 13 0 7.0E-02"]
    yield "unknown power", point, STANDARD + ["-30 0 1 0.5"]
    yield "short line", point, STANDARD[:-1] + ["-36 13 1"]
    yield "garbled level", point, STANDARD[:-1] + ["-36 13 1 0.07x"]
    yield "bit out of range", point, STANDARD + ["-36 14 1 0.07"]


@pytest.mark.parametrize("case", list(broken_inputs()), ids=lambda case: case[0])
def test_broken_input_fails(tmp_path, case):
    _, point, samples = case
    write(tmp_path, point, samples)
    done, figures = run(tmp_path)
    assert done.returncode != 0
    assert not figures


@pytest.mark.parametrize("name", ["sens_op.txt", "sens_tran.txt"])
def test_missing_file_fails(tmp_path, name):
    write(tmp_path, operating_point(), STANDARD)
    (tmp_path / name).unlink()
    done, figures = run(tmp_path)
    assert done.returncode != 0
    assert not figures
