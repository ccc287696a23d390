# ==============================================================================
# test_model.py  measurement code of the error and settling model
# ==============================================================================
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import accuracy, blocks, settling, spice  # noqa: E402
from model.spice import SpiceError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------
def test_settle_time_of_an_exponential_rise():
    tau = 1e-6
    time = np.linspace(0, 20e-6, 20001)
    signal = 0.2 + 1.4 * (1 - np.exp(-time / tau))
    expected = tau * math.log(1.4 / 0.02)
    assert settling.settle_time(time, signal, 1.6) == pytest.approx(expected, rel=1e-3)


def test_settle_time_of_a_fall_and_of_an_overshoot():
    tau = 1e-6
    time = np.linspace(0, 20e-6, 20001)
    falling = 1.6 - 1.4 * (1 - np.exp(-time / tau))
    assert settling.settle_time(time, falling, 0.2) == pytest.approx(
        tau * math.log(1.4 / 0.02), rel=1e-3)
    # an overshoot of 50 mV that decays counts until it is back inside the band
    ringing = 1.6 + 0.05 * np.exp(-time / tau)
    assert settling.settle_time(time, ringing, 1.6) == pytest.approx(
        tau * math.log(0.05 / 0.02), rel=1e-3)


def test_settle_time_ignores_time_before_the_edge():
    time = np.linspace(-5e-6, 5e-6, 1001)
    signal = np.where(time < 0, 0.2, 1.6)
    assert settling.settle_time(time, signal, 1.6) == pytest.approx(0.0, abs=1e-8)


@pytest.mark.parametrize("time, signal", [
    (np.array([0.0, 1.0, 1.0, 2.0]), np.array([0.0, 1.0, 1.6, 1.6])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.6])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 1.0])),
])
def test_settle_time_refuses_bad_or_unsettled_input(time, signal):
    with pytest.raises(ValueError):
        settling.settle_time(time, signal, 1.6)


# ------------------------------------------------------------------------------
# Error budget and linearity
# ------------------------------------------------------------------------------
def test_error_budget_picks_the_worst_code_in_either_order():
    errors = np.array([1.0, -6.0, 2.0])
    sigmas = np.array([1.0, 1.0, 2.0])
    assert accuracy.error_budget(errors, sigmas) == (9.0, 1)
    assert accuracy.error_budget(errors[::-1], sigmas[::-1]) == (9.0, 1)
    assert accuracy.error_budget([2.0, 7.0], 1.0) == (10.0, 1)
    assert accuracy.error_budget([7.0, 2.0], 1.0) == (10.0, 0)


@pytest.mark.parametrize("errors, sigmas", [([], 1.0), ([1.0, np.nan], 1.0), ([1.0], -1.0)])
def test_error_budget_refuses_missing_values(errors, sigmas):
    with pytest.raises(SpiceError):
        accuracy.error_budget(errors, sigmas)


def test_linearity_of_one_shifted_level():
    levels = accuracy.ideal(np.arange(32)).astype(float)
    levels[10] += 0.5 * accuracy.LSB
    record = accuracy.linearity(levels)
    assert record["error_mv"][10] == pytest.approx(0.5 * accuracy.LSB * 1e3)
    assert record["inl_lsb"][10] == pytest.approx(0.5)
    assert record["dnl_lsb"][10] == pytest.approx(0.5)
    assert record["dnl_lsb"][11] == pytest.approx(-0.5)
    assert record["inl_lsb"][0] == pytest.approx(0.0)


@pytest.mark.parametrize("levels", [np.linspace(1.6, 0.2, 32), np.linspace(0.2, 1.6, 31)])
def test_linearity_refuses_falling_or_short_records(levels):
    with pytest.raises(SpiceError):
        accuracy.linearity(levels)


