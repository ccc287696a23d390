# ==============================================================================
# test_bench_lines.py  bench measurement lines on ideal stand-ins
# ==============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import crossings  # noqa: E402
from printed import number, read_log  # noqa: E402

CASES = Path(__file__).parent / "cases" / "bench_lines"
ROWS = crossings.load_config("signoff/channel.toml")[1]
ABSENT = "absent"
NO_VALUE = "no value"
ERRORS = "ngspice errors"
CLEAN = "no errors"


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------
def control_block(path):
    """The .control block of a bench, as its file holds it now."""
    blocks = re.findall(r"(?ims)^\.control\s*$.*?^\.endc\s*$", path.read_text())
    assert len(blocks) == 1, f"{path} holds {len(blocks)} .control blocks"
    return blocks[0]


def edited(text, changes, added=()):
    """A stand-in with whole element lines replaced, or dropped where the change is None."""
    wanted = {name.lower(): line for name, line in changes.items()}
    lines, found, skipping = [], set(), False
    for line in text.splitlines():
        if line.startswith("+"):
            if not skipping:
                lines.append(line)
            continue
        words = line.split()
        name = words[0].lower() if words else ""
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


class Run:
    """Figures and the first simulator error of one stand-in deck."""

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
        return ERRORS if self.error or self.returncode else CLEAN

    def passes(self, figure):
        """Whether every binding sign-off row on the figure would take this run."""
        rows = [row for row in ROWS if row["figure"] == figure and not row.get("stretch")]
        assert rows, f"no sign-off row judges {figure}"
        printed = self.figures.get(figure.split(".", 1)[1], [])
        return self.errors() == CLEAN and all(
            crossings.judge(printed, row, None)[1] == "meets" for row in rows)


class Runs:
    """Stand-in decks simulated once each, in one folder."""

    def __init__(self, folder):
        self.folder = folder
        self.done = {}

    def get(self, bench, variant="known", stand_in=None, deck=None):
        deck = deck or ROOT / "bench" / f"{bench}.sp"
        key = (bench, variant, deck)
        if key not in self.done:
            changes = dict(VARIANTS[stand_in or bench][variant])
            added = changes.pop("added", ())
            netlist = edited((CASES / f"{stand_in or bench}.sp").read_text(), changes, added)
            folder = self.folder / f"{bench}_{variant}_{len(self.done)}"
            folder.mkdir()
            (folder / "deck.sp").write_text(
                f"* {bench} bench lines on the {variant} stand-in\n{netlist}\n"
                f"{control_block(deck)}\n.end\n")
            # The empty folder as the start-up folder keeps a user's .spiceinit out.
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                    text=True, timeout=120,
                                    env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
            log = result.stdout + result.stderr
            (folder / "deck.log").write_text(log)
            self.done[key] = Run(log, result.returncode)
        return self.done[key]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return Runs(tmp_path_factory.mktemp("bench_lines"))


def check_known(run, known):
    assert run.errors() == CLEAN, run.error
    for name, value in known.items():
        assert run.value(name) == pytest.approx(value, rel=1e-3, abs=1e-6), name


def check_refused(run, bench, figure, outcome, errors, known):
    """The figure is absent, has no value or is off its known answer, and cannot pass."""
    value = run.value(figure)
    if isinstance(outcome, str):
        assert value == outcome
    else:
        assert value == pytest.approx(outcome, rel=1e-3, abs=1e-6)
        assert value != pytest.approx(known[figure], rel=1e-3, abs=1e-6)
    assert run.errors() == errors, run.error
    assert not run.passes(f"{bench}.{figure}")


