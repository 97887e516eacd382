import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_fit  # noqa: E402
from sens_post import InputError  # noqa: E402

VBED = 0.2
N_VT = 0.04
I_ED = 1.5e-6
R_L = 180e3
VDD = 1.2
THERMAL = 0.0259


def law(gate, drain):
    """Weak-inversion device with its drain saturating over a few thermal voltages."""
    return I_ED * math.exp((gate - VBED) / N_VT) * (1 - math.exp(-drain / THERMAL))


def table_rows(drains, law=law):
    rows = []
    for drain in drains:
        for step in range(81):
            gate = VBED - 0.2 + 0.005 * step
            rows.append(f"{gate:.6e} {drain:.6e} {gate:.6e} {law(gate, drain):.6e}")
    return rows


def bessel_i0(x):
    return sum((x / 2) ** (2 * k) / math.factorial(k) ** 2 for k in range(30))


# fitting

def test_slope_voltage_known_answer():
    points = [(VBED - 0.2 + 0.005 * step, law(VBED - 0.2 + 0.005 * step, 1.0)) for step in range(81)]
    assert model_fit.slope_voltage(points, VBED) == pytest.approx(N_VT, rel=1e-3)


def test_slope_voltage_uses_only_the_span_below_vbed():
    points = [(gate / 1000, 1e-9 * math.exp(gate / 1000 / (0.03 if gate <= 200 else 0.06)))
              for gate in range(0, 401, 5)]
    assert model_fit.slope_voltage(points, 0.2) == pytest.approx(0.03, rel=1e-3)


def test_slope_voltage_refuses_a_falling_current():
    points = [(step * 0.005, math.exp(-step)) for step in range(81)]
    with pytest.raises(InputError):
        model_fit.slope_voltage(points, 0.2)


def test_current_at_interpolates_the_logarithm():
    points = [(0.1, 1e-8), (0.2, 1e-6)]
    assert model_fit.current_at(points, 0.15) == pytest.approx(1e-7, rel=1e-9)
    with pytest.raises(InputError):
        model_fit.current_at(points, 0.25)


def test_fit_known_answer():
    silence = VDD - R_L * law(VBED, 0.93)
    table = model_fit.parse_table(table_rows([0.01, 0.1, silence, 1.2]))
    point = {"vbed_v": VBED, "ve_silence_v": silence, "gain": 14.0, "front_noise_v": 3e-4,
             "preamp_noise_v": 8e-3, "preamp_gain": 20.0}
    steps = {"tau_e_s": 1e-7, "tau_pre_s": 8e-7, "tau_a_s": 1.2e-4}
    parameters, i_ed, slices = model_fit.fit(point, table, steps, {"vth_v": 0.012}, VDD)
    assert i_ed == pytest.approx(law(VBED, silence), rel=1e-6)
    assert parameters["r_l"] == pytest.approx((VDD - silence) / i_ed, rel=1e-6)
    assert parameters["n_vt"] == pytest.approx(N_VT, rel=1e-3)
    assert parameters["sigma"] == pytest.approx(5e-4, rel=1e-6)
    assert parameters["tau_a"] == 1.2e-4 and parameters["tau_e"] == 1e-7
    assert sorted(slices) == [0.01, 0.1, round(silence, 6), 1.2]


def test_fit_refuses_a_silence_level_outside_the_supply():
    table = model_fit.parse_table(table_rows([0.5, 1.3]))
    point = {"vbed_v": VBED, "ve_silence_v": 1.3, "gain": 14.0, "front_noise_v": 3e-4,
             "preamp_noise_v": 8e-3, "preamp_gain": 20.0}
    steps = {"tau_e_s": 1e-7, "tau_pre_s": 8e-7, "tau_a_s": 1.2e-4}
    with pytest.raises(InputError):
        model_fit.fit(point, table, steps, {"vth_v": 0.012}, VDD)


def test_kept_slices_drop_close_neighbours_of_the_silence_slice():
    table = model_fit.parse_table(table_rows([0.1, 0.9, 0.903, 0.91]))
    assert model_fit.kept_slices(table, 0.903) == [0.1, 0.903, 0.91]
    with pytest.raises(InputError):
        model_fit.kept_slices(table, 0.7)