def test_far_levels_interpolate_the_transfer_and_refuse_a_short_sweep():
    transfer = np.column_stack([np.linspace(0.1, 1.7, 17), np.linspace(0.1, 1.7, 17) + 0.003])
    assert accuracy.far_levels(np.array([0.25, 1.55]), transfer) == pytest.approx(
        [0.253, 1.553])
    with pytest.raises(SpiceError):
        accuracy.far_levels(np.array([0.05]), transfer)


def test_offset_sigma_of_known_devices():
    device = {"pair_area": 20e-12, "load_area": 40e-12, "resistor_area": 1e-9,
              "pair_gm": 8e-6, "pair_current": 0.5e-6, "load_gm": 8e-6,
              "load_gm_degenerated": 4e-6, "load_current": 0.5e-6}
    mismatch = {"pmos_delvto": 4.5e-9, "pmos_factuo": 0.0, "nmos_delvto": 7e-9,
                "nmos_factuo": 0.0}
    saved = accuracy.RPPD_MISMATCH
    accuracy.RPPD_MISMATCH = 0.0
    try:
        sigma = accuracy.offset_sigma(device, mismatch)
    finally:
        accuracy.RPPD_MISMATCH = saved
    pair = 4.5e-3 / math.sqrt(20)
    load = 7e-3 / math.sqrt(40) * 0.5
    assert sigma == pytest.approx(math.sqrt(2 * pair ** 2 + 2 * load ** 2), rel=1e-9)


def test_column_deviation_is_seeded_and_centred():
    first = accuracy.column(2.0)
    assert np.array_equal(first, accuracy.column(2.0))
    assert first.size == 480 and abs(first.mean()) < 1e-12
    assert np.std(first) == pytest.approx(2.0, rel=0.1)


# ------------------------------------------------------------------------------
# Noise contributions
# ------------------------------------------------------------------------------
def noise_plot(tree_gate_density=1e-8, negative=False):
    frequency = np.array([10.0, 100.0, 1000.0])
    names = ["frequency", "onoise_spectrum"]
    columns = [frequency, np.full(3, 3e-8)]
    for level in range(5):
        for kind in "np":
            names.append(f"onoise_n.xdut.xtree.x{kind}{level}_{15 >> level}.nsg13_hv_{kind}mos")
            columns.append(np.full(3, tree_gate_density))
    for segment in range(31):
        names.append(f"onoise_n.xstr.xr{segment}.nr1")
        columns.append(np.full(3, -1e-9 if negative and segment == 3 else 1e-9))
    return names, np.column_stack(columns)


def test_noise_parts_integrate_the_densities():
    names, values = noise_plot()
    parts = accuracy.noise_parts(names, values, 15)
    assert parts["total"] == pytest.approx(3e-8 * math.sqrt(990))
    assert parts["tree"] == pytest.approx(1e-8 * math.sqrt(10 * 990))
    assert parts["string"] == pytest.approx(1e-9 * math.sqrt(31 * 990))


@pytest.mark.parametrize("plot", [noise_plot(tree_gate_density=0.0),
                                  noise_plot(negative=True)])
def test_noise_parts_refuse_silent_gates_or_negative_noise(plot):
    with pytest.raises(SpiceError):
        accuracy.noise_parts(*plot, 15)


