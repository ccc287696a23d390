# ==============================================================================
# test_bench_lines.py  bench measurement lines on ideal stand-ins
# ==============================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from printed import number, read_log  # noqa: E402

CASES = Path(__file__).parent / "cases" / "bench_lines"
ABSENT = "absent"
NO_VALUE = "no value"
CLEAN = "no errors"
MEASURES = "failed measures only"
ERRORS = "ngspice errors"
ERROR_LINE = re.compile(r"^\s*Error:.*$", re.M)
FAILED_MEASURE = re.compile(r"^\s*Error: measure\s")


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------
BLOCK = re.compile(r"^\.include\s+(\S+)\s*$|^\.control\s*$.*?^\.endc\s*$", re.I | re.M | re.S)


def control_blocks(path):
    """The .control blocks of a bench in the order ngspice runs them, those of the files it
    includes in place. Benches lie in bench/ and name their includes from the project's top."""
    pieces = []
    for match in BLOCK.finditer(path.read_text()):
        if match.group(1):
            pieces += control_blocks(path.parents[1] / match.group(1))
        else:
            pieces.append(match.group(0))
    return pieces


def control_text(path):
    """Every .control block of a bench, of which it must hold at least one."""
    blocks = control_blocks(path)
    assert blocks, f"{path} holds no .control block"
    return "\n".join(blocks)


def edited(text, changes, added=()):
    """A stand-in with whole element lines replaced, or dropped where the change is None.
    A .param line is named by its first parameter, as ".param tilt"."""
    wanted = {name.lower(): line for name, line in changes.items()}
    lines, found, skipping = [], set(), False
    for line in text.splitlines():
        if line.startswith("+"):
            if not skipping:
                lines.append(line)
            continue
        words = line.split()
        name = words[0].lower() if words else ""
        if name == ".param":
            name = f".param {words[1].split('=')[0].lower()}"
        skipping = name in wanted
        if skipping:
            found.add(name)
            if wanted[name] is not None:
                lines.append(wanted[name])
        else:
            lines.append(line)
    missing = sorted(set(wanted) - found)
    assert not missing, f"the stand-in has no element {', '.join(missing)}"
    return "\n".join(lines + list(added))


def simulate(folder, text):
    """Log and exit status of ngspice on one deck, written with its log into a new folder."""
    folder.mkdir()
    (folder / "deck.sp").write_text(f"{text}\n.end\n")
    # The empty folder as the start-up folder keeps a user's .spiceinit out.
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    return log, result.returncode


class Run:
    """Figures and simulator errors of one stand-in deck."""

    def __init__(self, log, returncode):
        self.log = log
        self.returncode = returncode
        self.figures, self.error = read_log(log)

    def value(self, name):
        printed = self.figures.get(name, [])
        if not printed:
            return ABSENT
        assert len(printed) == 1, f"{name} printed {len(printed)} times"
        value = number(printed[0])
        return NO_VALUE if value is None else value

    def errors(self):
        """No error, only failed measures, or another simulator error."""
        if not self.error and not self.returncode:
            return CLEAN
        lines = ERROR_LINE.findall(self.log)
        if (not self.returncode and self.error.startswith("Error: measure")
                and all(FAILED_MEASURE.match(line) for line in lines)):
            return MEASURES
        return ERRORS


class Runs:
    """Stand-in decks simulated once each, in one folder."""

    def __init__(self, folder):
        self.folder = folder
        self.done = {}

    def get(self, bench, variant="known", stand_in=None, deck=None):
        deck = deck or ROOT / "bench" / f"{bench}.sp"
        key = (bench, variant, stand_in, deck)
        if key not in self.done:
            changes = dict(VARIANTS[stand_in or bench][variant])
            added = changes.pop("added", ())
            netlist = edited((CASES / f"{stand_in or bench}.sp").read_text(), changes, added)
            folder = self.folder / f"{bench}_{variant}_{len(self.done)}"
            self.done[key] = Run(*simulate(folder, f"* {bench} bench lines on the {variant} "
                                                   f"stand-in\n{netlist}\n{control_text(deck)}"))
        return self.done[key]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return Runs(tmp_path_factory.mktemp("bench_lines"))


def check_known(run, known, errors=CLEAN):
    assert run.errors() == errors, run.error
    for name, value in known.items():
        assert run.value(name) == pytest.approx(value, rel=1e-3, abs=1e-6), name


