# ==============================================================================
# test_crossings_record.py  crossings record from a signoff report
# ==============================================================================
import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import crossings_record as record  # noqa: E402

CASES = Path(__file__).parent / "cases" / "crossings_record"
CONFIG = CASES / "config.toml"
PATHS = {"config": "config.toml", "report": "report.json"}
COMMAND = "signoff run -j 2 bench/crossings.toml"


def report(name="report.json"):
    return json.loads((CASES / name).read_text())


def found(records, row, crossing):
    matches = [entry for entry in records if entry["row"] == row and entry["crossing"] == crossing]
    assert len(matches) == 1
    return matches[0]


def line(text, row, crossing):
    """The table line of a row at a crossing."""
    matches = [entry for entry in text.splitlines()
               if entry.startswith(f"| {row} ") and f"| {crossing} " in entry]
    assert len(matches) == 1, matches
    return [cell.strip() for cell in matches[0].strip("|").split("|")]


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_figures_and_statuses_are_signoffs():
    records = record.results(report(), record.load_config(CONFIG))
    assert len(records) == 6

    margin_cold = found(records, "phase_margin", "ff_cold_3v0")
    margin_high = found(records, "phase_margin", "ss_cold_3v6")
    assert (margin_cold["value"], margin_cold["status"]) == (48.2503, "fail")
    assert (margin_high["value"], margin_high["status"]) == (69.4469, "pass")
    assert margin_cold["bench"] == "loop"
    assert (margin_cold["corner"], margin_cold["moved"]) == ("ff_hot", "-40 C, VDD 3.0 V")

    settle = found(records, "settle_rise", "ff_cold_3v0")
    assert (settle["value"], settle["status"]) == (None, "fail")
    assert settle["text"].endswith("Timestep too small")
    assert settle["moved"] == "-40 C, VDD 3.0 V, VDDL 1.08 V"

    stretch_high = found(records, "settle_rise_stretch", "ss_cold_3v6")
    stretch_cold = found(records, "settle_rise_stretch", "ff_cold_3v0")
    assert (stretch_high["value"], stretch_high["status"]) == (2.9701, "met on the schematic")
    assert (stretch_cold["value"], stretch_cold["status"]) == (None, "not measured")


def test_document_tables():
    data = report()
    config = record.load_config(CONFIG)
    records = record.results(data, config)
    text = record.document(data, config, records, "abc1234", [], "2025-01-02 03:04 UTC", COMMAND, PATHS)

    assert line(text, "phase_margin", "ss_cold_3v6") == [
        "phase_margin", "ss_cold_3v6", "69.4469 deg", "at least 50 deg", "pass"]
    assert line(text, "phase_margin", "ff_cold_3v0") == [
        "phase_margin", "ff_cold_3v0", "48.2503 deg", "at least 50 deg", "fail"]
    assert line(text, "settle_rise", "ff_cold_3v0") == [
        "settle_rise", "ff_cold_3v0", "none", "at most 15 us", "fail"]
    assert line(text, "settle_rise_stretch", "ss_cold_3v6") == [
        "settle_rise_stretch", "ss_cold_3v6", "2.9701 us", "at most 8 us", "met on the schematic (stretch)"]

    assert "| Commit                 | abc1234 (clean tree)" in text
    assert "| Verdict                | FAIL" in text
    assert "| Command                | " + COMMAND in text
    assert "| Time of the spec check | 812 s" in text
    assert text.index("3.1 loop") < text.index("3.2 step")
    assert "- phase_margin at ff_cold_3v0, fail: 48.2503 deg (at least 50) at ff_hot temp=-40 vdd=3.0" in text
    assert "- settle_rise_stretch at ff_cold_3v0, not measured (stretch): 1 of 1 runs" in text
    assert "phase_margin at ss_cold_3v6" not in text
    assert "settle_rise_stretch at ss_cold_3v6" not in text


def test_crossings_keep_the_moves_of_each_bench():
    records = record.results(report(), record.load_config(CONFIG))
    assert record.crossing_lines(records) == [
        ["ss_cold_3v6", "ss_cold", "VDD 3.6 V", "every bench"],
        ["ff_cold_3v0", "ff_hot", "-40 C, VDD 3.0 V", "loop"],
        ["ff_cold_3v0", "ff_hot", "-40 C, VDD 3.0 V, VDDL 1.08 V", "step"],
    ]


def test_changed_files_are_named():
    data = report()
    config = record.load_config(CONFIG)
    records = record.results(data, config)
    text = record.document(data, config, records, "abc1234", ["bench/step.sp"], "today", COMMAND, PATHS)
    assert "abc1234 (1 file differs from it: bench/step.sp), which holds every input" in text