# ------------------------------------------------------------------------------
# Stand-in variants
# ------------------------------------------------------------------------------
VARIANTS = {
    "step": {
        "known": {},
        "far_inverted": {
            "VFAR": "VFAR far 0 pwl(0 1.6012 5u 1.6012 6u 0.16 7u 0.16 9u 0.2 50u 0.2 "
                    "52u 1.5612 54u 1.6012)"},
        "far_missing": {"VFAR": None},
        "switch_inverted": {"VSW": "VSW sw 0 pwl(0 {vdd} 5.19u {vdd} 5.21u 0 6.5u 0 6.52u {vdd})"},
        "switch_missing": {"VSW": None},
        "fall_inverted": {"VDF": "VDF df 0 pwl(0 0 50.19u 0 50.21u {vdd} 51.5u {vdd} 51.52u 0)"},
        "fall_early": {"VDF": "VDF df 0 pwl(0 {vdd} 2.19u {vdd} 2.21u 0 3.5u 0 3.52u {vdd})"},
        "fall_missing": {"VDF": None},
        "pullup_late": {"IPULL": "IPULL vddo 0 pwl(0 5u 5u 5u 5.5u 20u 50u 20u 55u 5.5u 95u 5.5u)"},
        "vddo_missing": {"VDDO": None, "IPULL": None},
    },
    "hold": {
        "known": {},
        "pullup_late": {
            "IPULL": "IPULL vddo 0 pwl(0 5u 5u 5u 5.5u 20u 49.95u 20u 50u 6u 50.5u 20u 94.95u 20u "
                     "95u 5.5u 95.5u 20u 105u 5u 140u 5u)"},
        "vddo_missing": {"VDDO": None, "IPULL": None},
    },
    "select": {
        "known": {},
        "code_20_late": {"VE20": "VE20 tap20 tap19 pwl(0 0 43u 0 43.0005u 0.0452)"},
        "vin_missing": {"VE32": None},
    },
    "sequence": {
        "known": {},
        "line_5_late": {"VL5": "VL5 q5 q4 pwl(0 0 170.5u 0 172.5u 0.7232)"},
        "far_missing": {"VOFF": None},
        "line_10_on_code_30": {"VL10": "VL10 q10 q9 pwl(0 0 300.5u 0 302.5u 0.3616)",
                               "VL11": "VL11 q11 q10 0"},
        "halted": {"VL10": "VL10 q10 q9 pwl(0 0 300.5u 0 302.5u 0.3616)",
                   "VL11": "VL11 q11 q10 0",
                   "added": ["BHALT halt 0 V = sqrt(340u - time)"]},
    },
    "startup": {
        "known": {},
        "early_right": {"VFAR": "VFAR far 0 pwl(0 0 20u 0.2 60u 0.2 61u 1.6412 62u 1.6412 "
                                "66u 1.6012)"},
        "early_wrong": {"VFAR": "VFAR far 0 pwl(0 0 10u 0.3 60u 0.3 61u 1.6412 62u 1.6412 "
                                "66u 1.6012)"},
        "rise_inverted": {"VFAR": "VFAR far 0 pwl(0 0 25u 0 27u 0.24 29u 0.2 60u 0.2 61u 0)"},
        "far_missing": {"VFAR": None},
    },
    "loop": {"known": {}},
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


@pytest.mark.parametrize("figure, variant, outcome, errors", [
    # far end stepped the other way, so neither held level is its code's, and the fall's
    # slew finds no falling edge
    ("rise_us", "far_inverted", ABSENT, ERRORS),
    ("fall_us", "far_inverted", ABSENT, ERRORS),
    ("overshoot_mv", "far_inverted", ABSENT, ERRORS),
    ("rise_us", "far_missing", ABSENT, ERRORS),
    ("fall_us", "far_missing", ABSENT, ERRORS),
    ("overshoot_mv", "far_missing", ABSENT, ERRORS),
    # switch open at idle and closed during the rise, so no opening can be counted
    ("boost_openings", "switch_inverted", ABSENT, CLEAN),
    ("boost_openings", "switch_missing", ABSENT, ERRORS),
    # DF low at idle and high during the fall
    ("fall_openings", "fall_inverted", ABSENT, CLEAN),
    ("fall_openings", "fall_early", 0, ERRORS),
    ("fall_openings", "fall_missing", ABSENT, ERRORS),
    # a fall trip before the first code edge, and DF tripped from the first time point
    ("start_trips", "fall_early", 1, ERRORS),
    ("start_trips", "fall_inverted", 1, CLEAN),
    ("start_trips", "switch_inverted", 1, CLEAN),
    ("start_trips", "fall_missing", NO_VALUE, ERRORS),
    # pull-up still boosted when the rise's hold ends
    ("rearm_ratio", "pullup_late", 20 / 5, CLEAN),
    ("rearm_ratio", "vddo_missing", NO_VALUE, ERRORS),
])
def test_step_lines_refuse_a_swapped_edge_or_a_missing_signal(runs, figure, variant, outcome,
                                                              errors):
    check_refused(runs.get("step", variant), "step", figure, outcome, errors, STEP)


def test_boost_off_copy_of_the_step_lines_prints_its_figures(runs, tmp_path):
    for name in ("bench/step.sp", "netlist/tachy_boost.sp"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text((ROOT / name).read_text())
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
    ("ratio_high", "vddo_missing", NO_VALUE, ERRORS),
    ("ratio_low", "vddo_missing", NO_VALUE, ERRORS),
])
def test_hold_lines_refuse_a_swapped_edge_or_a_missing_signal(runs, figure, variant, outcome,
                                                              errors):
    check_refused(runs.get("hold", variant), "hold", figure, outcome, errors, HOLD)


