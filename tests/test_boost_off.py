# ==============================================================================
# test_boost_off.py  boost-off table from step run logs
# ==============================================================================
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import boost_off  # noqa: E402

CASE = Path(__file__).parent / "cases" / "boost_off"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


def test_known_speed_up_and_order():
    rows = {row[0]: row for row in boost_off.table(CORNERS, CASE / "on", CASE / "off")}
    assert rows["tt"][1] == pytest.approx(3.0)
    assert rows["tt"][2] == pytest.approx(9.0)
    assert rows["tt"][3] == pytest.approx(3.0)      # off over on, not on over off
    assert rows["sf_cold"][3] == pytest.approx(3.0)
    assert rows["ff_hot"][10] == pytest.approx(200)  # boost-off overshoot in its own column


def test_fall_beside_the_rise():
    rows = {row[0]: row for row in boost_off.table(CORNERS, CASE / "on", CASE / "off")}
    assert rows["tt"][4:6] == pytest.approx([4.0, 8.0])
    assert rows["ss_cold"][4:6] == pytest.approx([4.0, 9.0])
    assert rows["fs_hot"][4:6] == pytest.approx([4.0, 7.5])
    header = boost_off.csv_text([]).splitlines()[1].split(",")
    assert header[header.index("rise_us_boost_off") + 2:][:2] == ["fall_us", "fall_us_boost_off"]


def test_run_without_fall_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    log = tmp_path / "case" / "off" / "spec" / "step" / "ff_hot" / "run.log"
    log.write_text(log.read_text().replace("fall_us = 7.0\n", ""))
    with pytest.raises(boost_off.RunError, match="no fall_us"):
        boost_off.table(CORNERS, tmp_path / "case" / "on", tmp_path / "case" / "off")


@pytest.mark.parametrize("run", ["on", "off"])
def test_fall_that_is_no_settling_time_fails(tmp_path, run):
    shutil.copytree(CASE, tmp_path / "case")
    log = tmp_path / "case" / run / "spec" / "step" / "sf_cold" / "run.log"
    log.write_text("\n".join(line if not line.startswith("fall_us") else "fall_us = -1"
                             for line in log.read_text().splitlines()) + "\n")
    with pytest.raises(boost_off.RunError, match="sf_cold: .* fall_us -1.0 is not a settling time"):
        boost_off.table(CORNERS, tmp_path / "case" / "on", tmp_path / "case" / "off")


def test_swapped_runs_give_inverse_speed_up():
    rows = {row[0]: row for row in boost_off.table(CORNERS, CASE / "off", CASE / "on")}
    assert rows["tt"][3] == pytest.approx(1 / 3)


def test_missing_corner_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    (tmp_path / "case" / "off" / "spec" / "step" / "fs_hot" / "run.log").unlink()
    with pytest.raises(boost_off.RunError):
        boost_off.table(CORNERS, tmp_path / "case" / "on", tmp_path / "case" / "off")


@pytest.mark.parametrize("broken", ["rise_us = 3.0.1", "rise_us = ", "rise_us = nan"])
def test_garbled_or_empty_figure_fails(tmp_path, broken):
    shutil.copytree(CASE, tmp_path / "case")
    log = tmp_path / "case" / "on" / "spec" / "step" / "tt" / "run.log"
    log.write_text(log.read_text().replace("rise_us = 3.0", broken))
    with pytest.raises(boost_off.RunError):
        boost_off.table(CORNERS, tmp_path / "case" / "on", tmp_path / "case" / "off")


def test_simulator_error_is_named(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    log = tmp_path / "case" / "off" / "spec" / "step" / "tt" / "run.log"
    log.write_text("Error: no such vector far\n")
    with pytest.raises(boost_off.RunError, match="no such vector far"):
        boost_off.table(CORNERS, tmp_path / "case" / "on", tmp_path / "case" / "off")


def test_only_the_given_corners_are_read():
    rows = boost_off.table(["sf_cold", "tt"], CASE / "on", CASE / "off")
    assert [row[0] for row in rows] == ["sf_cold", "tt"]


def test_corner_list():
    assert boost_off.corner_list("tt,ss_cold") == ["tt", "ss_cold"]
    for broken in ("", "tt,,ss_cold", "tt,tt"):
        with pytest.raises(boost_off.RunError):
            boost_off.corner_list(broken)


def test_command_line_takes_the_corners(tmp_path):
    target = tmp_path / "boost.csv"
    assert boost_off.main(["boost_off.py", "tt", str(CASE / "on"), str(CASE / "off"), str(target)]) == 0
    lines = target.read_text().splitlines()
    assert lines[2].startswith("tt,3.000,9.000,3.000,4.000,8.000,")
    assert len(lines) == 3
    assert boost_off.main(["boost_off.py", str(CASE / "on"), str(CASE / "off"), str(target)]) == 2
