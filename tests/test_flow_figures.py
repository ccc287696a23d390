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
    results = root / "results" / "ihp-sg13g2" / "tachy_latch" / "base"
    results.mkdir(parents=True)
    final_netlist(results / "6_final.v")
    return reports


def test_whole_run_prints_five_figures(tmp_path, capsys):
    flow_tree(tmp_path)
    assert figures.main(["figures.py", str(tmp_path), "tachy_latch"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0", "setup_slack_ns = 29.0170", "hold_slack_ns = 0.0967",
        "avoided_cells = 0", "dn_from_q_n = 5"]


@pytest.mark.parametrize("report", ["5_route_drc.rpt", "6_setup_slow.rpt", "6_hold_fast.rpt"])
def test_missing_report_fails(tmp_path, capsys, report):
    (flow_tree(tmp_path) / report).unlink()
    assert figures.main(["figures.py", str(tmp_path), "tachy_latch"]) == 1
    assert capsys.readouterr().out == ""


def test_missing_final_netlist_fails(tmp_path, capsys):
    flow_tree(tmp_path)
    (tmp_path / "results" / "ihp-sg13g2" / "tachy_latch" / "base" / "6_final.v").unlink()
    assert figures.main(["figures.py", str(tmp_path), "tachy_latch"]) == 1
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Flip-flops of the final netlist
# ------------------------------------------------------------------------------
AVOIDED = ["sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2"]


def final_netlist(path, bits=5, inverter=(), swapped=(), undriven=()):
    """A flow's final netlist of the latch's hold register, its outputs buffered."""
    lines = ["module tachy_latch (CLK, D, DN);", " input CLK;",
             f" output [{bits - 1}:0] D;", f" output [{bits - 1}:0] DN;"]
    for bit in range(bits):
        if bit in inverter:
            lines += [f" sg13g2_dfrbpq_1 \\hold[{bit}]$_DFFE_PN0P_  (.RESET_B(net20),",
                      f"    .D(_0{bit}_),", f"    .Q(q{bit}),", "    .CLK(CLK));",
                      f" sg13g2_inv_1 _1{bit}_ (.A(q{bit}),", f"    .Y(qn{bit}));"]
        else:
            lines += [f" sg13g2_dfrbp_1 \\hold[{bit}]$_DFFE_PN0P_  (.RESET_B(net20),",
                      f"    .D(_0{bit}_),", f"    .Q(q{bit}),", f"    .Q_N(qn{bit}),",
                      "    .CLK(CLK));"]
        lines += [f" sg13g2_buf_1 output{bit} (.A(q{bit}),", f"    .X(D[{bit}]));"]
        source = (bit + 1) % bits if bit in swapped else bit
        if bit not in undriven:
            lines += [f" sg13g2_buf_1 output1{bit} (.A(qn{source}),", f"    .X(DN[{bit}]));"]
    path.write_text("\n".join(lines + ["endmodule", ""]))
    return path


def test_complements_from_q_n_through_buffers(tmp_path):
    assert figures.complements(final_netlist(tmp_path / "final.v"), AVOIDED) == (0, 5)


def test_complement_from_an_inverter_is_not_counted(tmp_path):
    path = final_netlist(tmp_path / "final.v", inverter=[1])
    assert figures.complements(path, AVOIDED) == (1, 4)


def test_complement_of_another_bit_is_not_counted(tmp_path):
    path = final_netlist(tmp_path / "final.v", swapped=[0])
    assert figures.complements(path, AVOIDED) == (0, 4)


def test_undriven_complement_fails(tmp_path):
    with pytest.raises(ValueError, match="nothing drives DN"):
        figures.complements(final_netlist(tmp_path / "final.v", undriven=[3]), AVOIDED)


def test_netlist_without_cells_fails(tmp_path):
    (tmp_path / "empty.v").write_text("module tachy_latch (D);\n output D;\nendmodule\n")
    with pytest.raises(ValueError, match="no cell instances"):
        figures.complements(tmp_path / "empty.v", AVOIDED, bits=1)