# ------------------------------------------------------------------------------
# Boost ramp reading
# ------------------------------------------------------------------------------
def ramp_table(trip=0.55, delay_open=60e-9, release=0.57, delay_close=40e-9,
               coupling=0.6, drain=0.02, bleed=0.1e6, settle=5e-9, kick=0.02,
               onset=0.5e-6):
    """The boost run's schedule with a known detector, switch and PUB."""
    gate_points, out_points, bounds = blocks.ramp_schedule(0.64)
    step = 1e-9
    time = np.arange(0, gate_points[-1][0] * 1e-6, step)
    gate = np.interp(time, [t * 1e-6 for t, _ in gate_points], [v for _, v in gate_points])
    out = np.interp(time, [t * 1e-6 for t, _ in out_points], [v for _, v in out_points])
    vdd, vbp = 3.3, 2.6
    switch = np.zeros(time.size)
    pub = np.full(time.size, vbp)
    opened, pending, since = False, None, 0.0
    for k in range(1, time.size):
        if pending is None:
            if not opened and gate[k] < trip <= gate[k - 1]:
                pending = time[k] + delay_open
            elif opened and gate[k] > release >= gate[k - 1]:
                pending = time[k] + delay_close
        elif time[k] >= pending:
            opened, pending, since = not opened, None, time[k]
            if opened:
                pub[k - 1] += kick
        switch[k] = vdd if opened else 0.0
        if opened:
            drawn = bleed if time[k] - since >= onset else 0.0
            pub[k] = (pub[k - 1] + coupling * (gate[k] - gate[k - 1]) +
                      drain * (out[k] - out[k - 1]) - drawn * step)
        else:
            pub[k] = vbp + (pub[k - 1] - vbp) * math.exp(-step / settle)
    table = np.column_stack([time, gate, pub, switch, out, np.full(time.size, vbp)])
    return table, vdd, bounds


def test_boost_figures_of_a_known_detector():
    table, vdd, bounds = ramp_table()
    figures = blocks.boost_figures(table, vdd, bounds)
    assert figures["trip_gate"] == pytest.approx(0.55, abs=0.002)
    assert figures["delay_open"] == pytest.approx(60e-9, abs=6e-9)
    assert figures["release_gate"] == pytest.approx(0.57, abs=0.002)
    assert figures["delay_close"] == pytest.approx(40e-9, abs=6e-9)
    assert figures["coupling"] == pytest.approx(0.6, rel=0.02)
    assert figures["drain_coupling"] == pytest.approx(0.02, abs=0.003)
    assert figures["bleed"] == pytest.approx(0.1e6, rel=0.02)
    assert figures["kick"] == pytest.approx(0.02, abs=0.002)
    assert figures["bleed_onset"] == pytest.approx(0.5e-6, abs=0.05e-6)
    assert figures["settle"] == pytest.approx(5e-9, abs=1.5e-9)


def test_boost_figures_refuse_a_switch_that_never_opens():
    table, vdd, bounds = ramp_table()
    table[:, 3] = 0.0
    with pytest.raises(SpiceError):
        blocks.boost_figures(table, vdd, bounds)


def test_fall_figures_of_a_known_detector():
    # DF trips 90 ns after GATE rises past 0.683 V and releases 135 ns after it falls
    # past 0.645 V; the fast fall's release comes after that ramp has ended
    table = spice.read_table(CASES / "fall_ramp.txt", 3)
    _, bounds = blocks.fall_schedule(0.6265)
    figures = blocks.fall_figures(table, 3.3, bounds)
    assert figures["fall_trip_gate"] == pytest.approx(0.683, abs=1e-4)
    assert figures["fall_delay_trip"] == pytest.approx(90e-9, abs=1e-9)
    assert figures["fall_release_gate"] == pytest.approx(0.645, abs=1e-4)
    assert figures["fall_delay_release"] == pytest.approx(135e-9, abs=1e-9)


@pytest.mark.parametrize("column, value", [(2, 0.0), (2, 3.3), (3, 3.3)])
def test_fall_figures_refuse_a_stuck_detector_or_a_rise_trip(column, value):
    table = spice.read_table(CASES / "fall_ramp.txt", 3)
    _, bounds = blocks.fall_schedule(0.6265)
    table[:, column] = value
    with pytest.raises(SpiceError):
        blocks.fall_figures(table, 3.3, bounds)


def test_fall_schedule_stays_clear_of_the_rise_detector():
    gate, bounds = blocks.fall_schedule(0.6265)
    levels = [level for _, level in gate]
    assert min(levels) == pytest.approx(0.5965) and max(levels) == pytest.approx(0.7765)
    assert bounds["slow_rise"][0] == pytest.approx(2.0)
    assert bounds["fast_fall"][1] - bounds["fast_fall"][0] == pytest.approx(0.18 / 0.8)


