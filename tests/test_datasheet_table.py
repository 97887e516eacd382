import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))
import datasheet_table  # noqa: E402

ROWS = """
[[spec]]
name = "sensitivity"
figure = "sens.sensitivity_dbm"
max = -36
unit = "dBm"
about = "BER 1e-3 sensitivity"

[[spec]]
name = "offset"
figure = "offset.trip_mv"
max = 4
unit = "mV"
corners = ["tt"]
about = "offset sigma"

[[spec]]
name = "ve_floor"
figure = "headroom.ve_silence_v"
min = 0.55
unit = "V"
about = "VE at silence"
"""

VALUES = """row,where,value,unit,netlist
sensitivity,tt,-47.5,dBm,schematic
sensitivity,slow_cold,-51.7,dBm,schematic
sensitivity,fast_hot,-43.6,dBm,schematic
offset,"tt, sigma of 30 samples",1.07,mV,schematic
ve_floor,slow_cold sample 1,0.70,V,schematic
ve_floor,slow_cold sample 2,0.64,V,schematic
"""


def write(tmp_path, rows=ROWS, values=VALUES):
    (tmp_path / "rows.toml").write_text(rows)
    (tmp_path / "values.csv").write_text(values)
    out = tmp_path / "table.rst"
    status = datasheet_table.main(["datasheet_table.py", "run 1", str(out), str(tmp_path / "values.csv"),
                                   str(tmp_path / "rows.toml")])
    return status, out


def test_every_corner_and_sample_is_listed(tmp_path):
    status, out = write(tmp_path)
    assert status == 0
    text = out.read_text()
    assert "-47.5 dBm" in text and "-51.7 dBm" in text and "-43.6 dBm" in text
    assert "sigma 1.07 mV +- 0.14 mV (30 samples)" in text
    assert "0.64 to 0.7 V (2 samples)" in text
    assert "at most -36 dBm" in text and "at least 0.55 V" in text
    assert "from run 1" in text.splitlines()[0]


def test_a_row_without_value_fails(tmp_path):
    status, _ = write(tmp_path, values="row,where,value,unit,netlist\nsensitivity,tt,-47.5,dBm,schematic\n")
    assert status == 1


def test_an_unknown_corner_fails(tmp_path):
    status, _ = write(tmp_path, values=VALUES + "sensitivity,nokit_corner,-40,dBm,schematic\n")
    assert status == 1


def test_a_garbled_value_fails(tmp_path):
    status, _ = write(tmp_path, values=VALUES.replace("-51.7", "low"))
    assert status == 1


@pytest.mark.parametrize("order", [("0.70", "0.64"), ("0.64", "0.70")])
def test_sample_range_in_both_orders(tmp_path, order):
    values = VALUES.replace("sample 1,0.70", f"sample 1,{order[0]}").replace("sample 2,0.64", f"sample 2,{order[1]}")
    status, out = write(tmp_path, values=values)
    assert status == 0
    assert "0.64 to 0.7 V" in out.read_text()


def test_view_is_read_from_the_run(tmp_path):
    status, out = write(tmp_path)
    assert status == 0
    assert "front end, preamp and comparator (schematic)" in out.read_text()
    status, out = write(tmp_path, values=VALUES.replace("schematic", "configured"))
    assert status == 0
    text = out.read_text()
    assert "front end, preamp and comparator (configured)" in text
    assert "schematic" not in text


def test_mixed_views_are_both_named(tmp_path):
    values = VALUES.replace("sample 2,0.64,V,schematic", "sample 2,0.64,V,layout")
    status, out = write(tmp_path, values=values)
    assert status == 0
    assert "bias, detector and preamp, mismatch (extracted and schematic)" in out.read_text()


def test_an_unknown_netlist_fails(tmp_path):
    status, _ = write(tmp_path, values=VALUES.replace("-51.7,dBm,schematic", "-51.7,dBm,nokit"))
    assert status == 1


BLOCK_ROWS = """
[[spec]]
name = "trip_point"
figure = "preamp_trip.trip_mv"
min = 8
max = 16
unit = "mV"
cell = "javrik_preamp"
about = "trip point"
"""

BLOCK_VALUES = """row,where,value,unit,netlist
trip_point,tt,11.7,mV,layout
trip_point,slow_cold,9.2,mV,layout
trip_point,fast_hot,13.9,mV,layout
"""


def test_block_configurations_follow_the_receiver(tmp_path):
    status, out = write(tmp_path)
    (tmp_path / "block.toml").write_text(BLOCK_ROWS)
    (tmp_path / "block.csv").write_text(BLOCK_VALUES)
    status = datasheet_table.main(["datasheet_table.py", "run 1", str(out), str(tmp_path / "values.csv"),
                                   str(tmp_path / "rows.toml"), str(tmp_path / "block.csv"),
                                   str(tmp_path / "block.toml")])
    assert status == 0
    text = out.read_text()
    assert text.index("``sensitivity``") < text.index("``trip_point``")
    assert "9.2 mV" in text and "preamp alone (extracted)" in text


def test_a_values_file_without_configuration_fails(tmp_path):
    status, out = write(tmp_path)
    (tmp_path / "block.csv").write_text(BLOCK_VALUES)
    status = datasheet_table.main(["datasheet_table.py", "run 1", str(out), str(tmp_path / "values.csv"),
                                   str(tmp_path / "rows.toml"), str(tmp_path / "block.csv")])
    assert status == 1


def test_markdown_holds_the_same_rows(tmp_path):
    (tmp_path / "rows.toml").write_text(ROWS)
    (tmp_path / "values.csv").write_text(VALUES)
    out = tmp_path / "table.md"
    status = datasheet_table.main(["datasheet_table.py", "--markdown", "run 1", str(out),
                                   str(tmp_path / "values.csv"), str(tmp_path / "rows.toml")])
    assert status == 0
    lines = out.read_text().splitlines()
    assert "from run 1" in lines[0]
    assert lines[2] == "| Row | Limit | tt | slow_cold | fast_hot | Source |"
    assert lines[4].startswith("| BER 1e-3 sensitivity (`sensitivity`) | at most -36 dBm | -47.5 dBm | -51.7 dBm | -43.6 dBm |")
    assert len(lines) == 4 + 3
