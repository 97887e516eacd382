import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import wakeup_post  # noqa: E402

VDD = 1.2
PD_FALL = 11.35e-6
PRE_A_FALL = 26.26e-6


def square(time, period, high_from, high_to, edge=20e-9):
    phase = np.mod(time, period)
    rise = np.clip((phase - high_from) / edge, 0, 1)
    fall = np.clip((phase - high_to) / edge, 0, 1)
    return VDD * (rise - fall)


def step_down(time, at, edge=20e-9):
    return VDD * (1 - np.clip((time - at) / edge, 0, 1))


def waveforms(end=212e-6):
    time = np.arange(0, end, 5e-9)
    clock = square(time, 2.5e-6, 0, 1.25e-6)
    pd = step_down(time, PD_FALL)
    pre_a = step_down(time, PRE_A_FALL)
    dv_mv = np.full_like(time, 0.25)
    decision = np.zeros_like(time)
    return time, dv_mv, decision, clock, pd, pre_a


def t_valid(time, dv_mv, decision, clock, pd, pre_a, op_mv=0.25):
    return wakeup_post.valid_time(time, dv_mv, op_mv, decision, clock, pd, pre_a, VDD)[0]


def test_settled_receiver_is_valid_at_first_edge_after_pre_a():
    assert t_valid(*waveforms()) == pytest.approx(27.5 - 11.36, abs=0.02)


def test_late_baseline_error_moves_t_valid():
    time, dv_mv, decision, clock, pd, pre_a = waveforms()
    dv_mv[(time > 26.3e-6) & (time < 40.1e-6)] = 0.25 + 2.5
    assert t_valid(time, dv_mv, decision, clock, pd, pre_a) == pytest.approx(42.5 - 11.36, abs=0.02)


def test_window_is_two_millivolts_either_way():
    time, dv_mv, decision, clock, pd, pre_a = waveforms()
    dv_mv[(time > 26.3e-6) & (time < 60.1e-6)] = 0.25 - 1.5
    assert t_valid(time, dv_mv, decision, clock, pd, pre_a) == pytest.approx(27.5 - 11.36, abs=0.02)
    dv_mv[(time > 26.3e-6) & (time < 60.1e-6)] = 0.25 - 2.5
    assert t_valid(time, dv_mv, decision, clock, pd, pre_a) == pytest.approx(62.5 - 11.36, abs=0.02)
    dv_mv[(time > 26.3e-6) & (time < 60.1e-6)] = 0.25 + 2.5
    assert t_valid(time, dv_mv, decision, clock, pd, pre_a) == pytest.approx(62.5 - 11.36, abs=0.02)


def test_one_decision_moves_t_valid_past_its_edge():
    time, dv_mv, decision, clock, pd, pre_a = waveforms()
    decision[(time > 50.1e-6) & (time < 52.4e-6)] = VDD
    assert t_valid(time, dv_mv, decision, clock, pd, pre_a) == pytest.approx(52.5 - 11.36, abs=0.02)


@pytest.mark.parametrize("shift", [1e-12, -1e-12])
def test_one_is_charged_to_the_edge_that_made_it(shift):
    time, dv_mv, decision, _, pd, pre_a = waveforms()
    clock = square(time, 2.5e-6, shift, 1.25e-6)
    decision[(time > 30.05e-6) & (time < 31.4e-6)] = VDD
    assert t_valid(time, dv_mv, decision, clock, pd, pre_a) == pytest.approx(32.5 - 11.36, abs=0.02)


@pytest.mark.parametrize("decision_first", [True, False])
def test_latest_fault_wins_in_either_order(decision_first):
    time, dv_mv, decision, clock, pd, pre_a = waveforms()
    early, late = (50.1e-6, 52.4e-6), (80.1e-6, 82.4e-6)
    decision_window, dv_window = (early, late) if decision_first else (late, early)
    decision[(time > decision_window[0]) & (time < decision_window[1])] = VDD
    dv_mv[(time > dv_window[0]) & (time < dv_window[1])] = 0.25 + 3
    assert t_valid(time, dv_mv, decision, clock, pd, pre_a) == pytest.approx(82.5 - 11.36, abs=0.02)


def test_residual_is_taken_at_first_edge_after_pre_a():
    time, dv_mv, decision, clock, pd, pre_a = waveforms()
    dv_mv[:] = 0.25 + 1.5 * np.exp(-(time - 26.26e-6) / 100e-6)
    residual = wakeup_post.valid_time(time, dv_mv, 0.25, decision, clock, pd, pre_a, VDD)[1]
    assert residual == pytest.approx(1.5 * np.exp(-1.24e-6 / 100e-6), abs=0.01)


