# ==============================================================================
# test_crossings.py  crossing record from run logs and limits
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import crossings  # noqa: E402

CASES = Path(__file__).parent / "cases"
RATIO = {"name": "ratio", "figure": "hold.ratio_low", "max": 1.5}
MARGIN = {"name": "margin", "figure": "loop.pm_deg", "min": 50, "unit": "deg"}
REARM = {"name": "rearm", "figure": "step.rearm_ratio", "min": 0.8, "max": 1.25}


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------
def test_figures_of_a_finished_run():
    figures, error = crossings.read_log((CASES / "crossings_hold_pass.log").read_text())
    assert figures["ratio_low"] == ["1.03314"]
    assert figures["ratio_high"] == ["0.964523"]
    assert error is None


def test_timestep_failure_gives_no_value_and_its_message():
    figures, error = crossings.read_log((CASES / "crossings_hold_timestep.log").read_text())
    assert error.startswith("Timestep too small; time = 5.41051e-06")
    assert crossings.judge(figures["ratio_low"], RATIO, error) == ("none", "no value", error)


def test_garbled_value_gives_no_value():
    figures, error = crossings.read_log("ratio_low = 1.0x3\n")
    value, result, reason = crossings.judge(figures["ratio_low"], RATIO, error)
    assert result == "no value"
    assert reason.startswith("unreadable value")


def test_missing_figure_gives_no_value():
    assert crossings.judge([], RATIO, None) == ("none", "no value", "not printed")


def test_missing_run_folder_gives_no_value(tmp_path):
    corners, rows = crossings.load_config("tests/cases/crossings_top.toml")
    crossing = ("ff_passive_3v0", "ff_passive", None, "3.0", None)
    records = crossings.results(tmp_path, crossing, rows, corners)
    assert records
    assert all(record["result"] == "no value" for record in records)
    assert all(record["reason"].startswith("no run log") for record in records)


def test_refused_command_gives_its_message(tmp_path):
    corners, rows = crossings.load_config("tests/cases/crossings_top.toml")
    crossing = ("tt_cold", "tt", "-40", None, None)
    refusal = "SIGNOFF ERROR: the deck of bench loop never uses {vddl}, which this row or its corners set"
    (tmp_path / "tt_cold" / "loop").mkdir(parents=True)
    (tmp_path / "tt_cold" / "loop" / "sim.log").write_text(refusal + "\n")
    records = crossings.results(tmp_path, crossing, rows, corners)
    assert [record["reason"] for record in records if record["bench"] == "loop"] == [refusal]


# ------------------------------------------------------------------------------
# Conditions and run folders
# ------------------------------------------------------------------------------
CORNERS = [
    {"name": "ff_hot", "process": "ff", "vdd": 3.6, "temp": 105, "params": {"vddl": 1.32}},
    {"name": "ss_cold", "process": "ss", "vdd": 3.0, "temp": -40, "params": {"vddl": 1.08}},
    {"name": "ff_passive", "process": "ff", "vdd": 3.6, "temp": 105},
]
FF_COLD = ("ff_cold_3v0", "ff_hot", "-40", "3.0", "1.08")
SS_HOT = ("ss_hot_3v0", "ss_cold", "105", None, None)


def test_temperature_move_keeps_the_corner_supplies():
    assert crossings.conditions(SS_HOT, CORNERS) == ("105.0", "3.0", "1.08")


def test_temperature_vdd_and_vddl_move_together():
    assert crossings.conditions(FF_COLD, CORNERS) == ("-40.0", "3.0", "1.08")
    assert crossings.conditions(("ff_hot", "ff_hot", None, None, None), CORNERS) == ("105.0", "3.6", "1.32")


def test_every_condition_is_given_to_signoff():
    assert crossings.at_options(FF_COLD, "step", CORNERS) == [
        "--at", "temp=-40.0", "--at", "vdd=3.0", "--at", "vddl=1.08"]
    assert crossings.at_options(SS_HOT, "hold", CORNERS) == [
        "--at", "temp=105.0", "--at", "vdd=3.0", "--at", "vddl=1.08"]


def test_loop_benches_are_given_no_vddl():
    for bench in ("loop", "loop_tripped"):
        assert crossings.at_options(FF_COLD, bench, CORNERS) == ["--at", "temp=-40.0", "--at", "vdd=3.0"]
        assert crossings.run_folder("runs", FF_COLD, bench, CORNERS) == (
            Path("runs") / "ff_cold_3v0" / bench / "spec" / bench / "ff_hot_temp_-40.0_vdd_3.0")


