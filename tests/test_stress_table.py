# ==============================================================================
# test_stress_table.py  device stress table from a run
# ==============================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import stress_table  # noqa: E402

CASE = ROOT / "tests" / "cases" / "stress_table"


def run_folder(tmp_path, name="ff_hot"):
    folder = tmp_path / name
    folder.mkdir()
    shutil.copy(CASE / "run.sp", folder / "run.sp")
    shutil.copy(CASE / "cells.spice", folder / "cells.spice")
    shutil.copy(CASE / "sequence_ascii.txt", folder / "sequence.raw")
    return folder


def test_worst_terminal_voltages_of_known_devices(tmp_path):
    rows = {row["device"]: row for row in stress_table.table([run_folder(tmp_path)])}
    nmos, pmos = rows["xdut.xm1"], rows["xdut.xm2"]
    assert (nmos["vgs"], nmos["vgd"], nmos["vds"]) == pytest.approx((3.0, 2.5, 3.0))
    # the PMOS has its drain on c0 and its source on the inner net n1
    assert (pmos["vgs"], pmos["vgd"], pmos["vds"]) == pytest.approx((0.8, 3.0, 3.1))
    assert nmos["rating"] == 3.3 and nmos["corner"] == "ff_hot"


def test_table_lists_the_worst_device_first(tmp_path):
    rows = stress_table.table([run_folder(tmp_path)])
    assert [row["device"] for row in rows] == ["xdut.xm2", "xdut.xm1"]


def test_a_net_missing_from_the_raw_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    text = (folder / "cells.spice").read_text().replace("S  G  n1", "S  G  n2")
    (folder / "cells.spice").write_text(text)
    with pytest.raises(stress_table.NetlistError):
        stress_table.table([folder])


def test_a_missing_raw_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "sequence.raw").unlink()
    assert stress_table.main(["stress_table.py", str(folder), str(tmp_path / "out.csv")]) == 1
