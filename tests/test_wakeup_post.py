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


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "wakeup_post.py")],
                          env=env, capture_output=True, text=True)


def write_traces(folder, time, traces):
    columns = []
    for trace in traces:
        columns += [time, trace]
    np.savetxt(folder / "wakeup.txt", np.column_stack(columns))


@pytest.mark.parametrize("later", ["before", "after"])
def test_script_prints_the_later_phase(tmp_path, later):
    time, dv_mv, decision, clock, pd, pre_a = (x[::20] for x in waveforms())
    late_decision = decision.copy()
    late_decision[(time > 40.1e-6) & (time < 41.4e-6)] = VDD
    traces = {"dv_before": dv_mv * 1e-3, "dv_after": dv_mv * 1e-3, "dv_op": np.full_like(time, 0.25e-3),
              "d_before": decision, "d_after": decision, "clk": clock, "pd_before": pd, "pd_after": pd,
              "pre_a_before": pre_a, "pre_a_after": pre_a, "level": np.full_like(time, VDD)}
    traces[f"d_{later}"] = late_decision
    write_traces(tmp_path, time, [traces[name] for name in wakeup_post.TRACES])
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures[f"t_valid_{later}_us"]) == pytest.approx(42.5 - 11.36, abs=0.1)
    assert float(figures["t_valid_us"]) == pytest.approx(42.5 - 11.36, abs=0.1)
    other = "after" if later == "before" else "before"
    assert float(figures[f"t_valid_{other}_us"]) == pytest.approx(27.5 - 11.36, abs=0.1)


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "t_valid_us" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "wakeup.txt").write_text("0 1 2\n3 4 five\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "t_valid_us" not in result.stdout


def test_wrong_column_count_fails(tmp_path):
    np.savetxt(tmp_path / "wakeup.txt", np.zeros((200, 14)))
    result = run_post(tmp_path)
    assert result.returncode != 0
