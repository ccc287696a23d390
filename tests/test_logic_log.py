# ==============================================================================
# test_logic_log.py  figures of the latch's Icarus logs
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "logic"))
import check_log  # noqa: E402

CASES = Path(__file__).parent / "cases" / "logic"
NAMES = ["failures", "unknown_outputs"]


def test_known_counts():
    text = (CASES / "bench_fail.log").read_text()
    assert check_log.figures(text, NAMES) == {"failures": 870, "unknown_outputs": 18}
    text = (CASES / "bench_pass.log").read_text()
    assert check_log.figures(text, NAMES) == {"failures": 0, "unknown_outputs": 0}


def test_both_figures_in_either_order():
    for text in ("failures = 3\nunknown_outputs = 7\n", "unknown_outputs = 7\nfailures = 3\n"):
        assert check_log.figures(text, NAMES) == {"failures": 3, "unknown_outputs": 7}


def test_truncated_log_fails():
    # the run stopped before unknown_outputs
    assert check_log.main(["check_log.py", str(CASES / "bench_truncated.log"), *NAMES]) == 1


def test_missing_file_fails(tmp_path):
    assert check_log.main(["check_log.py", str(tmp_path / "none.log"), "failures"]) == 1


@pytest.mark.parametrize("text", [
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = \n",
    "failures = 0\nfailures = 0\n",
])
def test_garbled_figure_fails(text):
    with pytest.raises(ValueError):
        check_log.figures(text, ["failures"])


def test_passing_log_is_accepted():
    assert check_log.main(["check_log.py", str(CASES / "bench_pass.log"), *NAMES]) == 0