def check_refused(run, figure, outcome, errors, known):
    """The figure is absent, has no value, or is off its known answer."""
    value = run.value(figure)
    if isinstance(outcome, str):
        assert value == outcome
    else:
        assert value == pytest.approx(outcome, rel=1e-3, abs=1e-6)
        assert value != pytest.approx(known[figure], rel=1e-3, abs=1e-6)
    assert run.errors() == errors, run.error


# ------------------------------------------------------------------------------
# Stand-in variants
# ------------------------------------------------------------------------------
# A dead signal keeps its node at a constant level, so the deck runs to its end and its own
# lines must decline the figure.
# far end of the partial bench reaching half of each code's swing from 0.2 V
PARTIAL_FAR_HALF = ("VFAR far 0 pwl(0 0.2 5u 0.2 6u 0.5816 7u 0.5816 9u 0.5616 35u 0.5616 36u 0.5867 "
               "37u 0.5842 50u 0.5842 51u 0.6344 52u 0.6294 65u 0.6294 66u 0.7298 67u 0.7198 "
               "80u 0.7198 81u 0.6294 95u 0.6294 96u 0.5842 110u 0.5842 111u 0.5616)")

VARIANTS = {
    "step": {
        "known": {},
        "far_inverted": {
            "VFAR": "VFAR far 0 pwl(0 1.6012 5u 1.6012 6u 0.16 7u 0.16 9u 0.2 50u 0.2 "
                    "52u 1.5612 54u 1.6012)"},
        "far_flat": {"VFAR": "VFAR far 0 0.2"},
        "switch_inverted": {"VSW": "VSW sw 0 pwl(0 {vdd} 5.19u {vdd} 5.21u 0 6.5u 0 6.52u {vdd})"},
        "switch_flat": {"VSW": "VSW sw 0 0"},
        "fall_inverted": {"VDF": "VDF df 0 pwl(0 0 50.19u 0 50.21u {vdd} 51.5u {vdd} 51.52u 0)"},
        "fall_early": {"VDF": "VDF df 0 pwl(0 {vdd} 2.19u {vdd} 2.21u 0 3.5u 0 3.52u {vdd})"},
        "fall_flat": {"VDF": "VDF df 0 {vdd}"},
        "fall_missing": {"VDF": None},
        "pullup_late": {"IPULL": "IPULL vddo 0 pwl(0 5u 5u 5u 5.5u 20u 50u 20u 55u 5.5u 95u 5.5u)"},
        "pullup_flat": {"IPULL": "IPULL vddo 0 0"},
    },
    "hold": {
        "known": {},
        "pullup_late": {
            "IPULL": "IPULL vddo 0 pwl(0 5u 5u 5u 5.5u 20u 49.95u 20u 50u 6u 50.5u 20u 94.95u 20u "
                     "95u 5.5u 95.5u 20u 105u 5u 140u 5u)"},
        "pullup_flat": {"IPULL": "IPULL vddo 0 0"},
    },
    "select": {
        "known": {},
        # code 9 30 mV low and code 10 one LSB high, the larger error second
        "worst_second": {"VE9": "VE9 tap9 tap8 pwl(0 0 9u 0 9.00025u 0.0152)",
                         "VE10": "VE10 tap10 tap9 pwl(0 0 10u 0 10.00025u 0.1204)",
                         "VE11": "VE11 tap11 tap10 pwl(0 0 11u 0 11.00025u 0)"},
        "code_20_late": {"VE20": "VE20 tap20 tap19 pwl(0 0 21.5u 0 21.50025u 0.0452)"},
        "vin_flat": {"VE32": "VE32 vin 0 0.2"},
    },
    "sequence": {
        "known": {},
        "line_2_late": {"VL2": "VL2 q2 q1 pwl(0 0 80.5u 0 82.5u -1.4012)"},
        "far_flat": {"VOFF": "VOFF far 0 0.2"},
        "line_3_on_code_15": {"VL3": "VL3 q3 q2 pwl(0 0 90.5u 0 92.5u 0.678)",
                              "VL4": "VL4 q4 q3 0", "VOFF": "VOFF far q4 0"},
        "halted": {"VL3": "VL3 q3 q2 pwl(0 0 90.5u 0 92.5u 0.678)",
                   "VL4": "VL4 q4 q3 0", "VOFF": "VOFF far q4 0",
                   "added": ["BHALT halt 0 V = sqrt(130u - time)"]},
    },
    "startup": {
        "known": {},
        "early_right": {"VFAR": "VFAR far 0 pwl(0 0 20u 0.2 60u 0.2 61u 1.6412 62u 1.6412 "
                                "66u 1.6012)"},
        "early_wrong": {"VFAR": "VFAR far 0 pwl(0 0 10u 0.3 60u 0.3 61u 1.6412 62u 1.6412 "
                                "66u 1.6012)"},
        "rise_inverted": {"VFAR": "VFAR far 0 pwl(0 0 25u 0 27u 0.24 29u 0.2 60u 0.2 61u 0)"},
        "far_flat": {"VFAR": "VFAR far 0 0"},
    },
    "partial": {
        "known": {},
        # switch openings 0, 1 and 2 and fall trips 2, 0 and 1, the largest in other places
        "order_reversed": {
            "VSW": "VSW sw 0 pwl(0 0 5.19u 0 5.21u {vdd} 6.5u {vdd} 6.52u 0 50.19u 0 50.21u {vdd} "
                   "50.6u {vdd} 50.62u 0 65.19u 0 65.21u {vdd} 65.6u {vdd} 65.62u 0 66.19u 0 "
                   "66.21u {vdd} 66.6u {vdd} 66.62u 0)",
            "VDF": "VDF df 0 pwl(0 {vdd} 80.19u {vdd} 80.21u 0 80.6u 0 80.62u {vdd} 81.19u {vdd} "
                   "81.21u 0 81.6u 0 81.62u {vdd} 110.19u {vdd} 110.21u 0 110.6u 0 110.62u {vdd})"},
        "far_flat": {"VFAR": "VFAR far 0 0.2"},
        "far_half": {"VFAR": PARTIAL_FAR_HALF},
        "switch_flat": {"VSW": "VSW sw 0 0"},
        "switch_stuck": {"VSW": "VSW sw 0 {vdd}"},
        "switch_inverted": {"VSW": "VSW sw 0 pwl(0 {vdd} 5.19u {vdd} 5.21u 0 6.5u 0 6.52u {vdd})"},
        "fall_flat": {"VDF": "VDF df 0 {vdd}"},
        "fall_stuck": {"VDF": "VDF df 0 0"},
        "fall_inverted": {"VDF": "VDF df 0 pwl(0 0 80.19u 0 80.21u {vdd} 81.5u {vdd} 81.52u 0)"},
    },
    "idle": {
        "known": {},
        "far_flat": {"VFAR": "VFAR far 0 0"},
        "far_code_16": {"VFAR": "VFAR far 0 0.9232"},
        "supply_late": {"IDD": "IDD vdd 0 pwl(0 20u 35u 20u 35.01u 6u)"},
        "supply_reversed": {"IDD": "IDD 0 vdd 6u", "IDDO": "IDDO 0 vddo 5u"},
    },
    "wake": {
        "known": {},
        "far_flat": {"VFAR": "VFAR far 0 0"},
        "fall_missed": {"VFAR": "VFAR far 0 pwl(0 0 55u 0 60u 1.6012)"},
        "switch_late": {"VSW": "VSW sw 0 pwl(0 0 145.19u 0 145.21u {vdd} 190u {vdd})"},
        "pullup_flat": {"IPULL": "IPULL vddo 0 0"},
        "pullup_reversed": {"IPULL": "IPULL 0 vddo pwl(0 0 55u 0 60u 6u 100u 6u 101u 2u 145u 2u "
                                     "145.5u 20u 160u 5u)"},
    },
    "offset": {
        "known": {},
        "far_inverted": {"VFAR": "VFAR far 0 0.8969"},
        "far_flat": {"VFAR": "VFAR far 0 0"},
        "far_drifting": {"VFAR": "VFAR far 0 pwl(0 0.9031 5u 0.9031 10u 0.9131)"},
        "rise_tripped": {"VDB": "VDB db 0 0"},
        "switch_open": {"VSW": "VSW sw 0 {vdd}"},
        "fall_tripped": {"VDF": "VDF df 0 0"},
    },
    "boost_trip": {
        "known": {},
        "switch_flat": {"BSW": "BSW sw 0 v = 0"},
        "switch_on_rise": {"BSW": "BSW sw 0 v = {vdd / 2} * (1 + tanh(2000 * (v(gate) - 0.705)))"},
        "switch_stuck": {"BSW": "BSW sw 0 v = {vdd}"},
        "fall_flat": {"BDF": "BDF df 0 v = {vdd}"},
        "fall_on_fall": {"BDF": "BDF df 0 v = {vdd / 2} * (1 - tanh(2000 * (0.59 - v(gate))))"},
        "fall_stuck": {"BDF": "BDF df 0 v = 0"},
    },
    "loop": {
        "known": {},
        # worst margin and largest pin current at 1.6 V, and the tail-on state above the
        # tripped one
        "order_reversed": {".param tilt": ".param tilt=-1 state_step=-4 pin_tilt=-1 ugf=0.5meg "
                                          "twopi=6.283185307179586"},
        # no unity-gain crossing below 100 MHz at 0.9 V, between two levels that have one
        "crossing_missed": {"VAC": "VAC src 0 dc 0 ac {vin > 0.5 && vin < 1.2 ? 1e-4 : 1}"},
        # the loop closed through the other input
        "polarity_swapped": {"GINT": "GINT 0 mid inn inp 1m"},
        # a detector pin forced against a tripped output
        "pin_fighting": {"RPDF": "RPDF df 0 3.3meg"},
    },
}


