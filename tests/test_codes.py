# ==============================================================================
# test_codes.py  latch input sources of a latched code schedule
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import codes  # noqa: E402

SCHEDULE = [(0, 0), (30, 22), (60, 9)]


def level(pairs, time):
    """The level of a net at a time, from its (time, high) changes."""
    value = 0
    for change, high in pairs:
        if change <= time:
            value = high
    return value


def rising_edges(pairs):
    return [time for (time, high), (_, before) in zip(pairs[1:], pairs) if high and not before]


def code_at(changes, time):
    return sum(level(changes[f"din{bit}"], time) << bit for bit in range(5))


def test_one_sample_and_one_load_per_line():
    changes = codes.latch_changes(SCHEDULE)
    edges = rising_edges(changes["clk"])
    for boundary, code in SCHEDULE[1:]:
        burst = [edge for edge in edges
                 if abs(edge - boundary) < (len(codes.BURST) + 0.5) * codes.CLOCK_US]
        sampled = [edge for edge in burst if level(changes["sel"], edge)]
        loaded = [edge for edge in burst if level(changes["load"], edge)]
        assert len(sampled) == 1 and code_at(changes, sampled[0]) == code
        assert loaded == [pytest.approx(boundary)]
        # another channel's slot carries another code
        assert any(code_at(changes, edge) != code for edge in burst if edge not in sampled)


def test_inputs_settle_half_a_period_around_each_edge():
    changes = codes.latch_changes(SCHEDULE)
    half = codes.CLOCK_US / 2
    for edge in rising_edges(changes["clk"]):
        for net in ("sel", "load", *(f"din{bit}" for bit in range(5))):
            moves = [time for time, _ in changes[net] if abs(time - edge) < half - 1e-9]
            assert not moves, f"{net} moves {moves} near the clock edge at {edge} us"


def test_reset_through_the_ramp():
    changes = codes.latch_changes(SCHEDULE)
    assert level(changes["rst_n"], 5.0) == 0
    assert level(changes["rst_n"], codes.RESET_US + 0.001) == 1
    assert min(rising_edges(changes["clk"])) > codes.RESET_US


def test_schedule_not_starting_at_the_reset_code_fails():
    with pytest.raises(ValueError):
        codes.latch_changes([(0, 31), (30, 0)])


def test_load_before_reset_release_fails():
    with pytest.raises(ValueError):
        codes.latch_changes([(0, 0), (5, 31)])


def test_pwl_edges():
    assert codes.pwl([(0, 0), (29.95, 1), (29.97, 0)]) == \
        "0 0 29.95u 0 29.9505u {vddl} 29.97u {vddl} 29.9705u 0"
