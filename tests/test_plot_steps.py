# ==============================================================================
# test_plot_steps.py  step plot reader of the boost-off runs
# ==============================================================================
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plot_steps  # noqa: E402

CASE = Path(__file__).parent / "cases" / "step_ascii.txt"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


def runs(root):
    for run in ("on", "off"):
        for corner in CORNERS:
            folder = root / run / "spec" / "step" / corner
            folder.mkdir(parents=True)
            shutil.copy(CASE, folder / "step.raw")
    return root / "on", root / "off"


def test_known_rise_from_the_code_edge():
    time, far, final = plot_steps.rise(CASE)
    assert list(time) == pytest.approx([0.0, 2.0])   # 5 and 7 us, from the 5 us edge
    assert list(far) == pytest.approx([0.2, 1.7])    # far, not out
    assert final == pytest.approx(1.502)             # 49.9 us, between 45 and 55 us


def test_band_in_either_order():
    assert plot_steps.band([1.60, 1.59]) == pytest.approx((1.57, 1.62))
    assert plot_steps.band([1.59, 1.60]) == pytest.approx((1.57, 1.62))


def test_all_ten_runs_are_read(tmp_path):
    found = plot_steps.rises(CORNERS, *runs(tmp_path))
    assert len(found) == 10
    assert found["fs_hot", "off"][2] == pytest.approx(1.502)


def test_missing_run_fails(tmp_path):
    on, off = runs(tmp_path)
    (off / "spec" / "step" / "sf_cold" / "step.raw").unlink()
    with pytest.raises(plot_steps.StepError, match="sf_cold"):
        plot_steps.rises(CORNERS, on, off)
    assert plot_steps.main(["plot_steps.py", ",".join(CORNERS), str(on), str(off),
                            str(tmp_path / "steps.png")]) == 1
    assert not (tmp_path / "steps.png").exists()


def test_missing_vector_fails(tmp_path):
    on, off = runs(tmp_path)
    raw = on / "spec" / "step" / "tt" / "step.raw"
    raw.write_text(raw.read_text().replace("v(far)", "v(near)"))
    with pytest.raises(plot_steps.StepError, match="no v\\(far\\)"):
        plot_steps.rises(CORNERS, on, off)


def test_garbled_or_short_run_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(CASE.read_text().replace("No. Points: 6", "No. Points: 7"))
    with pytest.raises(plot_steps.StepError):
        plot_steps.rise(garbled)
    lines = CASE.read_text().split("\n 5\t")[0].replace("No. Points: 6", "No. Points: 5")
    short = tmp_path / "short.raw"
    short.write_text(lines)
    with pytest.raises(plot_steps.StepError, match="before the final level"):
        plot_steps.rise(short)


def test_plot_is_written(tmp_path):
    on, off = runs(tmp_path)
    target = tmp_path / "steps.png"
    assert plot_steps.main(["plot_steps.py", ",".join(CORNERS), str(on), str(off), str(target)]) == 0
    assert 0 < target.stat().st_size < 150_000
