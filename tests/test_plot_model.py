# ==============================================================================
# test_plot_model.py  reading of the model records for the figures
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plot_model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def test_table_reads_columns_by_name():
    columns = plot_model.table(CASES / "linearity_ok.csv")
    assert columns["code"].tolist() == [0, 1]
    assert columns["error_mv"].tolist() == [1.5, -2.0]


@pytest.mark.parametrize("name", ["linearity_garbled.csv", "absent.csv"])
def test_table_refuses_garbled_or_missing_records(name):
    with pytest.raises(plot_model.RecordError):
        plot_model.table(CASES / name)


def test_records_refuse_a_missing_corner(tmp_path):
    with pytest.raises(plot_model.RecordError):
        plot_model.records(tmp_path, ["tt"])