# ------------------------------------------------------------------------------
# Edges of the transistor run and of the tree
# ------------------------------------------------------------------------------
def test_edge_schedule_chains_the_model_edges():
    schedule, end = blocks.edge_schedule(5.0, [45.0, 45.0, 30.0])
    assert schedule == [(0, 0), (5.0, 31), (50.0, 0), (95.0, 16)]
    assert end == pytest.approx(125.0)


def test_edge_windows_cut_the_transient_at_each_edge():
    time = np.linspace(0, 125e-6, 1251)
    table = np.column_stack([time, time * 2])
    windows = blocks.edge_windows(table, [5.0, 50.0, 95.0, 125.0])
    assert list(windows) == list(blocks.EDGES)
    rise, fall, half = windows.values()
    assert rise[0, 0] == pytest.approx(-5e-6) and rise[-1, 0] == pytest.approx(45e-6)
    assert fall[0, 0] == pytest.approx(-45e-6) and fall[-1, 0] == pytest.approx(45e-6)
    assert half[-1, 0] == pytest.approx(30e-6) and half[-1, 1] == pytest.approx(250e-6)
    with pytest.raises(SpiceError):
        blocks.edge_windows(table[:1000], [5.0, 50.0, 95.0, 125.0])


def test_select_delays_of_a_rising_and_a_falling_edge():
    time = np.linspace(0, 0.3e-6, 3001)
    vin = np.where(time < 0.103e-6, 0.2, np.where(time < 0.205e-6, 1.6, 0.2))
    table = np.column_stack([time, vin])
    delays = blocks.select_delays(table, [(0.1, 0.2, 1.6), (0.2, 1.6, 0.2)])
    assert delays == pytest.approx([3e-9, 5e-9], abs=1e-10)
    with pytest.raises(SpiceError):
        blocks.select_delays(table, [(0.1, 0.2, 1.6), (0.2, 1.6, 0.9)])


# ------------------------------------------------------------------------------
# Settling of a fall on a buffer of known parts
# ------------------------------------------------------------------------------
def known_buffer(trip):
    """A buffer with a tanh pair, an exponential sink and pull-up, and the real line."""
    case = json.loads((CASES / "buffer_fall.json").read_text())

    def first(tail):
        row = -tail * np.tanh((blocks.GRID_INN - case["input_v"]) / case["pair_v"])
        return np.tile(row, (len(blocks.GRID_GATE), 1))

    sink = np.minimum(case["idle_a"] * np.exp((blocks.GRID_SECOND_GATE - case["idle_gate_v"]) /
                                              case["sink_slope_v"]), case["sink_max_a"])
    pub = np.round(np.arange(1.2, 3.301, 0.01), 3)
    pullup = case["idle_a"] * np.exp((case["vbp"] - pub) / case["pullup_slope_v"])
    slewing = first(case["tail_a"] + case["slew_tail_a"])
    scalars = ("rz", "c_gate", "c_miller", "c_out", "select_delay", "trip_gate", "delay_open",
               "release_gate", "delay_close", "coupling", "kick", "drain_coupling",
               "bleed_onset", "bleed", "settle", "vbp", "fall_delay_trip",
               "fall_delay_release")
    return case, {
        "first": {"idle": first(case["tail_a"]), "boosted": slewing, "fall": slewing},
        "second": {"sink": np.tile(sink, (len(blocks.GRID_OUT), 1)),
                   "pullup": np.tile(pullup, (len(blocks.GRID_OUT), 1)), "pub_grid": pub},
        "floor": np.zeros(len(blocks.GRID_GATE)),
        "grid_inn": blocks.GRID_INN, "grid_gate": blocks.GRID_GATE,
        "grid_out": blocks.GRID_OUT, "grid_second_gate": blocks.GRID_SECOND_GATE,
        "line_r": [case["line_ohm"] / 10] * 10, "line_c": [case["line_f"] / 10] * 10,
        "start": {"gate": case["idle_gate_v"], "out": case["start_v"]},
        "fall_trip_gate": trip, "fall_release_gate": trip - case["fall_hysteresis_v"],
        **{name: case[name] for name in scalars}}


