import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import javrik_reduce  # noqa: E402

HEADER = ["* cell, extracted by Magic", ".subckt cell A B G VSS"]


def reduced(body):
    text, before, after = javrik_reduce.reduce(HEADER + body + [".ends cell"])
    lines = text.splitlines()
    devices = [line.split() for line in lines if line.startswith("X")]
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("C")}
    return devices, capacitors, before, after


def parameters(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_parallel_fingers_merge_in_either_orientation():
    devices, *_ = reduced([
        "X0 A G VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u",
        "X1 VSS G A VSS sg13_lv_nmos ad=0.3p pd=2u as=0.1p ps=1u w=1u l=1u",
        "X2 A G VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=2u l=1u ng=2",
    ])
    assert len(devices) == 1
    merged = parameters(devices[0])
    assert merged["w"] == "4u" and merged["ng"] == "4" and merged["l"] == "1u"
    # X1 is turned round, so its source junction joins the drain's
    assert merged["ad"] == "0.48p" and merged["as"] == "0.83p"
    assert merged["pd"] == "3.76u" and merged["ps"] == "6.06u"


def test_shorted_dummies_are_dropped():
    devices, *_ = reduced([
        "X0 A G VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u",
        "X1 VSS VSS VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u",
    ])
    assert [words[0] for words in devices] == ["X0"]


@pytest.mark.parametrize("other", [
    "X1 A B VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u",
    "X1 A G VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u",
    "X1 A G VSS VSS sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u",
])
def test_fingers_that_differ_stay_apart(other):
    devices, *_ = reduced(["X0 A G VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u", other])
    assert len(devices) == 2


def test_series_segments_merge_and_joint_capacitance_moves_to_the_nearer_end():
    devices, capacitors, before, after = reduced([
        "X0 A n1 VSS rhigh l=10u w=0.5u b=0",
        "X1 n2 n1 VSS rhigh l=10u w=0.5u b=0",
        "X2 n2 B VSS rhigh l=30u w=0.5u b=0",
        "C0 n1 VSS 2f",
        "C1 n2 VSS 3f",
        "C2 n1 n2 0.5f",
        "C3 B VSS 1f",
    ])
    assert len(devices) == 1
    assert devices[0][1:4] == ["A", "B", "VSS"]
    assert parameters(devices[0])["l"] == "50u"
    # n1 lies 10 um along 50 um, n2 at 20 um: both move to A
    assert capacitors[("A", "VSS")] == pytest.approx(5e-15)
    assert capacitors[("B", "VSS")] == pytest.approx(1e-15)
    assert before == pytest.approx(6.5e-15) and after == pytest.approx(6e-15)


def test_a_port_or_a_device_stops_the_chain():
    devices, *_ = reduced([
        "X0 A G VSS rhigh l=10u w=0.5u b=0",
        "X1 G n1 VSS rhigh l=10u w=0.5u b=0",
        "X2 n1 B VSS rhigh l=10u w=0.5u b=0",
        "X3 n1 G VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u",
    ])
    resistors = [words for words in devices if words[-4] == "rhigh" or "rhigh" in words]
    assert len(resistors) == 3


def test_floating_metal_keeps_its_substrate_capacitance_only():
    text, *_ = javrik_reduce.reduce(HEADER + [
        "X0 A B VSS rhigh l=10u w=0.5u b=0",
        "C0 float VSS 4f",
        "C1 float A 0.02f",
        "C2 tiny A 0.03f",
        "Rfloat0 float 0 1e15",
        "Rfloat1 tiny 0 1e15",
        ".ends cell",
    ])
    lines = text.splitlines()
    assert any(line.split()[1:] == ["VSS", "float", "4e-15"] for line in lines)
    assert "Rfloat0 float 0 1e15" in lines
    assert not any("float" in line.split()[1:3] and "A" in line.split()[1:3] for line in lines)
    assert "tiny" not in text


@pytest.mark.parametrize("body", [
    ["X0 A B VSS rhigh l=10u w=0.5u b=0", "C0 A VSS"],
    ["X0 A B VSS rhigh l=10u w=0.5u b=0", "L0 A B 1n"],
    ["X0 A B VSS rhigh l=ten w=0.5u b=0"],
    ["X0 A n1 VSS rhigh l=10u w=0.5u b=0", "X1 n1 n2 VSS rhigh l=10u w=0.5u b=0",
     "X2 n2 n1 VSS rhigh l=10u w=0.5u b=0"],
])
def test_garbled_netlists_fail(body):
    with pytest.raises(javrik_reduce.NetlistError):
        javrik_reduce.reduce(HEADER + body + [".ends cell"])


def test_missing_ends_fails():
    with pytest.raises(javrik_reduce.NetlistError):
        javrik_reduce.reduce(HEADER + ["X0 A B VSS rhigh l=10u w=0.5u b=0"])


def test_script_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "javrik_reduce.py"),
                           str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()