# ------------------------------------------------------------------------------
# Step bench
# ------------------------------------------------------------------------------
# The rise last leaves code 31's band at 8 us and the fall enters code 0's at 53 us. The
# slews are the ramps' own, the switch opens 50 ns after the detector, and GATE stands
# 40 mV over its held level at the fall trip.
STEP = {"rise_us": 3.0, "fall_us": 3.0, "rise_slew": 1.4412, "fall_slew": 0.6806,
        "overshoot_mv": 40.0, "boost_openings": 1, "fall_openings": 1, "fall_openings_rise": 0,
        "fall_trip_mv": 40.0, "start_trips": 0, "boost_ua": 20.0, "switch_ns": 50.0,
        "rearm_ratio": 1.1}


def test_step_lines_give_the_known_answers(runs):
    check_known(runs.get("step"), STEP)


def test_rise_deck_gives_the_rise_figures_of_the_step_lines_and_no_fall(runs):
    # The rise deck of the mismatch samples ends at 50 us, before the fall.
    run = runs.get("rise", stand_in="step")
    fall = ("fall_us", "fall_slew", "fall_openings", "fall_trip_mv")
    check_known(run, {name: value for name, value in STEP.items() if name not in fall})
    for name in fall:
        assert run.value(name) == ABSENT


@pytest.mark.parametrize("figure, variant, outcome, errors", [
    # far end stepped the other way, or never moved, so neither held level is its code's
    ("rise_us", "far_inverted", ABSENT, MEASURES),
    ("fall_us", "far_inverted", ABSENT, MEASURES),
    ("overshoot_mv", "far_inverted", ABSENT, MEASURES),
    ("rise_us", "far_flat", ABSENT, MEASURES),
    ("fall_us", "far_flat", ABSENT, MEASURES),
    ("overshoot_mv", "far_flat", ABSENT, MEASURES),
    # switch open at idle and closed during the rise, so no opening can be counted
    ("boost_openings", "switch_inverted", ABSENT, CLEAN),
    ("boost_openings", "switch_flat", 0, MEASURES),
    # DF low at idle and high during the fall
    ("fall_openings", "fall_inverted", ABSENT, CLEAN),
    ("fall_openings", "fall_early", 0, MEASURES),
    ("fall_openings", "fall_flat", 0, MEASURES),
    # a fall trip before the first code edge, and DF tripped from the first time point
    ("start_trips", "fall_early", 1, MEASURES),
    ("start_trips", "fall_inverted", 1, CLEAN),
    ("start_trips", "switch_inverted", 1, CLEAN),
    # A dead DF has no trip before the edge, which is start_trips' own known answer, so only
    # an absent DF refuses it.
    ("start_trips", "fall_missing", NO_VALUE, ERRORS),
    # pull-up still boosted when the rise's hold ends, or drawing nothing
    ("rearm_ratio", "pullup_late", 20 / 5, CLEAN),
    ("rearm_ratio", "pullup_flat", ABSENT, CLEAN),
])
def test_step_lines_refuse_a_swapped_edge_or_a_missing_signal(runs, figure, variant, outcome,
                                                              errors):
    check_refused(runs.get("step", variant), figure, outcome, errors, STEP)


