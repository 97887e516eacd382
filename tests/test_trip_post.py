import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trip_post  # noqa: E402

VDD = 1.2


def ramp(trip, start=-8e-3, slope=200.0, end=160e-6, noise_edges=()):
    """Ramp of VBASE - VE with a comparator that reads one above `trip` at each rising edge."""
    time = np.arange(0, end, 10e-9)
    difference = start + slope * time
    phase = np.mod(time - 1e-6, 2.5e-6)
    clock = VDD * ((time >= 1e-6) & (phase < 1.25e-6))
    decision = np.zeros_like(time)
    for edge in np.arange(1e-6, end, 2.5e-6):
        one = start + slope * edge > trip or any(abs(edge - at) < 1e-9 for at in noise_edges)
        if one:
            decision[(time > edge + 20e-9) & (time < edge + 2.5e-6 + 20e-9)] = VDD
    return time, difference, decision, clock


@pytest.mark.parametrize("trip", [4.3e-3, 11.7e-3, 12.05e-3])
def test_trip_midway_between_last_zero_and_first_one(trip):
    time, difference, decision, clock = ramp(trip)
    found = trip_post.trip_v(time, difference, decision, clock, VDD)
    assert abs(found - trip) <= 0.25e-3 + 1e-9


def test_known_answer():
    # edges at 1 + 2.5 k us read -7.8 + 0.5 k mV, so a trip at 12.1 mV lies between 11.7 and 12.2
    time, difference, decision, clock = ramp(12.1e-3)
    assert trip_post.trip_v(time, difference, decision, clock, VDD) == pytest.approx(11.95e-3, abs=1e-6)


def test_higher_trip_reads_higher():
    low = trip_post.trip_v(*ramp(6e-3), VDD)
    high = trip_post.trip_v(*ramp(9e-3), VDD)
    assert high - low == pytest.approx(3e-3, abs=0.5e-3)


def test_first_one_counts_even_after_noise():
    time, difference, decision, clock = ramp(12.1e-3, noise_edges=(41e-6,))
    assert trip_post.trip_v(time, difference, decision, clock, VDD) < 0


def test_never_trips_fails():
    with pytest.raises(ValueError, match="no decision reads one"):
        trip_post.trip_v(*ramp(50e-3), VDD)


def test_one_from_the_start_fails():
    with pytest.raises(ValueError, match="first decision"):
        trip_post.trip_v(*ramp(-20e-3), VDD)


def write(folder, time, difference, decision, clock):
    columns = []
    for trace in (difference, decision, clock, np.full_like(time, VDD)):
        columns += [time, trace]
    np.savetxt(folder / "trip_wave.txt", np.column_stack(columns))


def post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "trip_post.py"), str(folder)],
                          capture_output=True, text=True)


def test_script_prints_and_writes_the_trip(tmp_path):
    write(tmp_path, *ramp(12.1e-3))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "trip_mv" and float(value) == pytest.approx(11.95, abs=0.01)
    written = (tmp_path / "trip.txt").read_text().split()
    assert written[0] == "vth_v" and float(written[1]) == pytest.approx(11.95e-3, abs=1e-5)


@pytest.mark.parametrize("text", ["0 1 2\n3 4 five\n", ""])
def test_garbled_or_empty_file_fails(tmp_path, text):
    (tmp_path / "trip_wave.txt").write_text(text)
    result = post(tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "trip.txt").exists()


def test_missing_file_fails(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0
    assert "trip_mv" not in result.stdout