def test_short_run_fails():
    with pytest.raises(ValueError):
        t_valid(*waveforms(end=150e-6))


def test_receiver_never_valid_fails():
    time, dv_mv, decision, clock, pd, pre_a = waveforms()
    dv_mv[time > 26.3e-6] = 0.25 + 3
    with pytest.raises(ValueError):
        t_valid(time, dv_mv, decision, clock, pd, pre_a)


ONE_START = 26.25e-6


def one_waveforms(start=ONE_START, end=37e-6):
    """A receiver that reads the one at its first two decisions and the zero after it."""
    time = np.arange(0, end, 5e-9)
    clock = square(time, 2.5e-6, 0, 1.25e-6)
    pd = step_down(time, PD_FALL)
    pre_a = step_down(time, PRE_A_FALL)
    envelope = ((time > start) & (time < start + 5e-6)).astype(float)
    decision = np.where((time > start + 1.3e-6) & (time < start + 5.5e-6), VDD, 0.0)
    return time, decision, clock, pd, pre_a, envelope


def one_time(time, decision, clock, pd, pre_a, envelope):
    return wakeup_post.one_time(time, decision, clock, pd, pre_a, envelope, VDD)[0]


def early_one(time, decision, clock, pd, pre_a, envelope):
    return wakeup_post.one_time(time, decision, clock, pd, pre_a, envelope, VDD)[1]


def test_one_read_at_first_decision_after_pre_a():
    assert one_time(*one_waveforms()) == pytest.approx(27.5 - 11.36, abs=0.02)


def test_stuck_at_zero_fails():
    time, decision, clock, pd, pre_a, envelope = one_waveforms()
    with pytest.raises(ValueError, match="reads zero"):
        one_time(time, np.zeros_like(time), clock, pd, pre_a, envelope)


def test_stuck_at_one_fails():
    time, decision, clock, pd, pre_a, envelope = one_waveforms()
    with pytest.raises(ValueError, match="reads one at its later sample"):
        one_time(time, np.where(time > 27.6e-6, VDD, 0.0), clock, pd, pre_a, envelope)


@pytest.mark.parametrize("early", [True, False])
def test_zero_is_judged_at_its_later_sample(early):
    # the first decision after the one (1.25 us into the zero) may still read one
    time, decision, clock, pd, pre_a, envelope = one_waveforms()
    if early:
        decision[(time > 32.55e-6) & (time < 35.0e-6)] = VDD
    assert one_time(time, decision, clock, pd, pre_a, envelope) == pytest.approx(27.5 - 11.36, abs=0.02)
    assert early_one(time, decision, clock, pd, pre_a, envelope) == early


def test_zero_read_as_one_at_its_later_sample_fails():
    time, decision, clock, pd, pre_a, envelope = one_waveforms()
    decision[(time > 32.55e-6) & (time < 37.5e-6)] = VDD
    with pytest.raises(ValueError, match="reads one at its later sample"):
        one_time(time, decision, clock, pd, pre_a, envelope)


def test_one_read_late_fails():
    time, decision, clock, pd, pre_a, envelope = one_waveforms()
    decision[time < 28.8e-6] = 0
    with pytest.raises(ValueError, match="reads zero"):
        one_time(time, decision, clock, pd, pre_a, envelope)


def test_one_off_at_first_decision_fails():
    with pytest.raises(ValueError, match="is off"):
        one_time(*one_waveforms(start=28.0e-6, end=40e-6))


def test_run_ending_before_the_zero_fails():
    with pytest.raises(ValueError, match="ends before"):
        one_time(*one_waveforms(end=35.5e-6))


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "wakeup_post.py"), str(folder)],
                          capture_output=True, text=True)


def write_traces(path, time, traces):
    columns = []
    for trace in traces:
        columns += [time, trace]
    np.savetxt(path, np.column_stack(columns))


