"""sens.simulate: an ngspice run fails on an error line, a co-simulation that did not start, or its exit code."""

import os
import stat
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import sens  # noqa: E402
import wakeup  # noqa: E402

CLEAN = "Circuit: * wakeup silence\nInitial Transient Solution\nNo. of Data Rows : 97\n"


def fake_ngspice(tmp_path, monkeypatch, text, code=0):
    """An ngspice on PATH that prints text and exits with code."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "log.txt").write_text(text)
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{tools / 'log.txt'}'\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    return run


def test_clean_run_passes(tmp_path, monkeypatch):
    run = fake_ngspice(tmp_path, monkeypatch, CLEAN)
    sens.simulate(str(run), "deck", "* deck\n.end\n")
    assert (run / "deck.sp").read_text() == "* deck\n.end\n"
    assert (run / "deck.log").read_text() == CLEAN


@pytest.mark.parametrize("line", [
    "/tmp/tmp.abc/main/build/rtl/javrik_logic_pair.vvp: Unable to open input file.\n",
    "Instance: a.xlogic.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 19/0.\n",
    "Error: no such vector v(pre_aa)\n",
])
def test_fault_line_fails(tmp_path, monkeypatch, line):
    run = fake_ngspice(tmp_path, monkeypatch, CLEAN + line)
    with pytest.raises(RuntimeError, match="deck: ngspice exit 0"):
        sens.simulate(str(run), "deck", "* deck\n.end\n")


def test_exit_code_fails(tmp_path, monkeypatch):
    run = fake_ngspice(tmp_path, monkeypatch, CLEAN, code=1)
    with pytest.raises(RuntimeError, match="ngspice exit 1"):
        sens.simulate(str(run), "deck", "* deck\n.end\n")


def test_wakeup_deck_names_the_image_in_its_run_folder():
    deck = wakeup.DECK.format(name="silence", image=wakeup.IMAGE, header="/Tmp/H.spice", netlist="/Tmp/N.spice",
                              cells="/Tmp/C.spice", root="/Tmp/Clone")
    card = next(line for line in deck.splitlines() if "d_cosim" in line)
    assert 'sim_args=["./javrik_logic_pair.vvp"]' in card
    assert card == card.lower()
