# ==============================================================================
# test_flow_figures.py  route violations and slacks of the latch's flow
# ==============================================================================
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import figures  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"


def reversed_paths(source, target):
    # the same paths, last first
    text = source.read_text()
    paths = ["Startpoint:" + part for part in text.split("Startpoint:")[1:]]
    target.write_text("".join(reversed(paths)))
    return target


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------
def test_clean_route_counts_zero():
    assert figures.route_violations(CASES / "route_clean.json",
                                    CASES / "route_clean_drc.rpt") == 0


def test_last_count_after_antenna_repair():
    # 3 before the repair, 2 after it
    assert figures.route_violations(CASES / "route_repaired.json",
                                    CASES / "route_repaired_drc.rpt") == 2


def test_count_against_a_report_that_disagrees_fails():
    with pytest.raises(ValueError):
        figures.route_violations(CASES / "route_clean.json", CASES / "route_repaired_drc.rpt")
    with pytest.raises(ValueError):
        figures.route_violations(CASES / "route_repaired.json", CASES / "route_clean_drc.rpt")


@pytest.mark.parametrize("metrics", [
    '{"detailedroute__route__wirelength": 1571}',
    '{"detailedroute__route__drc_errors": "none"}',
    '{"detailedroute__route__drc_errors": 1.5}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 0',
])
def test_garbled_metrics_fail(tmp_path, metrics):
    (tmp_path / "route.json").write_text(metrics)
    with pytest.raises(ValueError):
        figures.route_violations(tmp_path / "route.json", CASES / "route_clean_drc.rpt")


def test_unknown_report_text_fails(tmp_path):
    (tmp_path / "drc.rpt").write_text("detailed routing stopped\n")
    with pytest.raises(ValueError):
        figures.route_violations(CASES / "route_clean.json", tmp_path / "drc.rpt")


# ------------------------------------------------------------------------------
# Slacks
# ------------------------------------------------------------------------------
def test_known_worst_slacks():
    # recovery 29.0170 against setup 29.0852, removal 0.8556 against hold 0.0967
    assert figures.worst_slack(CASES / "setup_slow.rpt", "slow", "max") == pytest.approx(29.0170)
    assert figures.worst_slack(CASES / "hold_fast.rpt", "fast", "min") == pytest.approx(0.0967)


def test_worst_slack_in_either_order(tmp_path):
    setup = reversed_paths(CASES / "setup_slow.rpt", tmp_path / "setup.rpt")
    hold = reversed_paths(CASES / "hold_fast.rpt", tmp_path / "hold.rpt")
    assert figures.worst_slack(setup, "slow", "max") == pytest.approx(29.0170)
    assert figures.worst_slack(hold, "fast", "min") == pytest.approx(0.0967)


def test_violated_slack_keeps_its_sign():
    assert figures.worst_slack(CASES / "hold_fast_violated.rpt", "fast",
                               "min") == pytest.approx(-0.0086)


def test_wrong_corner_or_path_type_fails():
    with pytest.raises(ValueError):
        figures.worst_slack(CASES / "setup_slow.rpt", "fast", "max")
    with pytest.raises(ValueError):
        figures.worst_slack(CASES / "hold_fast.rpt", "fast", "max")


def test_report_without_paths_fails():
    with pytest.raises(ValueError):
        figures.worst_slack(CASES / "no_paths.rpt", "slow", "max")


def test_missing_slack_line_fails(tmp_path):
    text = (CASES / "hold_fast.rpt").read_text().replace("0.0967   slack (MET)", "slack")
    (tmp_path / "hold.rpt").write_text(text)
    with pytest.raises(ValueError):
        figures.worst_slack(tmp_path / "hold.rpt", "fast", "min")


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------
def flow_tree(root):
    logs = root / "logs" / "ihp-sg13g2" / "tachy_latch" / "base"
    reports = root / "reports" / "ihp-sg13g2" / "tachy_latch" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "route_clean.json", logs / "5_2_route.json")
    shutil.copy(CASES / "route_clean_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "setup_slow.rpt", reports / "6_setup_slow.rpt")
    shutil.copy(CASES / "hold_fast.rpt", reports / "6_hold_fast.rpt")
    return reports


def test_whole_run_prints_three_figures(tmp_path, capsys):
    flow_tree(tmp_path)
    assert figures.main(["figures.py", str(tmp_path), "tachy_latch"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0", "setup_slack_ns = 29.0170", "hold_slack_ns = 0.0967"]


@pytest.mark.parametrize("report", ["5_route_drc.rpt", "6_setup_slow.rpt", "6_hold_fast.rpt"])
def test_missing_report_fails(tmp_path, capsys, report):
    (flow_tree(tmp_path) / report).unlink()
    assert figures.main(["figures.py", str(tmp_path), "tachy_latch"]) == 1
    assert capsys.readouterr().out == ""