@pytest.mark.parametrize("row", [
    "0.1 0.2 0.3",
    "0.1 0.2 0.3 four",
    "0.1 0.2 0.3 -1e-9",
    "0.1 0.2 0.3 nan",
])
def test_parse_table_refuses_garbled_rows(row):
    with pytest.raises(InputError):
        model_fit.parse_table(table_rows([0.1, 0.9]) + [row])


def test_parse_table_refuses_one_slice_and_falling_gates():
    with pytest.raises(InputError):
        model_fit.parse_table(table_rows([0.9]))
    rows = table_rows([0.1, 0.9])
    with pytest.raises(InputError):
        model_fit.parse_table(rows + rows[-3:])


def test_parse_positive_refuses_a_lost_crossing_and_a_missing_key():
    with pytest.raises(InputError):
        model_fit.parse_positive(["tau_e_s -1", "tau_pre_s 8e-7", "tau_a_s 1e-4"], model_fit.STEP_KEYS, "steps")
    with pytest.raises(InputError):
        model_fit.parse_positive(["tau_e_s 1e-7", "tau_a_s 1e-4"], model_fit.STEP_KEYS, "steps")


def test_swing_error_is_a_magnitude_in_both_orders():
    assert model_fit.swing_error_db(0.8, 0.4) == pytest.approx(20 * math.log10(2), rel=1e-9)
    assert model_fit.swing_error_db(0.4, 0.8) == pytest.approx(20 * math.log10(2), rel=1e-9)
    with pytest.raises(InputError):
        model_fit.swing_error_db(0.0, 0.8)
    with pytest.raises(InputError):
        model_fit.swing_error_db(0.8, -0.1)


# traces, windows and the comparator delay

def test_parse_trace_known_answer_and_garbled_rows():
    assert model_fit.parse_trace(["0 1", "1e-9 2", ""], 2) == [(0.0, 1.0), (1e-9, 2.0)]
    for rows in (["0 1", "1e-9"], ["0 1", "1e-9 two"], ["1e-9 1", "0 2"], ["0 1"], ["0 1", "1e-9 nan"]):
        with pytest.raises(InputError):
            model_fit.parse_trace(rows, 2)


def test_window_mean_known_answer():
    ramp = [(step * 1e-9, 0.5 + 0.1 * step) for step in range(11)]
    assert model_fit.window_mean(ramp, 2e-9, 6e-9) == pytest.approx(0.9, rel=1e-9)
    assert model_fit.window_mean(ramp, 2.5e-9, 3.5e-9) == pytest.approx(0.8, rel=1e-9)
    falling = [(time, 2.0 - value) for time, value in ramp]
    assert model_fit.window_mean(falling, 2e-9, 6e-9) == pytest.approx(1.1, rel=1e-9)


def test_window_mean_refuses_a_window_past_the_run():
    ramp = [(step * 1e-9, 0.1 * step) for step in range(11)]
    for start, stop in ((9e-9, 11e-9), (-1e-9, 2e-9), (3e-9, 3e-9), (4e-9, 3e-9)):
        with pytest.raises(InputError):
            model_fit.window_mean(ramp, start, stop)


def clocked_trace(rise_ns, fall_ns, levels=model_fit.DELAY_DECISIONS, vdd=1.2, period_ns=2500.0):
    """CLK and D with 1 ns edges, D moving rise_ns or fall_ns after each rising CLK edge ends.

    Both cross half the supply 0.5 ns into their edges, so each delay reads 1 ns longer.
    """
    rows = []
    level = 0
    for index in range(len(levels) + 1):
        start = 1000.0 + index * period_ns
        wanted = levels[index] if index < len(levels) else level
        moved = start + (rise_ns if wanted else fall_ns)
        rows += [(start - 1.0, 0.0, level), (start, vdd, level)]
        if wanted != level:
            rows += [(moved, vdd, level), (moved + 1.0, vdd, wanted)]
        level = wanted
        rows += [(start + period_ns / 2, vdd, level), (start + period_ns / 2 + 1.0, 0.0, level)]
    return [(time * 1e-9, clock, vdd * d) for time, clock, d in rows]


def test_comparator_delay_known_answer_in_both_orders():
    assert model_fit.comparator_delay(clocked_trace(7.0, 3.0), 1.2) == pytest.approx(8.0e-9, rel=1e-6)
    assert model_fit.comparator_delay(clocked_trace(3.0, 7.0), 1.2) == pytest.approx(8.0e-9, rel=1e-6)
    delays, levels = model_fit.clock_delays(clocked_trace(3.0, 7.0), 1.2)
    assert levels == list(model_fit.DELAY_DECISIONS)
    assert delays[:2] == pytest.approx([4.0e-9, 8.0e-9], rel=1e-6)


