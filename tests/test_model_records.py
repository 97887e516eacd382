import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))

import ber_png  # noqa: E402
import model_records  # noqa: E402
from run_logs import RecordError  # noqa: E402

SIGMA = 0.5e-3


def bench_output(trials=10, errors=(3, 1), irq=9, changes=0, margins=None, extra=""):
    margins = margins or {}
    lines = [f"trials = {trials}", f"irq = {irq}", f"margin_changes = {changes}",
             f"sigma_v = {SIGMA:.6e}", "vth_v = 1.279e-02"]
    for half, offset in ((0, 300.0), (1, 2800.0)):
        lines += [f"decisions_{half} = {trials * 14}", f"errors_{half} = {errors[half]}",
                  f"offset_{half}_ns = {offset}"]
        for bit in range(13, -1, -1):
            sent = (model_records.CODE >> bit) & 1
            lines.append(f"margin {half} {bit} {sent} {margins.get((half, bit), 5e-3 if sent else -12e-3):.6e}")
    lines.append("records/model_records_tb.sv:143: $finish called at 2000950000 (1ps)")
    return "\n".join(lines) + "\n" + extra


def test_parse_run_reads_counts_and_margins():
    values, margins = model_records.parse_run(bench_output(margins={(1, 3): -2e-3}), 10)
    assert values["errors_0"] == 3 and values["errors_1"] == 1 and values["irq"] == 9
    assert values["offset_1_ns"] == 2800.0
    assert margins[(1, 3)] == (0, -2e-3)
    assert margins[(1, 13)] == (1, 5e-3)
    assert len(margins) == 28


@pytest.mark.parametrize("text", [
    bench_output().replace("irq = 9\n", ""),
    bench_output().replace("errors_1 = 1", "errors_1 = x"),
    bench_output().replace("margin 1 0 1", "margin 1 0 1 extra"),
    bench_output(extra="FATAL: records/model_records_tb.sv:122: trials must be 1 or more\n"),
    bench_output(changes=2),
    bench_output(trials=9),
    bench_output(errors=(0, 141)),
    bench_output(irq=11),
    "",
])
def test_parse_run_refuses_missing_garbled_or_failed_output(text):
    with pytest.raises(RecordError):
        model_records.parse_run(text, 10)


def test_q_function_known_values():
    assert model_records.q_function(0.0) == pytest.approx(0.5)
    assert model_records.q_function(3.09) == pytest.approx(1.0e-3, rel=0.01)
    assert model_records.q_function(-3.09) == pytest.approx(0.999, rel=1e-4)


def clear_margins():
    margins = {}
    for bit in range(14):
        sent = (model_records.CODE >> bit) & 1
        margins[(1, bit)] = (sent, 50 * SIGMA if sent else -50 * SIGMA)
    return margins


def test_predicted_ber_takes_the_sign_of_each_bit():
    ones = clear_margins()
    ones[(1, 13)] = (1, 3.09 * SIGMA)
    assert model_records.predicted_ber(ones, 1, SIGMA) == pytest.approx(1e-3 / 14, rel=0.02)

    zeros = dict(ones)
    zeros[(1, 13)] = (0, -3.09 * SIGMA)
    assert model_records.predicted_ber(zeros, 1, SIGMA) == pytest.approx(1e-3 / 14, rel=0.02)

    wrong = dict(ones)
    wrong[(1, 13)] = (0, 3.09 * SIGMA)
    assert model_records.predicted_ber(wrong, 1, SIGMA) == pytest.approx(0.999 / 14, rel=0.01)


def test_crossing_interpolates_in_log_ber():
    below, above, power = model_records.crossing([(-47.0, 1e-4), (-48.0, 1e-2), (-49.0, 0.2)])
    assert (below, above) == (-48.0, -47.0)
    assert power == pytest.approx(-47.5)

    _, _, power = model_records.crossing([(-48.0, 1e-2), (-47.8, 1e-5)])
    assert power == pytest.approx(-47.8 - 0.2 * 2 / 3)


def test_crossing_follows_the_highest_power_at_the_level():
    points = [(-49.0, 0.1), (-48.5, 5e-4), (-48.0, 2e-3), (-47.5, 2e-4), (-47.0, 0.0)]
    below, above, power = model_records.crossing(points)
    assert (below, above) == (-48.0, -47.5)
    assert -48.0 < power < -47.5


def test_crossing_gives_only_the_bracket_above_a_power_without_errors():
    assert model_records.crossing([(-48.0, 3e-3), (-47.9, 0.0), (-47.8, 0.0)]) == (-48.0, -47.9, None)


@pytest.mark.parametrize("points", [[(-48.0, 1e-4), (-47.0, 0.0)], [(-48.0, 0.2), (-47.0, 2e-3)]])
def test_crossing_refuses_a_waterfall_that_misses_the_level(points):
    with pytest.raises(RecordError):
        model_records.crossing(points)


