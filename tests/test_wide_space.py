# ==============================================================================
# test_wide_space.py  space beside wide metal lines of the drawn cells
# ==============================================================================
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import wide_space  # noqa: E402

CASE = ROOT / "tests" / "cases" / "wide_space"
TABLE = wide_space.rules()
CASES = tomllib.loads((CASE / "cases.toml").read_text())["case"]


# drawn cells
# make draws build/gds before the tests, so a missing file is a failure, never a skip
@pytest.mark.parametrize("cell", ["tachy_buffer", "tachy_boost"])
def test_drawn_cell_keeps_the_space_beside_wide_lines(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing"
    assert wide_space.check(str(path), TABLE) == []


# planted geometry
@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_planted_geometry(case):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for metal, x1, y1, x2, y2 in case["boxes"]:
        cell.shapes(layout.layer(*wide_space.METALS[metal])).insert(db.DBox(x1, y1, x2, y2))
    assert sorted(name for name, _, _ in wide_space.violations(layout, cell, TABLE)) == sorted(case["found"])


def test_rules_come_from_the_kit():
    rules = {name: (space, width, run) for name, _, space, width, run in TABLE}
    assert rules["M2.e"] == (0.24, 0.39, 1.0)
    assert rules["M1.e"] == (0.22, 0.3, 1.0)
    assert len(rules) == 10


def test_missing_kit_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wide_space.rules(str(tmp_path / "nokit"))


# planted layout bug
# The patched script draws in its own folder, with a private TMPDIR for the kit's PCell library.
def test_planted_layout_bug_is_found(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    with open(CASE / "df_beside_detf.patch") as patch:
        subprocess.run(["patch", "-s", "-p1"], stdin=patch, cwd=tmp_path, check=True)
    scratch = tmp_path / "tmp"
    scratch.mkdir()
    subprocess.run([sys.executable, "layout/draw.py", "gds"], cwd=tmp_path, check=True,
                   env=dict(os.environ, TMPDIR=str(scratch)))
    found = wide_space.check(str(tmp_path / "gds" / "tachy_boost.gds"), TABLE)
    assert [(name, round(distance, 3)) for name, distance, _ in found] == [("M2.e", 0.23)]
    assert wide_space.check(str(tmp_path / "gds" / "tachy_buffer.gds"), TABLE) == []