def silence_traces(late_phase=None):
    time, dv_mv, decision, clock, pd, pre_a = (x[::20] for x in waveforms())
    late_decision = decision.copy()
    late_decision[(time > 40.1e-6) & (time < 41.4e-6)] = VDD
    traces = {"dv_before": dv_mv * 1e-3, "dv_after": dv_mv * 1e-3, "dv_op": np.full_like(time, 0.25e-3),
              "d_before": decision, "d_after": decision, "clk": clock, "pd_before": pd, "pd_after": pd,
              "pre_a_before": pre_a, "pre_a_after": pre_a, "level": np.full_like(time, VDD)}
    if late_phase:
        traces[f"d_{late_phase}"] = late_decision
    return time, [traces[name] for name in wakeup_post.TRACES]


def one_traces(late_phase=None):
    time, decision, clock, pd, pre_a, envelope = one_waveforms()
    traces = {"d_before": decision, "d_after": decision, "clk": clock, "pd_before": pd, "pd_after": pd,
              "pre_a_before": pre_a, "pre_a_after": pre_a, "envelope_before": envelope,
              "envelope_after": envelope, "level": np.full_like(time, VDD)}
    if late_phase:
        # this phase's one is read a cycle late, so its first decision after PRE_A falls reads zero
        traces[f"pre_a_{late_phase}"] = step_down(time, 23.76e-6)
        traces[f"envelope_{late_phase}"] = ((time > 23.75e-6) & (time < 28.75e-6)).astype(float)
        traces[f"d_{late_phase}"] = np.where((time > 26.3e-6) & (time < 31.4e-6), VDD, 0.0)
    return time, [traces[name] for name in wakeup_post.ONE_TRACES]


def write_runs(folder, silence_late=None, one_traces_=None):
    write_traces(folder / "wakeup.txt", *silence_traces(silence_late))
    write_traces(folder / "wakeup_one.txt", *(one_traces_ or one_traces()))


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("later", ["before", "after"])
def test_script_prints_the_later_phase(tmp_path, later):
    write_runs(tmp_path, silence_late=later)
    figures = figures_of(run_post(tmp_path))
    assert figures[f"t_valid_silence_{later}_us"] == pytest.approx(42.5 - 11.36, abs=0.1)
    assert figures["t_valid_us"] == pytest.approx(42.5 - 11.36, abs=0.1)
    other = "after" if later == "before" else "before"
    assert figures[f"t_valid_silence_{other}_us"] == pytest.approx(27.5 - 11.36, abs=0.1)


@pytest.mark.parametrize("one_later", [True, False])
def test_later_of_the_one_and_the_silence_wins(tmp_path, one_later):
    time, decision, clock, pd, pre_a, envelope = one_waveforms()
    late_one = one_waveforms(start=28.75e-6, end=40e-6)
    late_one = (late_one[0], late_one[1], late_one[2], late_one[3], step_down(late_one[0], 28.76e-6),
                late_one[5])
    chosen = late_one if one_later else (time, decision, clock, pd, pre_a, envelope)
    traces = {"d_before": chosen[1], "d_after": chosen[1], "clk": chosen[2], "pd_before": chosen[3],
              "pd_after": chosen[3], "pre_a_before": chosen[4], "pre_a_after": chosen[4],
              "envelope_before": chosen[5], "envelope_after": chosen[5],
              "level": np.full_like(chosen[0], VDD)}
    write_runs(tmp_path, silence_late=None if one_later else "after",
               one_traces_=(chosen[0], [traces[name] for name in wakeup_post.ONE_TRACES]))
    figures = figures_of(run_post(tmp_path))
    expected = 30.0 - 11.36 if one_later else 42.5 - 11.36
    assert figures["t_valid_us"] == pytest.approx(expected, abs=0.1)


def test_one_missed_at_one_phase_fails(tmp_path):
    write_runs(tmp_path, one_traces_=one_traces(late_phase="before"))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "reads zero" in result.stderr
    assert "t_valid_us" not in result.stdout


@pytest.mark.parametrize("name", ["wakeup.txt", "wakeup_one.txt"])
def test_missing_file_fails(tmp_path, name):
    write_runs(tmp_path)
    (tmp_path / name).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "t_valid_us" not in result.stdout


@pytest.mark.parametrize("name", ["wakeup.txt", "wakeup_one.txt"])
def test_garbled_file_fails(tmp_path, name):
    write_runs(tmp_path)
    (tmp_path / name).write_text("0 1 2\n3 4 five\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "t_valid_us" not in result.stdout


def test_wrong_column_count_fails(tmp_path):
    write_runs(tmp_path)
    np.savetxt(tmp_path / "wakeup_one.txt", np.zeros((200, 14)))
    result = run_post(tmp_path)
    assert result.returncode != 0
