import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import javrik_flow  # noqa: E402


def timing_log(setup, hold, antennas=0):
    return (
        f"javrik setup {setup}\n"
        f"javrik hold {hold}\n"
        "[INFO ANT-0002] Found 0 net violations.\n"
        f"javrik antenna {antennas}\n"
    )


def test_router_report_counts_each_violation():
    assert javrik_flow.router_violations(CASES / "route_drc_four.rpt", CASES / "route_four.log") == 4


def test_empty_router_report_is_clean():
    assert javrik_flow.router_violations(CASES / "route_drc_clean.rpt", CASES / "route_clean.log") == 0


def test_router_report_against_another_count_fails():
    with pytest.raises(SystemExit):
        javrik_flow.router_violations(CASES / "route_drc_clean.rpt", CASES / "route_four.log")


def test_unparsed_router_line_fails(tmp_path):
    report = tmp_path / "route.rpt"
    report.write_text((CASES / "route_drc_four.rpt").read_text() + "overlap at Metal3\n")
    with pytest.raises(SystemExit):
        javrik_flow.router_violations(report, CASES / "route_four.log")


def test_router_log_without_count_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(SystemExit):
        javrik_flow.router_violations(CASES / "route_drc_clean.rpt", log)


def test_missing_router_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        javrik_flow.router_violations(tmp_path / "none.rpt", CASES / "route_clean.log")


def test_drc_splits_geometry_from_density():
    assert javrik_flow.drc_items(CASES / "drc.lyrdb") == (2, 2)


def test_drc_item_of_unknown_category_fails(tmp_path):
    database = tmp_path / "drc.lyrdb"
    database.write_text((CASES / "drc.lyrdb").read_text().replace("<category>'M1.b'</category>", "<category>'M9.z'</category>", 1))
    with pytest.raises(SystemExit):
        javrik_flow.drc_items(database)


def test_truncated_drc_database_fails(tmp_path):
    database = tmp_path / "drc.lyrdb"
    database.write_text((CASES / "drc.lyrdb").read_text()[:700])
    with pytest.raises(ElementTree.ParseError):
        javrik_flow.drc_items(database)


def test_worst_of_setup_and_hold_in_both_orders():
    assert javrik_flow.corner_timing(timing_log(748.6, 0.25), "fast")[0] == pytest.approx(0.25)
    assert javrik_flow.corner_timing(timing_log(-1.5, 0.25), "slow")[0] == pytest.approx(-1.5)


def test_negative_hold_is_kept():
    worst, setup, hold, antennas = javrik_flow.corner_timing(timing_log(748.6, -0.031, 3), "fast")
    assert (worst, setup, hold, antennas) == (-0.031, 748.6, -0.031, 3)


def test_untimed_corner_fails():
    with pytest.raises(SystemExit):
        javrik_flow.corner_timing(timing_log(1e30, 0.2), "slow")


def test_missing_or_repeated_slack_fails():
    with pytest.raises(SystemExit):
        javrik_flow.corner_timing("javrik setup 748.6\njavrik antenna 0\n", "slow")
    with pytest.raises(SystemExit):
        javrik_flow.corner_timing(timing_log(748.6, 0.2) + "javrik hold 0.1\n", "slow")


def test_timing_warning_fails():
    with pytest.raises(SystemExit):
        javrik_flow.corner_timing("Warning: javrik.sdc line 20, port 'DX' not found.\n" + timing_log(748.6, 0.2), "slow")
