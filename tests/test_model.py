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


LAW = {"r_l": R_L, "i_ed": I_ED, "vbed": VBED, "n_vt": N_VT, "gain": 14.0, "tau_e": 1e-7,
       "tau_a": 1e-4, "tau_pre": 8e-7, "vth": 0.012, "sigma": 4e-4, "ve_floor": 0.05}


def gate_amplitude(power_dbm, gain=14.0):
    return gain * math.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))


@pytest.mark.parametrize("power_dbm", [-55, -45])
def test_model_without_table_follows_the_bessel_law(image, tmp_path, power_dbm):
    done, levels = burst(image, write(tmp_path / "law.params", LAW), power_dbm)
    assert done.returncode == 0, done.stderr
    expected = R_L * I_ED * (bessel_i0(gate_amplitude(power_dbm) / N_VT) - 1)
    assert levels["ve_quiet_v"] == pytest.approx(VDD - R_L * I_ED, abs=1e-6)
    assert levels["ve_quiet_v"] - levels["ve_loaded_v"] == pytest.approx(expected, rel=1e-3)


def test_model_settles_with_tau_e(image, tmp_path):
    slow = dict(LAW, tau_e=2e-6)
    done, levels = burst(image, write(tmp_path / "slow.params", slow), -45, length_ns=2000, settle_ns=40000)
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
    parameters = {name: LAW[name] for name in ("r_l", "vbed", "n_vt", "gain", "tau_e", "tau_a", "tau_pre",
                                               "vth", "sigma")}
    path = tmp_path / "table.params"
    path.write_text(model_fit.parameter_lines(parameters, slices))
    for power_dbm in (-45, -30):
        done, levels = burst(image, path, power_dbm)
        assert done.returncode == 0, done.stderr
        assert levels["ve_quiet_v"] == pytest.approx(solve_load_line(0.0), abs=2e-3)
        assert levels["ve_loaded_v"] == pytest.approx(solve_load_line(gate_amplitude(power_dbm)), abs=2e-3)


@pytest.mark.parametrize("text", [
    "r_l 180e3\nwidth 1\n",
    "r_l\n",
    "drain 0.5\nid 0.1 1e-9\nid 0.2 -1e-8\n",
    "drain 0.5\nid 0.1 1e-9\nid 0.05 1e-8\n",
    "drain 0.5\nid 0.1 1e-9\nid 0.2 1e-8\ndrain 0.4\nid 0.1 1e-9\nid 0.2 1e-8\n",
    "drain 0.5\nid 0.1 1e-9\n",
])
def test_model_refuses_a_garbled_parameter_file(image, tmp_path, text):
    path = tmp_path / "garbled.params"
    path.write_text(text)
    done, levels = burst(image, path, -30)
    assert done.returncode != 0
    assert not levels


def test_model_refuses_a_missing_parameter_file(image, tmp_path):
    done, levels = burst(image, tmp_path / "absent.params", -30)
    assert done.returncode != 0
