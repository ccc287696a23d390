# ==============================================================================
# test_taps_lines.py  tap bench measurement lines on ideal stand-ins
# ==============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from printed import number, read_log  # noqa: E402

CASES = Path(__file__).parent / "cases" / "taps"
LSB_MV = 1401.2 / 31

# bit k of each code, as the stand-in's sources write it
BITS = ["floor(v(code) / {0} + 0.01) - 2 * floor(v(code) / {1} + 0.01)".format(2 ** k, 2 ** (k + 1))
        for k in range(5)]


# ------------------------------------------------------------------------------
# Stand-in runs
# ------------------------------------------------------------------------------
def control_block():
    """The .control block of the tap bench, as its file holds it now."""
    blocks = re.findall(r"(?ims)^\.control\s*$.*?^\.endc\s*$",
                        (ROOT / "bench" / "taps.sp").read_text())
    assert len(blocks) == 1, f"the tap bench holds {len(blocks)} .control blocks"
    return blocks[0]


def stand_in(changes):
    """The stand-in with whole element lines replaced, or dropped where the change is None."""
    wanted = {name.lower(): line for name, line in changes.items()}
    lines, found = [], set()
    for line in (CASES / "taps.sp").read_text().splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if name in wanted:
            found.add(name)
            if wanted[name] is not None:
                lines.append(wanted[name])
        else:
            lines.append(line)
    assert found == set(wanted), f"the stand-in has no element {set(wanted) - found}"
    return "\n".join(lines)


def simulate(folder, changes):
    """Figures and first simulator error of the bench lines on one stand-in."""
    folder.mkdir()
    (folder / "deck.sp").write_text(f"* tap bench lines on a stand-in\n{stand_in(changes)}\n"
                                    f"{control_block()}\n.end\n")
    # The empty folder as the start-up folder keeps a user's .spiceinit out.
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    figures, error = read_log(log)
    values = {}
    for name in ("wrong_codes", "worst_vin_mv", "wrong_shifters"):
        printed = figures.get(name, [])
        assert len(printed) == 1, f"{name} printed {len(printed)} times"
        values[name] = number(printed[0])
    return values, error or (result.returncode and f"exit {result.returncode}")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# Codes 9 and 10 are each about one LSB off, code 3 30 mV high (over half an LSB) and code 25
# 15 mV low (under it). The worst is code 9 as the stand-in has it, code 10 once reversed.
KNOWN = {"wrong_codes": 3, "worst_vin_mv": LSB_MV + 4, "wrong_shifters": 0}


def rail(bit, offset):
    return f"V = ({{vdd}} - {offset}) * ({BITS[bit]})"


VARIANTS = {
    "known": ({}, KNOWN),
    "pair_reversed": ({"BE9": "BE9 e9 ideal V = (abs(v(code) - 9) < 0.5) * (1.4012 / 31 - 0.002)",
                       "BE10": "BE10 e10 e9 V = (abs(v(code) - 10) < 0.5) * (-1.4012 / 31 - 0.006)"},
                      {**KNOWN, "worst_vin_mv": LSB_MV + 6}),
    # S2 stuck low: every code with bit 2 set, none of them 3, 9 or 10
    "true_stuck": ({"BS2": "BS2 s2 0 V = 0"},
                   {**KNOWN, "wrong_codes": 19, "wrong_shifters": 16}),
    # SN4 stuck high: codes 16 to 31
    "complement_stuck": ({"BSN4": "BSN4 sn4 0 V = {vdd}"},
                         {**KNOWN, "wrong_codes": 19, "wrong_shifters": 16}),
    # SN0 undecided at mid-rail for every code
    "complement_undecided": ({"BSN0": "BSN0 sn0 0 V = {vdd} / 2"},
                             {**KNOWN, "wrong_codes": 32, "wrong_shifters": 32}),
    # S1 60 mV under VDD stays at its rail; 150 mV under it does not (codes 3 and 10 among them)
    "true_near_rail": ({"BS1": f"BS1 s1 0 {rail(1, 0.06)}"}, KNOWN),
    "true_off_rail": ({"BS1": f"BS1 s1 0 {rail(1, 0.15)}"},
                      {**KNOWN, "wrong_codes": 17, "wrong_shifters": 16}),
}

# inputs that are not there, each with the figures that the preset levels then give
MISSING = {
    "vin_missing": ({"XDUT": "XDUT vdd code vout s0 sn0 s1 sn1 s2 sn2 s3 sn3 s4 sn4 "
                              "stand_in_channel"},
                    {"wrong_codes": 32, "worst_vin_mv": 99800, "wrong_shifters": 160}),
    "shifter_missing": ({"BS3": None}, {"wrong_codes": 32, "wrong_shifters": 32}),
}


@pytest.mark.parametrize("variant", VARIANTS)
def test_tap_lines_give_the_known_answers(tmp_path, variant):
    changes, known = VARIANTS[variant]
    values, error = simulate(tmp_path / variant, changes)
    assert not error, error
    for name, value in known.items():
        assert values[name] == pytest.approx(value, abs=1e-3), name


@pytest.mark.parametrize("variant", MISSING)
def test_tap_lines_fail_on_a_missing_node(tmp_path, variant):
    changes, known = MISSING[variant]
    values, error = simulate(tmp_path / variant, changes)
    assert error
    for name, value in known.items():
        assert values[name] == value, name
