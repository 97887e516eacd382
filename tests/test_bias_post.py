import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bias_post  # noqa: E402


def run(vbed_early=0.18, vbed_late=0.1856, end=30e-6, schematic_mv=185.589):
    """VBED steps from its early to its late level at 21 us; VBT follows 1 mV below."""
    time = np.linspace(0, end, 3001)
    vbed = np.where(time < 21e-6, vbed_early, vbed_late)
    return time, {"vbed": vbed, "vbt": vbed - 1e-3, "reference": np.full_like(time, 100e-9),
                  "vbed_schematic": np.full_like(time, schematic_mv)}


def test_known_answer():
    found = bias_post.figures(*run())
    assert found["vbed_mv"] == pytest.approx(185.6, abs=1e-6)
    assert found["vbt_mv"] == pytest.approx(184.6, abs=1e-6)
    assert found["iref_na"] == pytest.approx(100.0, abs=1e-6)
    assert found["vbed_shift_mv"] == pytest.approx(0.011, abs=1e-6)


@pytest.mark.parametrize("early, late", [(0.180, 0.186), (0.186, 0.180)])
def test_drift_in_both_directions(early, late):
    found = bias_post.figures(*run(vbed_early=early, vbed_late=late))
    assert found["drift_mv"] == pytest.approx((late - early) * 1e3, abs=1e-6)


def test_shift_follows_the_schematic_figure():
    low = bias_post.figures(*run(schematic_mv=180.0))["vbed_shift_mv"]
    high = bias_post.figures(*run(schematic_mv=190.0))["vbed_shift_mv"]
    assert (low, high) == (pytest.approx(5.6), pytest.approx(-4.4))


def test_run_ending_inside_the_window_fails():
    with pytest.raises(ValueError, match="outside the run"):
        bias_post.figures(*run(end=28e-6))


def write(folder, time, trace):
    columns = []
    for name in bias_post.TRACES:
        columns += [time, trace[name]]
    np.savetxt(folder / "bias.txt", np.column_stack(columns))


def post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "bias_post.py"), str(folder)],
                          capture_output=True, text=True)


def test_script_prints_every_figure(tmp_path):
    write(tmp_path, *run())
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"vbed_mv", "vbt_mv", "drift_mv", "iref_na", "vbed_shift_mv"}
    assert float(printed["vbed_shift_mv"]) == pytest.approx(0.011, abs=1e-4)


@pytest.mark.parametrize("text", ["0 1 2\n3 4 five\n", ""])
def test_garbled_or_empty_file_fails(tmp_path, text):
    (tmp_path / "bias.txt").write_text(text)
    result = post(tmp_path)
    assert result.returncode != 0
    assert "vbed_shift_mv" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0
    assert "vbed_shift_mv" not in result.stdout