def test_boost_off_copy_of_the_step_lines_prints_its_figures(runs, tmp_path):
    for folder in ("bench", "netlist"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    patch = (ROOT / "bench" / "boost_off.patch").read_text()
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path)], input=patch, text=True, check=True)

    # The copy drops the fall trip level and the switch delay.
    run = runs.get("step", deck=tmp_path / "bench" / "step.sp")
    dropped = ("fall_trip_mv", "switch_ns")
    check_known(run, {name: value for name, value in STEP.items() if name not in dropped})
    assert run.value("fall_trip_mv") == ABSENT
    assert run.value("switch_ns") == ABSENT


# ------------------------------------------------------------------------------
# Hold bench
# ------------------------------------------------------------------------------
# pull-up held at 6 uA on code 31, 5.5 uA on code 0 and 5 uA on code 15
HOLD = {"ratio_high": 1.2, "ratio_low": 1.1}


def test_hold_lines_give_the_known_answers(runs):
    check_known(runs.get("hold"), HOLD)


@pytest.mark.parametrize("figure, variant, outcome, errors", [
    # the boost after each code edge ends only after its hold is sampled
    ("ratio_high", "pullup_late", 20 / 5, CLEAN),
    ("ratio_low", "pullup_late", 20 / 5, CLEAN),
    ("ratio_high", "pullup_flat", ABSENT, CLEAN),
    ("ratio_low", "pullup_flat", ABSENT, CLEAN),
])
def test_hold_lines_refuse_a_swapped_edge_or_a_missing_signal(runs, figure, variant, outcome,
                                                              errors):
    check_refused(runs.get("hold", variant), figure, outcome, errors, HOLD)


