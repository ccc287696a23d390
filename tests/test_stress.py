# ==============================================================================
# test_stress.py  worst net span from ngspice raw files
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import stress  # noqa: E402

CASES = Path(__file__).parent / "cases"


def write_binary(path, names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    data = "\n".join(header).encode() + b"\nBinary:\n" + np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(data)


def test_ascii_case_known_answer():
    # far is a bench net and is left out
    worst, supply = stress.stress(CASES / "stress_ascii.txt")
    assert worst == pytest.approx(3.5)     # 3.3 V over -0.2 V at the last point
    assert supply == pytest.approx(3.3)


def test_binary_span_and_sign(tmp_path):
    names = ["time", "v(vdd)", "v(xdut.gate)", "v(out)"]
    rows = [[0, 3.0, 0.5, 1.0], [1e-6, 3.0, -0.4, 3.1]]
    write_binary(tmp_path / "a.raw", names, rows)
    worst, supply = stress.stress(tmp_path / "a.raw")
    assert worst == pytest.approx(3.5)     # 3.1 V over -0.4 V at the second point
    assert supply == pytest.approx(3.0)


def test_worst_point_in_either_order(tmp_path):
    names = ["time", "v(vdd)", "v(xdut.sw)"]
    for rows in ([[0, 3.6, 3.9], [1e-6, 3.6, 1.0]], [[0, 3.6, 1.0], [1e-6, 3.6, 3.9]]):
        write_binary(tmp_path / "b.raw", names, rows)
        assert stress.stress(tmp_path / "b.raw")[0] == pytest.approx(3.9)


def test_thermal_nodes_are_not_nets(tmp_path):
    names = ["time", "v(vdd)", "v(xdut.xbias.xrc.dt)"]
    write_binary(tmp_path / "c.raw", names, [[0, 3.3, 50.0]])
    assert stress.stress(tmp_path / "c.raw")[0] == pytest.approx(3.3)


def test_missing_file_fails(tmp_path):
    assert stress.main(["stress.py", str(tmp_path / "none.raw")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "d.raw"
    path.write_text("Title: test\nNo. Variables: 2\nNo. Points: 4\nVariables:\n\t0\ttime\ttime\n"
                    "\t1\tv(vdd)\tvoltage\nBinary:\n\x00\x01")
    with pytest.raises(stress.RawError):
        stress.stress(path)


def test_no_supply_fails(tmp_path):
    write_binary(tmp_path / "e.raw", ["time", "v(xdut.gate)"], [[0, 0.5]])
    with pytest.raises(stress.RawError):
        stress.stress(tmp_path / "e.raw")


def test_latch_nets_are_not_the_channel(tmp_path):
    # the latch runs on VDDL, so its nets and device nodes bound no hv device
    names = ["time", "v(vdd)", "v(d0)", "v(dn0)", "v(vddl)", "v(clk)", "v(din0)",
             "v(xlatch.xc11.net5)", "v(n.xlatch.xc11.xn14.nsg13_lv_nmos#di)"]
    rows = [[0, 3.3, 1.2, -0.05, 1.2, 9.0, -9.0, 9.0, -9.0]]
    write_binary(tmp_path / "f.raw", names, rows)
    assert stress.stress(tmp_path / "f.raw")[0] == pytest.approx(3.35)   # 3.3 V over DN0 at -0.05 V