def test_comparator_delay_refuses_a_wrong_or_missing_decision():
    with pytest.raises(InputError):
        model_fit.comparator_delay(clocked_trace(3.0, 7.0, (1, 0, 1, 1, 1, 0)), 1.2)
    with pytest.raises(InputError):
        model_fit.comparator_delay(clocked_trace(3.0, 7.0)[:20], 1.2)
    with pytest.raises(InputError):
        model_fit.comparator_delay(clocked_trace(3.0, 7.0, (0, 0, 0, 0, 0, 0)), 1.2)


# the model in Icarus

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model_burst.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_burst", "-o", str(path),
                    str(ROOT / "benches" / "model_burst.sv"), str(ROOT / "model" / "javrik_afe_model.sv")],
                   check=True)
    return path


def burst(image, parameters, power_dbm, length_ns=3000, settle_ns=5000):
    done = subprocess.run(["vvp", "-n", str(image), f"+model_params={parameters}", f"+vdd={VDD}",
                           f"+power_dbm={power_dbm}", f"+burst_on_ns={settle_ns}",
                           f"+burst_off_ns={settle_ns + length_ns}"], capture_output=True, text=True)
    levels = dict(line.split() for line in done.stdout.splitlines() if line.startswith("ve_"))
    return done, {name: float(value) for name, value in levels.items()}


def write(path, parameters, rows=()):
    path.write_text("".join(f"{name} {value}\n" for name, value in parameters.items()) + "".join(rows))
    return path


LAW = {"r_l": R_L, "vbed": VBED, "n_vt": N_VT, "gain": 14.0, "tau_e": 1e-7, "tau_a": 1e-4,
       "tau_pre": 8e-7, "vth": 0.012, "offset": 0.0, "sigma": 4e-4, "delay": 5e-9}

# the saturated device as a table without drain lines, exponential in the gate voltage, so
# that the model's interpolation in the logarithm is exact
LAW_TABLE = [f"id {VBED - 0.2 + 0.005 * step:.9e} {I_ED * math.exp((0.005 * step - 0.2) / N_VT):.9e}\n"
             for step in range(81)]


def gate_amplitude(power_dbm, gain=14.0):
    return gain * math.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))


@pytest.mark.parametrize("power_dbm", [-55, -45])
def test_model_without_table_follows_the_bessel_law(image, tmp_path, power_dbm):
    done, levels = burst(image, write(tmp_path / "law.params", LAW, LAW_TABLE), power_dbm)
    assert done.returncode == 0, done.stderr
    expected = R_L * I_ED * (bessel_i0(gate_amplitude(power_dbm) / N_VT) - 1)
    assert levels["ve_quiet_v"] == pytest.approx(VDD - R_L * I_ED, abs=1e-6)
    assert levels["ve_quiet_v"] - levels["ve_loaded_v"] == pytest.approx(expected, rel=1e-3)


def test_model_settles_with_tau_e(image, tmp_path):
    slow = dict(LAW, tau_e=2e-6)
    done, levels = burst(image, write(tmp_path / "slow.params", slow, LAW_TABLE), -45, length_ns=2000,
                         settle_ns=40000)
    assert done.returncode == 0, done.stderr
    expected = R_L * I_ED * (bessel_i0(gate_amplitude(-45) / N_VT) - 1) * (1 - math.exp(-1))
    assert levels["ve_quiet_v"] - levels["ve_loaded_v"] == pytest.approx(expected, rel=0.03)


def solve_load_line(amplitude, angles=400):
    def mean(drain):
        return sum(law(VBED + amplitude * math.cos(2 * math.pi * (k + 0.5) / angles), drain)
                   for k in range(angles)) / angles
    low, high = 0.0, VDD
    for _ in range(60):
        level = (low + high) / 2
        low, high = (level, high) if VDD - R_L * mean(level) > level else (low, level)
    return level


def test_model_with_table_meets_the_load_line(image, tmp_path):
    drains = [0.005 * step for step in range(1, 41)] + [0.25, 0.3, 0.4, 0.6, 0.8, 1.0, 1.2]
    slices = model_fit.parse_table(table_rows(drains))
    path = tmp_path / "table.params"
    path.write_text(model_fit.parameter_lines(LAW, slices, "generated by the test"))
    for power_dbm in (-45, -30):
        done, levels = burst(image, path, power_dbm)
        assert done.returncode == 0, done.stderr
        assert levels["ve_quiet_v"] == pytest.approx(solve_load_line(0.0), abs=2e-3)
        assert levels["ve_loaded_v"] == pytest.approx(solve_load_line(gate_amplitude(power_dbm)), abs=2e-3)