# ------------------------------------------------------------------------------
# Select bench
# ------------------------------------------------------------------------------
# code 9 one LSB high and code 10 30 mV low
SELECT = {"wrong_codes": 2, "worst_vin_mv": 45.2}


def test_select_lines_give_the_known_answers(runs):
    check_known(runs.get("select"), SELECT)


def test_select_keeps_the_larger_error_in_either_order(runs):
    check_known(runs.get("select", "worst_second"), SELECT)


@pytest.mark.parametrize("figure, variant, outcome, errors", [
    # code 20's step arrives 1.5 us late, after its sample, so it is counted with 9 and 10
    ("wrong_codes", "code_20_late", 3, CLEAN),
    # tree output stuck at code 0's level: every other code is wrong
    ("wrong_codes", "vin_flat", 31, CLEAN),
])
def test_select_lines_refuse_a_swapped_edge_or_a_missing_signal(runs, figure, variant, outcome,
                                                                errors):
    check_refused(runs.get("select", variant), figure, outcome, errors, SELECT)


# ------------------------------------------------------------------------------
# Sequence bench
# ------------------------------------------------------------------------------
# line 3 still 16 LSB away at its check, line 4 30 mV over its code
SEQUENCE = {"missed_steps": 2, "worst_settle_mv": 723.2, "worst_level_mv": 30.0}


def test_sequence_lines_give_the_known_answers(runs):
    check_known(runs.get("sequence"), SEQUENCE)


@pytest.mark.parametrize("figure, variant, outcome, errors", [
    # the fall into line 2 arrives 20 us late, after its check
    ("missed_steps", "line_2_late", 3, CLEAN),
    # far end stuck at code 0's level: the three lines on other codes are missed
    ("missed_steps", "far_flat", 3, CLEAN),
])
def test_sequence_lines_refuse_a_swapped_edge_or_a_missing_signal(runs, figure, variant,
                                                                  outcome, errors):
    check_refused(runs.get("sequence", variant), figure, outcome, errors, SEQUENCE)


def test_sequence_counts_a_line_without_values_as_missed(runs):
    # Line 3 lands on code 15's level, which is line 4's own.
    landed = runs.get("sequence", "line_3_on_code_15")
    assert landed.errors() == CLEAN
    assert landed.value("missed_steps") == 1

    # The transient stops at 130 us, so line 4's measures fail. Its values taken from
    # line 3 would give 1.
    halted = runs.get("sequence", "halted")
    assert halted.errors() == ERRORS
    assert halted.value("missed_steps") == 2


# ------------------------------------------------------------------------------
# Startup bench
# ------------------------------------------------------------------------------
# in code 0's band 3 us after IBIAS is complete, and in code 31's 4 us after its edge
STARTUP = {"wake_us": 3.0, "rise_us": 4.0}


def test_startup_lines_give_the_known_answers(runs):
    check_known(runs.get("startup"), STARTUP)


def test_startup_prints_an_early_wake_at_the_right_level_as_a_negative_time(runs):
    # in code 0's band from 18 us, before IBIAS is complete at 25 us
    early = runs.get("startup", "early_right")
    check_known(early, {"wake_us": -7.0, "rise_us": 4.0})


