# ==============================================================================
# test_latch_cells.py  SPICE writer of the synthesised line latch
# ==============================================================================
import copy
import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "netlist"))
import latch_cells  # noqa: E402

CASES = Path(__file__).parent / "cases" / "latch_cells"


@pytest.fixture
def design():
    return json.loads((CASES / "design.json").read_text())


@pytest.fixture
def kit():
    return latch_cells.kit_ports((CASES / "kit.spice").read_text())


def instances(text):
    """{cell type: [node lists]} of the written subcircuit."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XC"):
            found.setdefault(words[-1], []).append(words[1:-1])
    return found


def test_kit_port_order(kit):
    assert kit["sg13g2_dfrbp_1"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert kit["sg13g2_mux2_1"] == ["X", "A0", "A1", "S", "VDD", "VSS"]


def test_kit_flip_flop_order_of_the_installed_kit():
    text = (Path(os.environ["PDK_ROOT"]) / latch_cells.KIT_SPICE).read_text()
    assert latch_cells.kit_ports(text)["sg13g2_dfrbp_1"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_header_and_ports(design, kit):
    text = latch_cells.subcircuit_text(design, kit, "test")
    header = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert header == [".subckt tachy_latch CLK RST_N SEL LOAD DIN0 DIN1 DIN2 DIN3 DIN4 "
                      "D0 D1 D2 D3 D4 DN0 DN1 DN2 DN3 DN4 VDDL VSS"]
    assert text.rstrip().endswith(".ends tachy_latch")


def test_flip_flop_pins_in_order(design, kit):
    flops = instances(latch_cells.subcircuit_text(design, kit, "test"))["sg13g2_dfrbp_1"]
    # Q Q_N CLK D RESET_B VDD VSS
    assert ["D0", "DN0", "CLK", "n21", "RST_N", "VDDL", "VSS"] in flops
    assert ["D3", "DN3", "CLK", "n24", "RST_N", "VDDL", "VSS"] in flops


def test_open_q_n_gets_a_net_of_its_own(design, kit):
    text = latch_cells.subcircuit_text(design, kit, "test")
    sample = [nodes for nodes in instances(text)["sg13g2_dfrbp_1"] if nodes[0] == "sample2"]
    assert len(sample) == 1
    open_net = sample[0][1]
    assert open_net.endswith("_Q_N")
    assert text.count(f" {open_net} ") == 1


def test_mux_pins_in_order(design, kit):
    muxes = instances(latch_cells.subcircuit_text(design, kit, "test"))["sg13g2_mux2_1"]
    assert ["n21", "D0", "sample0", "LOAD", "VDDL", "VSS"] in muxes
    assert ["n31", "sample0", "DIN0", "SEL", "VDDL", "VSS"] in muxes


def test_tie_cells_on_the_logic_supply(design, kit):
    found = instances(latch_cells.subcircuit_text(design, kit, "test"))
    assert found["sg13g2_tiehi"] == [["n40", "VDDL", "VSS"]]
    assert found["sg13g2_tielo"] == [["n41", "VDDL", "VSS"]]
    assert ["sample4", "XC19_Q_N", "CLK", "n35", "n40", "VDDL", "VSS"] in found["sg13g2_dfrbp_1"]
    assert ["n35", "sample4", "n41", "SEL", "VDDL", "VSS"] in found["sg13g2_mux2_1"]


def complement_through_inverter(module):
    module["cells"]["$hold0"]["connections"].pop("Q_N")
    module["cells"]["$invert0"] = {"type": "sg13g2_inv_1", "port_directions": {"A": "input", "Y": "output"},
                                   "connections": {"A": [11], "Y": [16]}}


def complements_swapped(module):
    module["cells"]["$hold0"]["connections"]["Q_N"] = [17]
    module["cells"]["$hold1"]["connections"]["Q_N"] = [16]


def broken(design, change):
    design = copy.deepcopy(design)
    change(design["modules"]["tachy_latch"])
    return design


@pytest.mark.parametrize("change", [
    complement_through_inverter,
    complements_swapped,
    lambda module: module["cells"]["$select0"]["connections"].update(A1=["0"]),
    lambda module: module["cells"]["$select0"].update(type="sg13g2_nokit_1"),
    lambda module: module["cells"]["$select0"]["connections"].pop("S"),
    lambda module: module["cells"]["$select0"]["connections"].update(Z=[6]),
    lambda module: module["ports"].pop("LOAD"),
    lambda module: module["ports"]["DN"].update(bits=[11, 17, 18, 19, 20]),
    lambda module: module["ports"]["D"].update(bits=[11, 12, 13, 14]),
    lambda module: module["ports"]["D"].update(direction="input"),
])
def test_broken_netlist_fails(design, kit, change):
    with pytest.raises(latch_cells.NetlistError):
        latch_cells.subcircuit_text(broken(design, change), kit, "test")


def test_no_module_fails(kit):
    with pytest.raises(latch_cells.NetlistError):
        latch_cells.subcircuit_text({"modules": {}}, kit, "test")


def test_kit_without_subcircuits_fails():
    with pytest.raises(latch_cells.NetlistError):
        latch_cells.kit_ports("* nothing here\n.end\n")


def test_missing_pdk_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert latch_cells.main(["latch_cells.py", str(tmp_path / "tachy_latch.sp")]) == 1


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert latch_cells.main(["latch_cells.py", str(tmp_path / "tachy_latch.sp")]) == 1
    assert not (tmp_path / "tachy_latch.sp").exists()


# ------------------------------------------------------------------------------
# Cells avoided by the flow and the synthesis
# ------------------------------------------------------------------------------
def test_avoided_cells_of_the_flow_configuration():
    text = (ROOT / latch_cells.FLOW_CONFIG).read_text()
    assert latch_cells.avoided_cells(text) == ["sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2"]


@pytest.mark.parametrize("text", [
    "export PLATFORM = ihp-sg13g2\n",
    "export DONT_USE_CELLS =\n",
    "export DONT_USE_CELLS = a\nexport DONT_USE_CELLS = b\n",
    "export DONT_USE_CELLS = sg13g2_dfrbpq_*\n",
])
def test_missing_or_unparsed_list_fails(text):
    with pytest.raises(latch_cells.NetlistError):
        latch_cells.avoided_cells(text)
