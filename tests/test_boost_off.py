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


def test_known_speed_up_and_order():
    rows = {row[0]: row for row in boost_off.table(CASE / "on", CASE / "off")}
    assert rows["tt"][1] == pytest.approx(3.0)
    assert rows["tt"][2] == pytest.approx(9.0)
    assert rows["tt"][3] == pytest.approx(3.0)      # off over on, not on over off
    assert rows["sf_cold"][3] == pytest.approx(3.0)
    assert rows["ff_hot"][8] == pytest.approx(200)  # boost-off overshoot in its own column


def test_swapped_runs_give_inverse_speed_up():
    rows = {row[0]: row for row in boost_off.table(CASE / "off", CASE / "on")}
    assert rows["tt"][3] == pytest.approx(1 / 3)


def test_missing_corner_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    (tmp_path / "case" / "off" / "spec" / "step" / "fs_hot" / "run.log").unlink()
    with pytest.raises(boost_off.RunError):
        boost_off.table(tmp_path / "case" / "on", tmp_path / "case" / "off")


@pytest.mark.parametrize("broken", ["rise_us = 3.0.1", "rise_us = "])
def test_garbled_or_empty_figure_fails(tmp_path, broken):
    shutil.copytree(CASE, tmp_path / "case")
    log = tmp_path / "case" / "on" / "spec" / "step" / "tt" / "run.log"
    log.write_text(log.read_text().replace("rise_us = 3.0", broken))
    with pytest.raises(boost_off.RunError):
        boost_off.table(tmp_path / "case" / "on", tmp_path / "case" / "off")