@pytest.mark.parametrize("figure, variant, outcome, errors", [
    # settled at 0.3 V by 10 us, far from code 0's 0.2 V
    ("wake_us", "early_wrong", ABSENT, CLEAN),
    # far end falls at the code edge instead of rising, so it never crosses code 31's band,
    # or never moves. The deck uses the values of failed measures in later lines.
    ("rise_us", "rise_inverted", ABSENT, MEASURES),
    ("wake_us", "far_flat", ABSENT, MEASURES),
    ("rise_us", "far_flat", ABSENT, MEASURES),
])
def test_startup_lines_refuse_a_wrong_level_or_a_missing_signal(runs, figure, variant, outcome,
                                                                errors):
    check_refused(runs.get("startup", variant), figure, outcome, errors, STARTUP)


# ------------------------------------------------------------------------------
# Partial bench
# ------------------------------------------------------------------------------
# The half-scale rise overshoots 40 mV and last leaves code 16's band at 8 us, and the
# 1-, 2- and 4-LSB rises overshoot 5, 10 and 20 mV. The switch opens once on the half-scale
# rise and 2, 0 and 1 times on the small rises, and DF trips 1, 2 and 0 times on the 4-, 2-
# and 1-LSB falls.
PARTIAL = {"levels_held": 1, "switch_idle": 1, "fall_idle": 1, "overshoot_mv": 40.0,
           "half_rise_us": 3.0, "overshoot_1lsb_mv": 5.0, "overshoot_2lsb_mv": 10.0,
           "overshoot_4lsb_mv": 20.0, "openings_half": 1, "openings_1lsb": 2, "openings_2lsb": 0,
           "openings_4lsb": 1, "openings_fall": 0, "small_openings_max": 2, "fall_trips_rise": 0,
           "fall_trips_4lsb": 1, "fall_trips_2lsb": 2, "fall_trips_1lsb": 0,
           "small_fall_trips_max": 2}
PARTIAL_REVERSED = dict(PARTIAL, openings_1lsb=0, openings_2lsb=1, openings_4lsb=2,
                        fall_trips_4lsb=2, fall_trips_2lsb=0, fall_trips_1lsb=1)


def test_partial_lines_give_the_known_answers(runs):
    check_known(runs.get("partial"), PARTIAL)


def test_partial_keeps_the_most_edges_in_either_order(runs):
    check_known(runs.get("partial", "order_reversed"), PARTIAL_REVERSED)


@pytest.mark.parametrize("figure, variant, outcome, errors", [
    # far end never rises, or stops half way: no held level is its code's
    ("overshoot_mv", "far_flat", ABSENT, MEASURES),
    ("small_openings_max", "far_flat", ABSENT, MEASURES),
    ("small_fall_trips_max", "far_flat", ABSENT, MEASURES),
    ("overshoot_mv", "far_half", ABSENT, CLEAN),
    ("small_openings_max", "far_half", ABSENT, CLEAN),
    # switch dead, open throughout, or open at idle and closed on the rise
    ("small_openings_max", "switch_flat", ABSENT, CLEAN),
    ("small_openings_max", "switch_stuck", ABSENT, CLEAN),
    ("small_openings_max", "switch_inverted", ABSENT, CLEAN),
    # DF dead, low throughout, or low at idle and high on the 4-LSB fall
    ("small_fall_trips_max", "fall_flat", ABSENT, CLEAN),
    ("small_fall_trips_max", "fall_stuck", ABSENT, CLEAN),
    ("small_fall_trips_max", "fall_inverted", ABSENT, CLEAN),
])
def test_partial_lines_refuse_a_swapped_edge_or_a_missing_signal(runs, figure, variant, outcome,
                                                                 errors):
    check_refused(runs.get("partial", variant), figure, outcome, errors, PARTIAL)


# ------------------------------------------------------------------------------
# Idle bench
# ------------------------------------------------------------------------------
# 6 uA from VDD once settled at 20 us and 5 uA from VDDO, far end on code 15
IDLE = {"iq_ua": 11.0}


def test_idle_lines_give_the_known_answers(runs):
    check_known(runs.get("idle"), IDLE)


@pytest.mark.parametrize("figure, variant, outcome, errors", [
    # a channel that holds no level, or the next code's
    ("iq_ua", "far_flat", ABSENT, CLEAN),
    ("iq_ua", "far_code_16", ABSENT, CLEAN),
    # VDD still at 20 uA for half of the averaging window
    ("iq_ua", "supply_late", 18.0, CLEAN),
    # both supplies sinking current
    ("iq_ua", "supply_reversed", -11.0, CLEAN),
])
def test_idle_lines_refuse_a_wrong_level_or_a_late_supply(runs, figure, variant, outcome, errors):
    check_refused(runs.get("idle", variant), figure, outcome, errors, IDLE)