# ------------------------------------------------------------------------------
# Select bench
# ------------------------------------------------------------------------------
# taps 9 and 10 swapped, each one LSB off
SELECT = {"wrong_codes": 2, "worst_vin_mv": 45.2}


def test_select_lines_give_the_known_answers(runs):
    check_known(runs.get("select"), SELECT)


@pytest.mark.parametrize("figure, variant, outcome, errors", [
    # code 20's step arrives 3 us late, after its sample, so it is counted with 9 and 10
    ("wrong_codes", "code_20_late", 3, CLEAN),
    # no tree output: every measure fails, and every code counts as wrong
    ("wrong_codes", "vin_missing", 33, ERRORS),
])
def test_select_lines_refuse_a_swapped_edge_or_a_missing_signal(runs, figure, variant, outcome,
                                                                errors):
    check_refused(runs.get("select", variant), "select", figure, outcome, errors, SELECT)


# ------------------------------------------------------------------------------
# Sequence bench
# ------------------------------------------------------------------------------
# line 4 still one LSB away at its check, line 8 30 mV over its code
SEQUENCE = {"missed_steps": 2, "worst_settle_mv": 45.2, "worst_level_mv": 30.0}


def test_sequence_lines_give_the_known_answers(runs):
    check_known(runs.get("sequence"), SEQUENCE)


@pytest.mark.parametrize("figure, variant, outcome, errors", [
    # the edge into line 5 arrives 20 us late, after its check
    ("missed_steps", "line_5_late", 3, CLEAN),
    # no far end: every measure fails, and every line counts as missed
    ("missed_steps", "far_missing", 12, ERRORS),
])
def test_sequence_lines_refuse_a_swapped_edge_or_a_missing_signal(runs, figure, variant,
                                                                  outcome, errors):
    check_refused(runs.get("sequence", variant), "sequence", figure, outcome, errors, SEQUENCE)


def test_sequence_counts_a_line_without_values_as_missed(runs):
    # Line 10 lands on code 30's level, which is line 11's own.
    landed = runs.get("sequence", "line_10_on_code_30")
    assert landed.errors() == CLEAN
    assert landed.value("missed_steps") == 3

    # The transient stops at 340 us, so line 11's measures fail. Its values taken from
    # line 10 would pass it.
    halted = runs.get("sequence", "halted")
    assert halted.errors() == ERRORS
    assert halted.value("missed_steps") == 4
    assert not halted.passes("sequence.missed_steps")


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
    # far end falls at the code edge instead of rising, so it never crosses code 31's band
    ("rise_us", "rise_inverted", ABSENT, ERRORS),
    ("wake_us", "far_missing", ABSENT, ERRORS),
    ("rise_us", "far_missing", ABSENT, ERRORS),
])
def test_startup_lines_refuse_a_wrong_level_or_a_missing_signal(runs, figure, variant, outcome,
                                                                errors):
    check_refused(runs.get("startup", variant), "startup", figure, outcome, errors, STARTUP)


# ------------------------------------------------------------------------------
# Loop benches
# ------------------------------------------------------------------------------
# 0.5 MHz and 60 degrees at every level, 1 nA from each of DB and DF
LOOP = {"pm_deg": 60.0, "ugf_mhz_at_0.2": 0.5, "ugf_mhz_at_1.6": 0.5, "pin_na_at_0.9": 2.0}
LOOP_TRIPPED = {"pm_deg": 60.0, "pm_rise_tripped": 60.0, "pm_tail_on": 60.0,
                "ugf_mhz_rise_tripped_at_0.9": 0.5, "ugf_mhz_tail_on_at_1.6": 0.5}
BUFFER_LOOP = {"pm_deg": 60.0, "pm_at_0.2": 60.0}


@pytest.mark.parametrize("bench, known", [
    ("loop", LOOP), ("loop_tripped", LOOP_TRIPPED), ("buffer_loop", BUFFER_LOOP)])
def test_loop_lines_give_the_known_answers_in_their_units(runs, bench, known):
    run = runs.get(bench, stand_in="loop")
    assert run.errors() == CLEAN, run.error
    for name, value in known.items():
        assert run.value(name) == pytest.approx(value, rel=2e-3), name

    # each level's unity-gain frequency, printed by its measure, in Hz
    frequencies = [number(text) for text in run.figures.get("ugf_hz", [])]
    assert len(frequencies) == (6 if bench == "loop_tripped" else 3)
    assert frequencies == pytest.approx([0.5e6] * len(frequencies), rel=2e-3)
