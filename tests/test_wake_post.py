import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import wake_post  # noqa: E402

VDD = 1.2
CODE = 11829
FLIPPED = 10805
PRE_A_FALL = 26.26e-6


def run(sent, read=None, end=105e-6, pre_a_fall=PRE_A_FALL, envelope_code=None):
    """Waveforms of a receiver whose latch takes `read(edge_time)` at each rising edge."""
    time = np.arange(0, end, 10e-9)
    phase = np.mod(time, 2.5e-6)
    clock = VDD * ((phase > 0) & (phase < 1.25e-6))
    edges = np.arange(0, end, 2.5e-6)
    decision = np.zeros_like(time)
    for edge in edges:
        if read is not None and read(edge):
            decision[(time > edge + 50e-9) & (time < edge + 2.5e-6 + 50e-9)] = VDD
    envelope = np.zeros_like(time)
    code = sent if envelope_code is None else envelope_code
    if code >= 0:
        for bit, value in enumerate(wake_post.code_bits(code)):
            start = (32.2 + 5 * bit) * 1e-6
            if value:
                envelope[(time > start) & (time < start + 5e-6)] = 1.0
    pre_a = VDD * (time < pre_a_fall)
    return time, {"d": decision, "clk": clock, "pre_a": pre_a, "envelope": envelope,
                  "sent": np.full_like(time, sent), "level": np.full_like(time, VDD)}


def receiver(code, wrong=()):
    """Reads each bit of the code at both samples, with the bits in `wrong` read inverted."""
    bits = wake_post.code_bits(code)

    def read(edge):
        bit = int(np.floor((edge * 1e6 - 32.2) / 5))
        if not 0 <= bit < 14:
            return False
        return bool(bits[bit]) != (bit in wrong)
    return read


def test_code_read_without_error():
    time, trace = run(CODE, receiver(CODE))
    assert wake_post.late_errors(time, trace) == 0


@pytest.mark.parametrize("wrong", [(3,), (10,), (0, 13), (2, 5, 9)])
def test_each_wrong_bit_counts_once(wrong):
    time, trace = run(CODE, receiver(CODE, wrong))
    assert wake_post.late_errors(time, trace) == len(wrong)


def test_a_one_read_as_zero_and_a_zero_read_as_one_both_count():
    # CODE[10] is a one and CODE[3] a zero
    time, trace = run(CODE, receiver(CODE, (3,)))
    zero_read_as_one = wake_post.late_errors(time, trace)
    time, trace = run(CODE, receiver(CODE, (10,)))
    one_read_as_zero = wake_post.late_errors(time, trace)
    assert (zero_read_as_one, one_read_as_zero) == (1, 1)


def test_flipped_code_against_the_bits_sent():
    time, trace = run(FLIPPED, receiver(FLIPPED))
    assert wake_post.late_errors(time, trace) == 0
    time, trace = run(FLIPPED, receiver(CODE))
    assert wake_post.late_errors(time, trace) == 1


def test_only_the_late_sample_is_read():
    # wrong at the early sample of every bit, right at the late one
    right = receiver(CODE)

    def early_wrong(edge):
        early = (edge * 1e6 - 32.2) % 5 < 2.5
        return right(edge) != early
    time, trace = run(CODE, early_wrong)
    assert wake_post.late_errors(time, trace) == 0


def test_carrier_that_is_not_the_code_sent_fails():
    time, trace = run(CODE, receiver(CODE), envelope_code=FLIPPED)
    with pytest.raises(ValueError, match="not the code sent"):
        wake_post.late_errors(time, trace)


def test_run_ending_before_the_last_bit_fails():
    time, trace = run(CODE, receiver(CODE), end=100e-6)
    with pytest.raises(ValueError, match="late sample of bit 13"):
        wake_post.late_errors(time, trace)


def test_silent_counts():
    time, trace = run(-1)
    assert wake_post.silent_counts(time, trace) == (31, 0)


@pytest.mark.parametrize("edges", [(40e-6,), (40e-6, 90e-6)])
def test_silent_ones_are_counted(edges):
    time, trace = run(-1, lambda edge: any(abs(edge - at) < 1e-9 for at in edges))
    assert wake_post.silent_counts(time, trace) == (31, len(edges))


def test_silent_ones_before_pre_a_falls_are_not_counted():
    time, trace = run(-1, lambda edge: edge < 25e-6)
    assert wake_post.silent_counts(time, trace) == (31, 0)


def test_silent_run_with_a_carrier_fails():
    time, trace = run(-1, envelope_code=CODE)
    with pytest.raises(ValueError, match="carrier"):
        wake_post.silent_counts(time, trace)


def test_silent_pre_a_that_never_falls_fails():
    time, trace = run(-1, pre_a_fall=1)
    with pytest.raises(ValueError, match="PRE_A"):
        wake_post.silent_counts(time, trace)


def write(folder, time, trace):
    columns = []
    for name in wake_post.TRACES:
        columns += [time, trace[name]]
    np.savetxt(folder / "wake.txt", np.column_stack(columns))


def post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "wake_post.py"), str(folder)],
                          capture_output=True, text=True)


def test_script_prints_errors(tmp_path):
    write(tmp_path, *run(CODE, receiver(CODE, (4, 7))))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "decision_errors = 2"


def test_script_prints_silent_counts(tmp_path):
    write(tmp_path, *run(-1, lambda edge: abs(edge - 50e-6) < 1e-9))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["decisions_read = 31", "decisions_one = 1"]


def test_missing_file_fails(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "wake.txt").write_text("0 1 2\n3 4 five\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_wrong_column_count_fails(tmp_path):
    np.savetxt(tmp_path / "wake.txt", np.zeros((200, 10)))
    result = post(tmp_path)
    assert result.returncode != 0