# ------------------------------------------------------------------------------
# Wake bench
# ------------------------------------------------------------------------------
# pull-up at 6 uA after the wake and 5 uA after the fall and rise
WAKE = {"wake_ratio": 1.2}


def test_wake_lines_give_the_known_answers(runs):
    check_known(runs.get("wake"), WAKE)


@pytest.mark.parametrize("figure, variant, outcome, errors", [
    # far end never wakes, or never falls to code 0
    ("wake_ratio", "far_flat", ABSENT, CLEAN),
    ("wake_ratio", "fall_missed", ABSENT, CLEAN),
    # switch still open where the rearmed pull-up is sampled
    ("wake_ratio", "switch_late", ABSENT, CLEAN),
    # no pull-up current, or a reversed one
    ("wake_ratio", "pullup_flat", ABSENT, CLEAN),
    ("wake_ratio", "pullup_reversed", ABSENT, CLEAN),
])
def test_wake_lines_refuse_a_wrong_level_or_a_missing_signal(runs, figure, variant, outcome,
                                                             errors):
    check_refused(runs.get("wake", variant), figure, outcome, errors, WAKE)


# ------------------------------------------------------------------------------
# Offset bench
# ------------------------------------------------------------------------------
# far end 3.1 mV over the input, both detectors idle
OFFSET = {"offset_mv": 3.1, "db_of_vdd": 1.0, "sw_of_vdd": 0.0, "df_of_vdd": 1.0}


def test_offset_lines_give_the_known_answers(runs):
    check_known(runs.get("offset"), OFFSET)


@pytest.mark.parametrize("figure, variant, outcome, errors", [
    # far end and input swapped
    ("offset_mv", "far_inverted", -3.1, CLEAN),
    # a line that does not follow the input
    ("offset_mv", "far_flat", ABSENT, CLEAN),
    # far end still moving, 10 mV over the last 5 us
    ("offset_mv", "far_drifting", ABSENT, CLEAN),
    # either detector tripped at the operating point
    ("offset_mv", "rise_tripped", ABSENT, CLEAN),
    ("offset_mv", "switch_open", ABSENT, CLEAN),
    ("offset_mv", "fall_tripped", ABSENT, CLEAN),
    ("db_of_vdd", "rise_tripped", 0.0, CLEAN),
    ("sw_of_vdd", "switch_open", 1.0, CLEAN),
    ("df_of_vdd", "fall_tripped", 0.0, CLEAN),
])
def test_offset_lines_refuse_a_tripped_detector_or_a_dead_line(runs, figure, variant, outcome,
                                                               errors):
    check_refused(runs.get("offset", variant), figure, outcome, errors, OFFSET)


# ------------------------------------------------------------------------------
# Boost trip bench
# ------------------------------------------------------------------------------
# the switch gate through mid-supply 75 mV below the idle GATE, DF 40 mV above it
BOOST_TRIP = {"trip_mv": 75.0, "fall_trip_mv": 40.0}


def test_boost_trip_lines_give_the_known_answers(runs):
    check_known(runs.get("boost_trip"), BOOST_TRIP)


@pytest.mark.parametrize("figure, variant, outcome, errors", [
    # switch never opens, opens only as GATE rises, or is open from the start
    ("trip_mv", "switch_flat", ABSENT, MEASURES),
    ("trip_mv", "switch_on_rise", ABSENT, MEASURES),
    ("trip_mv", "switch_stuck", ABSENT, MEASURES),
    # DF never falls, falls only as GATE falls, or is low from the start
    ("fall_trip_mv", "fall_flat", ABSENT, MEASURES),
    ("fall_trip_mv", "fall_on_fall", ABSENT, MEASURES),
    ("fall_trip_mv", "fall_stuck", ABSENT, MEASURES),
])
def test_boost_trip_lines_refuse_a_swapped_edge_or_a_missing_signal(runs, figure, variant,
                                                                    outcome, errors):
    check_refused(runs.get("boost_trip", variant), figure, outcome, errors, BOOST_TRIP)


def test_boost_trip_keeps_each_figure_to_its_own_detector(runs):
    # With DF dead, the switch's trip is still its own, and the other way round.
    check_known(runs.get("boost_trip", "fall_flat"), {"trip_mv": 75.0}, MEASURES)
    check_known(runs.get("boost_trip", "switch_flat"), {"fall_trip_mv": 40.0}, MEASURES)