def test_run_folder_names_every_condition():
    assert crossings.run_folder("runs", FF_COLD, "step", CORNERS) == (
        Path("runs") / "ff_cold_3v0" / "step" / "spec" / "step" / "ff_hot_temp_-40.0_vdd_3.0_vddl_1.08")
    assert crossings.run_folder("runs", SS_HOT, "idle", CORNERS).name == "ss_cold_temp_105.0_vdd_3.0_vddl_1.08"


def test_corner_without_vddl_gives_none():
    crossing = ("ff_passive", "ff_passive", None, None, None)
    assert crossings.conditions(crossing, CORNERS) == ("105.0", "3.6", None)
    assert "vddl" not in " ".join(crossings.at_options(crossing, "step", CORNERS))


def test_unknown_corner_fails():
    with pytest.raises(KeyError, match="no corner tt"):
        crossings.conditions(("tt_cold", "tt", "-40", None, None), CORNERS)


def test_new_crossings_and_benches_are_run():
    names = {crossing[0]: crossing for crossing in crossings.CROSSINGS}
    assert names["ff_cold_3v0"][1:] == ("ff_hot", "-40", "3.0", "1.08")
    assert names["ss_hot_3v0"][1:] == ("ss_cold", "105", None, None)
    benches = [bench for bench, _, _ in crossings.BENCHES]
    assert {"step", "loop", "loop_tripped"} <= set(benches)
    assert not {"loop", "loop_tripped"} & crossings.READS_VDDL


def test_every_crossing_corner_is_configured():
    corners, _ = crossings.load_config(crossings.CONFIG)
    for crossing in crossings.CROSSINGS:
        crossings.conditions(crossing, corners)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
def test_max_row():
    assert crossings.judge(["1.5"], RATIO, None) == ("1.5", "meets", None)
    assert crossings.judge(["1.51"], RATIO, None) == ("1.51", "misses", None)


def test_min_row_is_not_read_as_max():
    assert crossings.judge(["63.6"], MARGIN, None) == ("63.6", "meets", None)
    assert crossings.judge(["31.8"], MARGIN, None) == ("31.8", "misses", None)


def test_range_row_both_sides():
    assert crossings.judge(["0.92"], REARM, None)[1] == "meets"
    assert crossings.judge(["0.4"], REARM, None)[1] == "misses"
    assert crossings.judge(["2.5"], REARM, None)[1] == "misses"


def test_worst_of_two_values_in_either_order():
    for printed in (["1.2", "1.8"], ["1.8", "1.2"]):
        assert crossings.judge(printed, RATIO, None) == ("1.8", "misses", None)
    for printed in (["55", "48"], ["48", "55"]):
        assert crossings.judge(printed, MARGIN, None) == ("48", "misses", None)


def test_stretch_miss_is_recorded_and_gates_nothing():
    row = dict(RATIO, stretch=True)
    value, result, _ = crossings.judge(["1.6"], row, None)
    assert result == "misses (stretch)"
    assert crossings.passed({"result": result})
    assert not crossings.passed({"result": "misses"})
    assert not crossings.passed({"result": "no value"})


def test_limit_text():
    assert crossings.limit_text(RATIO) == "at most 1.5"
    assert crossings.limit_text(MARGIN) == "at least 50 deg"
    assert crossings.limit_text(REARM) == "0.8 to 1.25"


# ------------------------------------------------------------------------------
# Configuration and document
# ------------------------------------------------------------------------------
def test_included_rows_and_corners_add_up():
    corners, rows = crossings.load_config("tests/cases/crossings_top.toml")
    assert [corner["name"] for corner in corners] == ["tt", "ff_passive"]
    names = [row["name"] for row in crossings.rows_for(rows, "hold")]
    assert names == ["ratio", "own_ratio"]


def test_document_records_a_failure():
    corners, rows = crossings.load_config(crossings.CONFIG)
    records = [{"crossing": "fs_hot_3v0", "bench": "hold", "row": "false_boost_low",
                "value": "none", "limit": "at most 1.5", "result": "no value",
                "reason": "Timestep too small; time = 5.41051e-06"}]
    text = crossings.document(corners, rows, records)
    assert text.startswith(".. Generated by ``make crossings``")
    assert "- hold at fs_hot_3v0 (false_boost_low): Timestep too small" in text
    assert "1 of 1 results did not meet their row" in text


def test_document_gives_the_moved_temperature():
    corners, rows = crossings.load_config(crossings.CONFIG)
    text = crossings.document(corners, rows, [])
    line = next(line for line in text.splitlines() if line.startswith("| ff_cold_3v0 "))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells == ["ff_cold_3v0", "ff", "3.0", "1.08", "-40", "bcs", "bcs"]
    line = next(line for line in text.splitlines() if line.startswith("| ss_hot_3v0 "))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells == ["ss_hot_3v0", "ss", "3.0", "1.08", "105", "wcs", "wcs"]


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.load_config("none.toml", tmp_path)