def complete_file(**changes):
    return "".join(f"{name} {value}\n" for name, value in dict(LAW, **changes).items())


@pytest.mark.parametrize("text", [
    complete_file() + "width 1\n",
    complete_file() + "r_l\n",
    complete_file() + "drain 0.5\nid 0.1 1e-9\nid 0.2 -1e-8\n",
    complete_file() + "drain 0.5\nid 0.1 1e-9\nid 0.05 1e-8\n",
    complete_file() + "drain 0.5\nid 0.1 1e-9\nid 0.2 1e-8\ndrain 0.4\nid 0.1 1e-9\nid 0.2 1e-8\n",
    complete_file() + "drain 0.5\nid 0.1 1e-9\n",
    complete_file(),
    complete_file(delay=0.0) + "".join(LAW_TABLE),
    "".join(line for line in complete_file().splitlines(True) if not line.startswith("sigma")) + "".join(LAW_TABLE),
])
def test_model_refuses_a_garbled_parameter_file(image, tmp_path, text):
    path = tmp_path / "garbled.params"
    path.write_text(text)
    done, levels = burst(image, path, -30)
    assert done.returncode != 0
    assert not levels


def test_model_reads_a_file_with_its_generator_line(image, tmp_path):
    path = tmp_path / "named.params"
    path.write_text("# generated by the test, commit 0000000\n" + complete_file() + "".join(LAW_TABLE))
    done, levels = burst(image, path, -45)
    assert done.returncode == 0, done.stderr
    assert levels["ve_quiet_v"] == pytest.approx(VDD - R_L * I_ED, abs=1e-6)


def test_model_stops_without_a_parameter_file(tmp_path):
    image = tmp_path / "bare.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_burst", "-o", str(image),
                    str(ROOT / "benches" / "model_burst.sv"), str(ROOT / "model" / "javrik_afe_model.sv")],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+vdd={VDD}", "+power_dbm=-30", "+burst_on_ns=100",
                           "+burst_off_ns=200"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "ve_quiet_v" not in done.stdout


# decisions, the reference current and the comparator delay

@pytest.fixture(scope="module")
def decision_image(tmp_path_factory):
    path = tmp_path_factory.mktemp("decision") / "model_decision_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_decision_tb", "-o", str(path),
                    str(ROOT / "tests" / "cases" / "model_decision_tb.sv"),
                    str(ROOT / "model" / "javrik_afe_model.sv")], check=True)
    return path


def decisions(image, tmp_path, power_dbm, ibias, delay=5e-9):
    path = tmp_path / "decision.params"
    path.write_text(complete_file(delay=delay, sigma=1e-9) + "".join(LAW_TABLE))
    done = subprocess.run(["vvp", "-n", str(image), f"+model_params={path}", f"+power_dbm={power_dbm}",
                           f"+ibias={ibias}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return [tuple(line.split()) for line in done.stdout.splitlines() if line.split()[0] in
            ("at_edge", "before_delay", "after_delay")]


@pytest.mark.parametrize("delay", [5e-9, 40e-9])
def test_d_is_unknown_until_the_comparator_delay(decision_image, tmp_path, delay):
    seen = decisions(decision_image, tmp_path, -30, 100e-9, delay)
    assert seen == [("at_edge", "x"), ("before_delay", "x"), ("after_delay", "1")] * 3


def test_d_reads_zero_in_silence(decision_image, tmp_path):
    seen = decisions(decision_image, tmp_path, -90, 100e-9)
    assert [value for name, value in seen if name == "after_delay"] == ["0"] * 3


@pytest.mark.parametrize("ibias", [0.0, 40e-9])
def test_no_decision_without_the_reference_current(decision_image, tmp_path, ibias):
    seen = decisions(decision_image, tmp_path, -30, ibias)
    assert seen == [(name, "0") for name in ("at_edge", "before_delay", "after_delay")] * 3


def test_model_refuses_a_missing_parameter_file(image, tmp_path):
    done, levels = burst(image, tmp_path / "absent.params", -30)
    assert done.returncode != 0