def slew(wave, high=1.2, low=0.6):
    begin, end = np.interp([-high, -low], -wave["out"], wave["time"])
    return (high - low) / (end - begin)


def test_fall_slews_on_the_slew_tail_while_the_fall_detector_is_tripped():
    case, parameters = known_buffer(trip=0.66)
    fall_time, wave = settling.step_time(parameters, 20e-6)
    assert wave["fall_trips"] == 1 and wave["fall"][-1] == 0
    assert wave["openings"] == 0 and np.all(wave["pub"] == case["vbp"])
    tail = case["tail_a"] + case["slew_tail_a"]
    assert slew(wave) == pytest.approx(tail / case["c_miller"], rel=0.02)
    assert wave["far"][-1] == pytest.approx(case["input_v"], abs=1e-3)

    # a trip level GATE never reaches leaves the fall on the main tail
    _, parameters = known_buffer(trip=0.94)
    slow_time, wave = settling.step_time(parameters, 20e-6)
    assert wave["fall_trips"] == 0
    assert slew(wave) == pytest.approx(case["tail_a"] / case["c_miller"], rel=0.02)
    assert 2 * fall_time < slow_time


# ------------------------------------------------------------------------------
# Logs, tables and netlists
# ------------------------------------------------------------------------------
def test_read_figures_of_a_log():
    text = (CASES / "figures.log").read_text()
    values = spice.read_figures(text, ["gate_0", "out_0", "pullup_0"])
    assert values == {"gate_0": 0.638081, "out_0": 0.199955, "pullup_0": 7.3931e-06}


@pytest.mark.parametrize("case, names", [
    ("garbled.log", ["gate_0", "out_0"]),
    ("twice.log", ["gate_0"]),
    ("figures.log", ["gate_0", "tail_0"]),
])
def test_read_figures_refuses_garbled_repeated_or_missing_values(case, names):
    with pytest.raises(SpiceError):
        spice.read_figures((CASES / case).read_text(), names)


def test_read_table_and_its_refusals(tmp_path):
    table = spice.read_table(CASES / "table.txt", 2)
    assert table.tolist() == [[0, 1, 5], [1e-6, 2, 6], [2e-6, 3, 7]]
    with pytest.raises(SpiceError):
        spice.read_table(CASES / "table.txt", 3)
    with pytest.raises(SpiceError):
        spice.read_table(tmp_path / "absent.txt", 1)


def test_numbers_and_subcircuit_devices():
    assert spice.number("15.16u") == pytest.approx(15.16e-6)
    assert spice.number("100meg") == pytest.approx(1e8)
    assert spice.number("4p") == pytest.approx(4e-12)
    with pytest.raises(SpiceError):
        spice.number("fast")
    text = (ROOT / "netlist" / "tachy_buffer.sp").read_text()
    body = spice.subcircuit(text, "tachy_buffer")
    pair = spice.devices(body, "sg13_hv_pmos", ["gate", "inp"])
    assert [tokens[0] for tokens in pair] == ["XMPB1", "XMPB2"]
    with pytest.raises(SpiceError):
        spice.subcircuit(text, "nokit_buffer")


def test_string_sigma_peaks_at_mid_scale_and_is_zero_at_the_ends():
    sigma = accuracy.string_sigma(60e-12)
    per_segment = accuracy.RPPD_MISMATCH / math.sqrt(60e-12)
    assert sigma[0] == 0 and sigma[31] == 0
    assert sigma[15] == pytest.approx(accuracy.LSB * per_segment * math.sqrt(15 * 16 / 31))
    assert sigma[15] == pytest.approx(sigma[16])