def test_plan_gives_each_run_its_own_seed():
    plan = {
        "config": "signoff/javrik.toml",
        "first_seed": 7,
        "corner": [{"name": "tt", "sensitivity_dbm": -47.6}, {"name": "fast_hot", "sensitivity_dbm": -43.6}],
        "code": {"offsets_db": [-0.1, 0.0], "trials": 5, "strong_dbm": [-30.0], "strong_trials": 2},
        "flipped": {"bits": [3, 10], "offsets_db": [0.0], "trials": 3, "strong_dbm": [], "strong_trials": 2},
        "offset": {"sigma_mv": 1.0, "sigmas": 3.0, "trials": 2, "low_offsets_db": [-1.0],
                   "high_offsets_db": [0.5, 1.0]},
        "silence": {"trials": 4},
        "phase": {"shifts_ns": [0, 1250], "near_trials": 2, "strong_dbm": -30.0, "strong_trials": 1},
    }
    runs = model_records.plan_runs(plan, {"tt": 1.2, "fast_hot": 1.32})
    assert len(runs) == 2 * (3 + 1 + 1 + 3 + 1 + 4)
    assert [run.seed for run in runs] == list(range(7, 7 + len(runs)))
    assert runs[0].power_dbm == pytest.approx(-47.7) and runs[0].sent == model_records.CODE
    assert runs[3].case == "flipped_3" and runs[3].sent == model_records.CODE ^ 8
    assert runs[4].case == "flipped_10" and runs[4].sent == model_records.CODE ^ 1024
    assert runs[5].case == "offset_low" and runs[5].offset_mv == -3.0 and runs[5].power_dbm == pytest.approx(-48.6)
    assert [run.offset_mv for run in runs[6:8]] == [3.0, 3.0] and runs[3].offset_mv == 0.0
    assert len({run.name() for run in runs if run.corner == "tt"}) == len(runs) // 2
    assert runs[-1].vdd == 1.32 and runs[-1].shift_ns == 1250.0

    with pytest.raises(RecordError):
        model_records.plan_runs(plan, {"tt": 1.2})


def test_corner_supplies_follow_the_included_limits(monkeypatch):
    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    supplies = model_records.corner_supplies("signoff/javrik.toml")
    assert supplies["tt"] == 1.2 and supplies["slow_cold"] == 1.08 and supplies["fast_hot"] == 1.32


def records_csv(path, rows):
    header = ",".join(model_records.CSV_FIELDS)
    lines = ["# generated", header]
    for corner, case, power, errors, bits, predicted, status in rows:
        values = {field: "" for field in model_records.CSV_FIELDS}
        values.update({"corner": corner, "case": case, "power_dbm": power, "second_errors": errors,
                       "second_decisions": bits, "second_predicted_ber": predicted, "status": status})
        lines.append(",".join(str(values[field]) for field in model_records.CSV_FIELDS))
    path.write_text("\n".join(lines) + "\n")


def test_read_waterfall_keeps_the_code_runs_by_corner(tmp_path):
    path = tmp_path / "records.csv"
    records_csv(path, [("tt", "code", "-47.5", 2, 8400, "1.0e-4", "ok"),
                       ("tt", "code", "-48.0", 40, 8400, "5.0e-3", "ok"),
                       ("tt", "flipped", "-48.0", 3, 2800, "5.0e-3", "ok"),
                       ("fast_hot", "code", "-43.6", 0, 8400, "1.0e-6", "ok")])
    waterfall = ber_png.read_waterfall(path)
    assert waterfall["tt"] == [(-48.0, 40, 8400, 5e-3), (-47.5, 2, 8400, 1e-4)]
    assert waterfall["fast_hot"] == [(-43.6, 0, 8400, 1e-6)]


@pytest.mark.parametrize("rows", [
    [("tt", "code", "-47.5", "two", 8400, "1.0e-4", "ok")],
    [("tt", "code", "-47.5", 9000, 8400, "1.0e-4", "ok")],
    [("tt", "code", "-47.5", "", "", "", "failed: vvp exit 1")],
    [("tt", "flipped", "-47.5", 1, 8400, "1.0e-4", "ok")],
])
def test_read_waterfall_refuses_bad_or_failed_rows(tmp_path, rows):
    path = tmp_path / "records.csv"
    records_csv(path, rows)
    with pytest.raises(RecordError):
        ber_png.read_waterfall(path)


def test_read_waterfall_needs_its_columns(tmp_path):
    path = tmp_path / "records.csv"
    path.write_text("corner,case,power_dbm\ntt,code,-47.5\n")
    with pytest.raises(RecordError):
        ber_png.read_waterfall(path)
    with pytest.raises(RecordError):
        ber_png.read_waterfall(tmp_path / "absent.csv")