def test_every_row_met():
    data = report()
    spec = data["checks"]["spec"]
    for item in spec["items"]:
        item["status"] = "pass"
    spec["figures"]["spec.settle_rise__ff_cold_3v0"] = {"value": 2.5, "recorded": False, "scale": None}
    spec["figures"]["spec.settle_rise_stretch__ff_cold_3v0"] = {"value": 2.5, "recorded": False, "scale": None}
    spec["notes"][1] = "stretch row settle_rise_stretch__ff_cold_3v0, met: 2.5 us (at most 8) at ff_hot"
    config = record.load_config(CONFIG)
    text = record.document(data, config, record.results(data, config), "abc1234", [], "today", COMMAND, PATHS)
    assert text.endswith("Every binding row passed, and every stretch row was met, of 6 rows.\n")
    assert "- " not in text


def test_main_writes_the_record(tmp_path, monkeypatch):
    monkeypatch.setattr(record, "git_state", lambda root, document: ("abc1234", []))
    doc = tmp_path / "crossings.rst"
    status = record.main(["--command", COMMAND, "--config", str(CONFIG),
                          "--report", str(CASES / "report.json"), "--doc", str(doc)])
    assert status == 0
    assert "| Verdict                | FAIL" in doc.read_text()


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, reason", [
    ("absent.json", "no report"),
    ("report_no_spec.json", "the report has no checks.spec"),
    ("report_garbled.json", "not a number"),
])
def test_main_fails_and_writes_nothing(tmp_path, capsys, name, reason):
    doc = tmp_path / "crossings.rst"
    status = record.main(["--command", COMMAND, "--config", str(CONFIG),
                          "--report", str(CASES / name), "--doc", str(doc)])
    assert status == 1
    assert not doc.exists()
    assert reason in capsys.readouterr().err


def broken(change):
    data = report()
    change(data)
    return data


@pytest.mark.parametrize("change, reason", [
    (lambda data: data["checks"]["spec"]["items"].pop(0), "no item phase_margin__ss_cold_3v6"),
    (lambda data: data["checks"]["spec"]["figures"].pop("spec.phase_margin__ss_cold_3v6"),
     "as pass with no figure"),
    (lambda data: data["checks"]["spec"]["notes"].pop(0), "0 notes of the stretch row"),
    (lambda data: data["checks"]["spec"]["notes"].__setitem__(
        0, "stretch row settle_rise_stretch__ss_cold_3v6, met"), "unreadable note"),
    (lambda data: data["checks"]["spec"].pop("notes"), "no checks.spec.notes"),
    (lambda data: data["checks"]["spec"]["figures"]["spec.phase_margin__ss_cold_3v6"].__setitem__(
        "value", float("nan")), "not a number"),
    (lambda data: data["checks"]["spec"]["figures"]["spec.phase_margin__ss_cold_3v6"].__setitem__(
        "value", True), "not a number"),
])
def test_missing_or_garbled_report_parts_fail(change, reason):
    with pytest.raises(record.RecordError, match=reason):
        record.results(broken(change), record.load_config(CONFIG))


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text("spec = [\n")
    with pytest.raises(record.RecordError, match="is not TOML"):
        record.load_config(config)


def test_row_not_named_by_its_crossing_fails():
    config = record.load_config(CONFIG)
    config["spec"][0]["name"] = "phase_margin"
    with pytest.raises(record.RecordError, match="not named ROW__CROSSING"):
        record.results(report(), config)


def test_row_at_two_corners_fails():
    config = copy.deepcopy(record.load_config(CONFIG))
    config["spec"][0]["corners"] = ["ss_cold", "ff_hot"]
    with pytest.raises(record.RecordError, match="names 2 corners"):
        record.results(report(), config)


def test_changed_input_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* deck\n")
    data = {"inputs": {"bench.sp": "0" * 64}}
    with pytest.raises(record.RecordError, match="has changed since the run"):
        record.check_inputs(data, tmp_path)
    with pytest.raises(record.RecordError, match="lists no inputs"):
        record.check_inputs({"inputs": {}}, tmp_path)
    with pytest.raises(record.RecordError, match="is missing"):
        record.check_inputs({"inputs": {"gone.sp": "0" * 64}}, tmp_path)


def test_unchanged_inputs_pass():
    record.check_inputs(report(), ROOT)


def test_git_outside_a_repository_fails(tmp_path):
    with pytest.raises(record.RecordError):
        record.git_state(tmp_path, "doc/crossings.rst")


def test_report_of_another_configuration_fails(tmp_path, capsys):
    data = report()
    data["name"] = "channel"
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    doc = tmp_path / "crossings.rst"
    status = record.main(["--command", COMMAND, "--config", str(CONFIG), "--report", str(path),
                          "--doc", str(doc)])
    assert status == 1
    assert not doc.exists()
    assert "not of 'crossings'" in capsys.readouterr().err