@pytest.mark.parametrize("case", [
    "figures.log",                  # no message at all
    "op_recovered.log",             # two points, each recovered by dynamic gmin stepping
    "op_source_stepping.log",       # both gmin steppings fail, source stepping completes
    "osdi_vmax.log",                # the resistor model's own warning inside and after a search
])
def test_log_failures_let_a_recovered_operating_point_pass(case):
    assert spice.failures((CASES / case).read_text()) == []


@pytest.mark.parametrize("case, line", [
    # every stepping failed and the point fell back on a transient
    ("op_transient.log", "Note: Transient op started"),
    ("op_transient.log", "Warning: singular matrix:  check node x"),
    ("op_transient_failed.log", "Error: Transient op failed, timestep too small"),
    ("op_transient_failed.log", "Warning: source stepping failed"),
    # a singular matrix in the transient, after or before another point's recovery
    ("tran_singular.log", "Warning: singular matrix:  check node xbst.pub"),
    ("op_recovered_elsewhere.log", "Warning: singular matrix:  check node xbst.pub"),
    ("tran_timestep.log", "doAnalyses: TRAN:  Timestep too small; time = 0.00034, "
                          "timestep = 1.25e-20: cause unrecorded."),
    # the kit's OSDI libraries not found under a wrong kit name
    ("osdi_nokit.log", 'Error opening osdi lib "/opt/pdk/nokit/libs.tech/ngspice/osdi/'
                       'psp103.osdi": No such file or directory!'),
    ("osdi_nokit.log", "Error: Library /opt/pdk/nokit/libs.tech/ngspice/osdi/psp103.osdi "
                       "couldn't be loaded!"),
])
def test_log_failures_name_the_lines_that_void_a_run(case, line):
    assert line in [text.strip() for text in spice.failures((CASES / case).read_text())]


@pytest.mark.parametrize("log", [
    "Warning: singular matrix:  check node xbuf.nz\n",
    "Error: no such vector far\n",
    "doAnalyses: TRAN:  Timestep too small\n",
    "OSDI(err) n.xbuf.xmpb1: fatal limit exceeded\n",
    # a completion inside another message is no completion
    "Warning: singular matrix:  check node xbuf.nz\nError: Dynamic gmin stepping completed\n",
    "Warning: singular matrix:  check node xbuf.nz\n"
    "Note: Dynamic gmin stepping completed twice\n",
])
def test_log_failures_refuse_messages_that_are_not_whole_known_lines(log):
    assert spice.failures(log)


def test_runner_log_keeps_each_message_at_its_operating_point(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    runner = spice.Runner(tmp_path / "run", header, netlist)
    body = "I1 0 x 1u\nBX x 0 I = 1m * V(x) * V(x) * V(x)"
    log = runner.run("cubic", body, "op\necho \"level = $&v(x)\"\nop\n")
    lines = [line.strip() for line in log.splitlines()]
    first = lines.index("Warning: singular matrix:  check node x")
    assert lines[first + 2:first + 4] == ["Note: Starting dynamic gmin stepping",
                                          "Note: Dynamic gmin stepping completed"]
    assert lines.index("level = 0.1") > first + 3
    assert lines.count("Note: Dynamic gmin stepping completed") == 2


# ------------------------------------------------------------------------------
# Whole bench and its accuracy part
# ------------------------------------------------------------------------------
from model import bench  # noqa: E402


class StandInRunner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)


def settled_edges():
    """Canned settling of the three edges, as the settling part returns them."""
    time = np.linspace(-1e-6, 12e-6, 131)
    wave = {"time": time, "far": np.full(time.size, 1.6), "gate": np.full(time.size, 0.6),
            "pub": np.full(time.size, 2.6), "openings": 1, "fall_trips": 1}
    table = np.column_stack([time] + [np.full(time.size, 1.6)] * 8)
    settled = {name: {"model": 3e-6, "transistor": 2.8e-6, "wave": wave, "table": table,
                      "agreement": 7.14} for name in blocks.EDGES}
    edges = {name: {"select_delay": 5e-9} for name in blocks.EDGES}
    return {"rz": 1e5}, edges, settled


