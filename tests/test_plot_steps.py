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
FULL = Path(__file__).parent / "cases" / "step_full_ascii.txt"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


def runs(root):
    for run in ("on", "off"):
        for corner in CORNERS:
            folder = root / run / "spec" / "step" / corner
            folder.mkdir(parents=True)
            shutil.copy(FULL, folder / "step.raw")
    return root / "on", root / "off"


def test_known_rise_from_the_code_edge():
    time, far, final = plot_steps.rise(CASE)
    assert list(time) == pytest.approx([0.0, 2.0])   # 5 and 7 us, from the 5 us edge
    assert list(far) == pytest.approx([0.2, 1.7])    # far, not out
    assert final == pytest.approx(1.502)             # 49.9 us, between 45 and 55 us


def test_known_fall_from_its_code_edge():
    time, far, final = plot_steps.fall(FULL)
    assert list(time) == pytest.approx([5.0, 10.0])  # 55 and 60 us, from the 50 us edge
    assert list(far) == pytest.approx([1.4, 0.25])
    assert final == pytest.approx(0.2)               # 94.9 us, between 90 and 100 us


def test_rise_of_the_longer_run_is_unchanged():
    for got, expected in zip(plot_steps.rise(FULL), plot_steps.rise(CASE)):
        assert got == pytest.approx(expected)


def test_run_that_ends_before_the_fall_settles_fails():
    with pytest.raises(plot_steps.StepError, match="before the final level of the fall"):
        plot_steps.fall(CASE)


def test_band_in_either_order():
    assert plot_steps.band([1.60, 1.59]) == pytest.approx((1.57, 1.62))
    assert plot_steps.band([1.59, 1.60]) == pytest.approx((1.57, 1.62))


def test_both_edges_of_all_ten_runs_are_read(tmp_path):
    found = plot_steps.steps(CORNERS, *runs(tmp_path))
    assert len(found) == 20
    assert found["fs_hot", "off", "rise"][2] == pytest.approx(1.502)
    assert found["fs_hot", "off", "fall"][2] == pytest.approx(0.2)


def test_missing_run_fails(tmp_path):
    on, off = runs(tmp_path)
    (off / "spec" / "step" / "sf_cold" / "step.raw").unlink()
    with pytest.raises(plot_steps.StepError, match="sf_cold"):
        plot_steps.steps(CORNERS, on, off)
    assert plot_steps.main(["plot_steps.py", ",".join(CORNERS), str(on), str(off),
                            str(tmp_path / "steps.png")]) == 1
    assert not (tmp_path / "steps.png").exists()


def test_missing_vector_fails(tmp_path):
    on, off = runs(tmp_path)
    raw = on / "spec" / "step" / "tt" / "step.raw"
    raw.write_text(raw.read_text().replace("v(far)", "v(near)"))
    with pytest.raises(plot_steps.StepError, match="no v\\(far\\)"):
        plot_steps.steps(CORNERS, on, off)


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


def test_short_run_fails_for_the_fall_alone(tmp_path):
    on, off = runs(tmp_path)
    shutil.copy(CASE, off / "spec" / "step" / "ff_hot" / "step.raw")
    with pytest.raises(plot_steps.StepError, match="ff_hot/step.raw: ends at 5.5e-05 s, before the final level of the fall"):
        plot_steps.steps(CORNERS, on, off)


def test_plot_is_written(tmp_path):
    on, off = runs(tmp_path)
    target = tmp_path / "steps.png"
    assert plot_steps.main(["plot_steps.py", ",".join(CORNERS), str(on), str(off), str(target)]) == 0
    assert 0 < target.stat().st_size < 150_000
