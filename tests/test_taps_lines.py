# ==============================================================================
# test_taps_lines.py  tap bench measurement lines on ideal stand-ins
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from printed import number, read_log  # noqa: E402

from test_bench_lines import control_text, edited  # noqa: E402
from test_bench_lines import simulate as run_deck  # noqa: E402

CASES = Path(__file__).parent / "cases" / "taps"
LSB_MV = 1401.2 / 31

# bit k of each code, as the stand-in's sources write it
BITS = ["floor(v(code) / {0} + 0.01) - 2 * floor(v(code) / {1} + 0.01)".format(2 ** k, 2 ** (k + 1))
        for k in range(5)]


# ------------------------------------------------------------------------------
# Stand-in runs
# ------------------------------------------------------------------------------
def simulate(folder, changes):
    """Figures and first simulator error of the bench lines on one stand-in."""
    text = (f"* tap bench lines on a stand-in\n{edited((CASES / 'taps.sp').read_text(), changes)}\n"
            f"{control_text(ROOT / 'bench' / 'taps.sp')}")
    log, returncode = run_deck(folder, text)
    figures, error = read_log(log)
    values = {}
    for name in ("wrong_codes", "worst_vin_mv", "wrong_shifters"):
        printed = figures.get(name, [])
        assert len(printed) == 1, f"{name} printed {len(printed)} times"
        values[name] = number(printed[0])
    return values, error or (returncode and f"exit {returncode}")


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