@pytest.fixture
def stand_in_bench(tmp_path, monkeypatch):
    """The bench's block runs replaced by known answers: code 9 10 mV high, sigma known."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "netlist" / "tachy_string.sp").read_text() +
                       (ROOT / "netlist" / "tachy_buffer.sp").read_text())
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    for name, value in {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
                        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt",
                        "SIGNOFF_VDD": "3.3"}.items():
        monkeypatch.setenv(name, value)

    levels = accuracy.ideal(np.arange(32)).astype(float)
    levels[9] += 0.010
    grid = np.linspace(0.15, 1.65, 301)
    device = {"pair_area": 20e-12, "load_area": 40e-12, "resistor_area": 1e-9,
              "pair_gm": 8e-6, "pair_current": 0.5e-6, "load_gm": 8e-6,
              "load_gm_degenerated": 4e-6, "load_current": 0.5e-6}
    mismatch = {"pmos_delvto": 4.5e-9, "pmos_factuo": 0.0, "nmos_delvto": 7e-9,
                "nmos_factuo": 0.0}
    monkeypatch.setattr(spice, "Runner", StandInRunner)
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setattr(accuracy, "RPPD_MISMATCH", 0.0)
    monkeypatch.setattr(accuracy, "kit_mismatch", lambda: mismatch)
    monkeypatch.setattr(blocks, "operating_points", lambda runner: [{"gate": 0.6}] * 3)
    monkeypatch.setattr(blocks, "code_levels", lambda runner: levels)
    monkeypatch.setattr(blocks, "devices", lambda *arguments: device)
    monkeypatch.setattr(blocks, "transfer", lambda runner: np.column_stack([grid, grid]))
    monkeypatch.setattr(blocks, "noise", lambda runner, code: noise_plot())
    pair = 4.5e-3 / math.sqrt(20)
    load = 7e-3 / math.sqrt(40) * 0.5
    return tmp_path, 10 + 3e3 * math.sqrt(2 * pair ** 2 + 2 * load ** 2)


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_accuracy_part_prints_the_error_budget_without_settling(stand_in_bench, monkeypatch,
                                                                 capsys):
    folder, expected = stand_in_bench

    def refused(*arguments):
        raise AssertionError("the accuracy part ran a settling block")

    monkeypatch.setattr(bench, "settling_part", refused)
    monkeypatch.setattr(blocks, "transistor_steps", refused)
    monkeypatch.setattr(blocks, "select_timing", refused)
    assert bench.main(["accuracy"]) == 0
    figures = printed(capsys.readouterr().out)
    assert float(figures["error_mv"]) == pytest.approx(expected, abs=1e-3)
    assert figures["worst_code"] == "9"
    assert "rise_agreement_pct" not in figures
    assert (folder / "run" / "linearity.csv").exists()
    assert not (folder / "build" / "model").exists()


def test_whole_bench_prints_the_same_error_budget(stand_in_bench, monkeypatch, capsys):
    folder, expected = stand_in_bench
    monkeypatch.setattr(bench, "settling_part", lambda *arguments: settled_edges())
    assert bench.main([]) == 0
    figures = printed(capsys.readouterr().out)
    assert float(figures["error_mv"]) == pytest.approx(expected, abs=1e-3)
    assert figures["rise_agreement_pct"] == "7.14"
    assert (folder / "build" / "model" / "tt" / "rise.csv").exists()


@pytest.mark.parametrize("arguments", [["settling"], ["accuracy", "noise"], ["Accuracy"]])
def test_bench_refuses_an_unknown_part(arguments, capsys):
    assert bench.main(arguments) == 2
    assert "unknown part" in capsys.readouterr().err