# ------------------------------------------------------------------------------
# Loop benches
# ------------------------------------------------------------------------------
# Margins of 54, 64 and 74 degrees at 0.2, 0.9 and 1.6 V with the rise tripped, 4 degrees
# less with the tail on alone, all at 0.5 MHz. DB draws 1.1, 1.8 and 2.5 nA, DF 1 nA.
LOOP = {"pm_deg": 54.0, "pm_at_0.2": 54.0, "pm_at_1.6": 74.0, "ugf_mhz_at_0.2": 0.5,
        "ugf_mhz_at_1.6": 0.5, "pin_na_at_0.2": 2.1, "pin_na_at_0.9": 2.8, "pin_na": 3.5}
LOOP_TRIPPED = {"pm_deg": 50.0, "pm_rise_tripped": 54.0, "pm_tail_on": 50.0,
                "pm_tail_on_at_1.6": 70.0, "ugf_mhz_rise_tripped_at_0.9": 0.5,
                "ugf_mhz_tail_on_at_1.6": 0.5}
BUFFER_LOOP = {"pm_deg": 54.0, "pm_at_0.2": 54.0, "pm_at_1.6": 74.0}

# the same, the worst margin and the largest pin current at 1.6 V and the tail on above
LOOP_REVERSED = {"pm_deg": 46.0, "pm_at_0.2": 66.0, "pm_at_1.6": 46.0, "pin_na_at_0.2": 3.5,
                 "pin_na_at_1.6": 2.1, "pin_na": 3.5}
LOOP_TRIPPED_REVERSED = {"pm_deg": 46.0, "pm_rise_tripped": 46.0, "pm_tail_on": 50.0}
BUFFER_LOOP_REVERSED = {"pm_deg": 46.0, "pm_at_0.2": 66.0}
KNOWN_LOOPS = {"loop": LOOP, "loop_tripped": LOOP_TRIPPED, "buffer_loop": BUFFER_LOOP}


@pytest.mark.parametrize("bench, variant, known", [
    ("loop", "known", LOOP), ("loop_tripped", "known", LOOP_TRIPPED),
    ("buffer_loop", "known", BUFFER_LOOP), ("loop", "order_reversed", LOOP_REVERSED),
    ("loop_tripped", "order_reversed", LOOP_TRIPPED_REVERSED),
    ("buffer_loop", "order_reversed", BUFFER_LOOP_REVERSED)])
def test_loop_lines_give_the_known_answers_in_their_units(runs, bench, variant, known):
    run = runs.get(bench, variant, stand_in="loop")
    assert run.errors() == CLEAN, run.error
    for name, value in known.items():
        assert run.value(name) == pytest.approx(value, rel=2e-3), name

    # each level's unity-gain frequency, printed by its measure, in Hz
    frequencies = [number(text) for text in run.figures.get("ugf_hz", [])]
    assert len(frequencies) == (6 if bench == "loop_tripped" else 3)
    assert frequencies == pytest.approx([0.5e6] * len(frequencies), rel=2e-3)


@pytest.mark.parametrize("bench, figure, variant, outcome, errors", [
    # 0.9 V has no unity-gain crossing in the sweep, between two levels that do
    ("loop", "pm_deg", "crossing_missed", ABSENT, MEASURES),
    ("loop_tripped", "pm_deg", "crossing_missed", ABSENT, MEASURES),
    ("loop_tripped", "pm_rise_tripped", "crossing_missed", ABSENT, MEASURES),
    ("loop_tripped", "pm_tail_on", "crossing_missed", ABSENT, MEASURES),
    ("buffer_loop", "pm_deg", "crossing_missed", ABSENT, MEASURES),
    # the loop closed through the other input, which reads as a margin over 180 degrees
    ("loop", "pm_deg", "polarity_swapped", ABSENT, CLEAN),
    ("loop_tripped", "pm_deg", "polarity_swapped", ABSENT, CLEAN),
    ("buffer_loop", "pm_deg", "polarity_swapped", ABSENT, CLEAN),
    # a pin source holding DF against the detector
    ("loop", "pin_na", "pin_fighting", 1002.5, CLEAN),
])
def test_loop_lines_refuse_a_missed_crossing_or_a_swapped_loop(runs, bench, figure, variant,
                                                               outcome, errors):
    run = runs.get(bench, variant, stand_in="loop")
    check_refused(run, figure, outcome, errors, KNOWN_LOOPS[bench])
