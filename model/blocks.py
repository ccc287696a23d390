# ==============================================================================
# blocks.py  block simulations that set the model's parameters
# ==============================================================================
import math

import numpy as np

from model import accuracy, spice
from model.spice import SpiceError, read_figures, read_raw, read_table

LEVELS = (0.2, 0.9, 1.6)
STEP_AT_US = 5.0
SELECT_AT_US = 0.1
SELECT_HOLD_US = 0.05

# code edges of the model's steps in the order one transient makes them, each with the hold
# after it. The fall and the half-scale rise keep the 45 us and 30 us that bench/step.sp and
# bench/partial.sp give them. The full-scale rise holds 20 us, after which the fall's transistor
# time came out the same to every printed digit at tt and fs_hot, and the half-scale rise's 3 ns
# earlier, as its slow nodes still carry the shorter hold.
EDGES = {"rise":      (0, 31, 20.0),
         "fall":      (31, 0, 45.0),
         "half_rise": (0, 16, 30.0)}

SOURCES = """
VDD   vdd   0     {vdd}
VDDO  vddo  0     {vdd}
IREF  ib    0     1u
RSH   ib    0     100meg
CSH   ib    0     2p
RSRC  ibias ib    10k
"""

BIAS = SOURCES + """
XBIAS ibias vbp vbpc vbnc vdd 0 tachy_bias
"""

# detector outputs held at their idle levels, as bench/loop.sp holds them, because the
# operating point search with the loop closed can stop in a detector's tripped state
IDLE_PINS = """VPDB  db    0     {vdd}
VPSW  sw    0     0
VPDF  df    0     {vdd}
"""

# the same levels for a transient's operating point only, released at its first time step as
# bench/op_hold.sp does
IDLE_START = """.ic v(db)={vdd} v(sw)=0 v(df)={vdd}
"""

STRING = """
VREFL refl  0     0.2
VREFH refh  0     1.6012
RREFL refl  t0    20
RREFH refh  t31   20
XSTR  t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+     t24 t25 t26 t27 t28 t29 t30 t31 0 tachy_string
CT0   t0    0     34p
CT15  t15   0     34p
CT16  t16   0     34p
CT31  t31   0     34p
"""

TAPS = " ".join(f"t{k}" for k in range(32))


def code_sources(schedule):
    """PWL sources of the five bits and complements through 1 kOhm, as the benches have them."""
    return spice.bench_module("codes").deck_text("model", schedule)


def echo(names):
    """Control lines that print vectors as figures."""
    return "\n".join(f'echo "{name} = ${name}"'.replace("$", "$&") for name in names)


# ------------------------------------------------------------------------------
# Operating points of the unity-gain buffer
# ------------------------------------------------------------------------------
def operating_points(runner):
    """Unity-gain buffer at the three levels, the detector outputs held at idle."""
    body = BIAS + """
.param vin=0.9
VIN   inp   0     {vin}
""" + IDLE_PINS + """XBUF  inp out out gate pub vbp db sw df vdd vddo 0 tachy_buffer
XBST  gate pub vbp vbpc vbnc db sw df vdd 0 tachy_boost
.include bench/line.sp
XLINE out far tachy_line
"""
    control, names = [], []
    for index, level in enumerate(LEVELS):
        control += [f"alterparam vin={level}", "reset", "op"]
        for name, expression in (("gate", "v(gate)"), ("out", "v(out)"),
                                 ("vbp", "v(vbp)"), ("pub", "v(pub)"),
                                 ("tail", "v(xbuf.ntail)"), ("nd", "v(xbuf.nd)"),
                                 ("nsa", "v(xbuf.nsa)"), ("pullup", "-i(vddo)"),
                                 ("supply", "-i(vdd)")):
            control.append(f"let {name}_{index} = {expression}")
            control.append(echo([f"{name}_{index}"]))
            names.append(f"{name}_{index}")
    log = runner.run("operating", body, "\n".join(control))
    values = read_figures(log, names)
    return [{name: values[f"{name}_{index}"] for name in
             ("gate", "out", "vbp", "pub", "tail", "nd", "nsa", "pullup", "supply")}
            for index in range(len(LEVELS))]


# ------------------------------------------------------------------------------
# Stage transfers, nodes held by sources
# ------------------------------------------------------------------------------
GRID_GATE = np.round(np.arange(0.05, 0.951, 0.05), 3)
GRID_INN = np.round(np.arange(0.10, 2.001, 0.01), 3)
GRID_OUT = np.round(np.arange(0.1, 1.81, 0.1), 3)
GRID_SECOND_GATE = np.round(np.arange(0.0, 1.201, 0.01), 3)
GRID_PUB = np.round(np.arange(1.2, 3.601, 0.01), 3)


def sweep(source, grid):
    """A dc sweep clause over an evenly spaced grid, its last point included."""
    step = (grid[-1] - grid[0]) / (len(grid) - 1)
    return f"{source} {grid[0]:.4f} {grid[-1] + step / 2:.4f} {step:.4f}"


def nested(table, inner, outer):
    """A two-source dc sweep's vector as (outer, inner)."""
    if table.shape[0] != len(inner) * len(outer):
        raise SpiceError(f"{table.shape[0]} points for a {len(outer)} x {len(inner)} sweep")
    return table[:, 1].reshape(len(outer), len(inner))


def held_buffer(vdd, inp):
    """The buffer alone with its inputs, GATE, OUT, PUB and boost controls on sources."""
    return BIAS + f"""
VP    inp   0     {inp}
VN    inn   0     0.9
VG    gate  0     0.6
VO    out   0     0.9
VPU   pub   0     {vdd}
VBN   db    0     {vdd}
VBS   sw    0     0
VFN   df    0     {vdd}
XBUF  inp inn out gate pub vbp db sw df vdd vddo 0 tachy_buffer
"""


# detector outputs DB, SW and DF of each first-stage state, as fractions of VDD
FIRST_STATES = {"idle": (1, 0, 1), "boosted": (0, 1, 1), "fall": (1, 0, 0)}


def first_stage(runner, vdd, inputs):
    """Current the first stage sinks from GATE, over INN and GATE, at each input level.

    The states are idle, boosted (slew tail and degeneration bypass) and fall (slew tail
    alone, as DF enables it).
    """
    body = held_buffer(vdd, inputs[0])
    control = []
    for index, level in enumerate(inputs):
        control.append(f"alter vp dc = {level}")
        for state, (boostn, boost, falln) in FIRST_STATES.items():
            control += [f"alter vbn dc = {boostn * vdd}", f"alter vbs dc = {boost * vdd}",
                        f"alter vfn dc = {falln * vdd}",
                        f"dc {sweep('VN', GRID_INN)} {sweep('VG', GRID_GATE)}",
                        f"wrdata first_{index}_{state}.txt -i(vg)"]
    runner.run("first", body, "\n".join(control))
    return [{state: nested(read_table(runner.path(f"first_{index}_{state}.txt"), 1),
                           GRID_INN, GRID_GATE) for state in FIRST_STATES}
            for index in range(len(inputs))]


def second_stage(runner, vdd):
    """NMOS sink over GATE and OUT, and pull-up source over PUB and OUT."""
    body = held_buffer(vdd, 0.9)
    control = f"""
dc {sweep("VG", GRID_SECOND_GATE)} {sweep("VO", GRID_OUT)}
wrdata second_sink.txt -i(vo)
alter vg dc = 0
dc {sweep("VPU", GRID_PUB)} {sweep("VO", GRID_OUT)}
wrdata second_pullup.txt i(vo)
"""
    runner.run("second", body, control)
    sink = nested(read_table(runner.path("second_sink.txt"), 1), GRID_SECOND_GATE, GRID_OUT)
    pullup = nested(read_table(runner.path("second_pullup.txt"), 1), GRID_PUB, GRID_OUT)
    # PUB above VDD is not swept
    keep = GRID_PUB <= vdd + 1e-9
    return {"sink": sink, "pullup": pullup[:, keep], "pub_grid": GRID_PUB[keep]}


def floor_current(runner, vdd):
    """Current the boost's GATE floor sources into GATE over GATE, the rise tripped."""
    body = BIAS + f"""
VG    gate  0     0.6
VDB   db    0     0
VSW   sw    0     {vdd}
VPU   pub   0     {vdd - 0.8}
XBST  gate pub vbp vbpc vbnc db sw df vdd 0 tachy_boost
"""
    control = f"""
dc {sweep("VG", GRID_GATE)}
wrdata floor.txt i(vg)
"""
    runner.run("floor", body, control)
    table = read_table(runner.path("floor.txt"), 1)
    if table.shape[0] != len(GRID_GATE):
        raise SpiceError(f"{table.shape[0]} points of the floor sweep, not {len(GRID_GATE)}")
    return table[:, 1]


# ------------------------------------------------------------------------------
# Node capacitances at 10 kHz
# ------------------------------------------------------------------------------
def miller_capacitor(runner, netlist_text):
    """Cc from copies of the netlist's cap_cmim instances between nz and OUT."""
    body = spice.subcircuit(netlist_text, "tachy_buffer")
    parts = [t for t in spice.devices(body, "cap_cmim", [])
             if {t[1].lower(), t[2].lower()} == {"nz", "out"}]
    if not parts:
        raise SpiceError("no cap_cmim between nz and OUT")
    frequency = 1e4
    deck = "VC ca 0 dc 0 ac 1\n" + copy_devices(parts, "C", {"nz": "ca", "out": "0"})
    control = f"""
ac lin 1 {frequency} {frequency}
let farads = -imag(i(vc)) / {2 * math.pi * frequency}
{echo(["farads"])}
"""
    return read_figures(runner.run("miller", deck, control), ["farads"])["farads"]


def capacitances(runner, operating, miller):
    frequency = 1e4
    omega = 2 * math.pi * frequency
    body = BIAS + f"""
VP    inp   0     1.6
VN    inn   0     1.6
VG    gate  0     dc {operating['gate']} ac 1
VO    out   0     dc 1.6 ac 0
{IDLE_PINS}XBUF  inp inn out gate pub vbp db sw df vdd vddo 0 tachy_buffer
XBST  gate pub vbp vbpc vbnc db sw df vdd 0 tachy_boost
"""
    control = f"""
ac lin 1 {frequency} {frequency}
let gate_c = -imag(i(vg)) / {omega}
let miller_c = imag(i(vo)) / {omega}
let second_gm = real(i(vo))
{echo(["gate_c", "miller_c", "second_gm"])}
alter vg ac = 0
alter vo ac = 1
ac lin 1 {frequency} {frequency}
let out_c = -imag(i(vo)) / {omega}
{echo(["out_c"])}
"""
    values = read_figures(runner.run("capacitance", body, control),
                          ["gate_c", "miller_c", "second_gm", "out_c"])
    gate = values["gate_c"] - miller
    out = values["out_c"] - miller
    if miller <= 0 or gate <= 0 or out <= 0:
        raise SpiceError(f"capacitances not positive: {values}")
    return {"miller": miller, "gate": gate, "out": out, "second_gm": abs(values["second_gm"])}


# ------------------------------------------------------------------------------
# Boost against a GATE ramp
# ------------------------------------------------------------------------------
SWITCH_THRESHOLD = 0.6
KICK_SETTLE = 10e-9


def ramp_schedule(gate_idle):
    """GATE and OUT corner points of the boost run, and its phases, in us and V.

    GATE falls slowly and fast to find the trip level and the delay to the switch,
    is held low while OUT ramps (bleed and the pull-up's drain coupling), and rises
    slowly and fast to find the release level and its delay. The rest before the
    fast fall lets the bleed stack charge up again, as it does between line steps.
    """
    low = max(gate_idle - 0.35, 0.1)
    depth = gate_idle - low
    phases = [("idle", 2.0, gate_idle, None),
              ("slow_fall", 0.2 / 0.05, gate_idle - 0.2, None),
              ("reset", 0.2, gate_idle, None),
              ("rest", 8.0, gate_idle, None),
              ("fast_fall", depth / 0.4, low, None),
              ("bleed", 2.0, low, None),
              ("out_ramp", 1.0, low, 1.4),
              ("slow_rise", depth / 0.1, gate_idle, None),
              ("rest_again", 2.0, gate_idle, None),
              ("fall_again", depth / 0.4, low, None),
              ("hold_again", 0.5, low, None),
              ("fast_rise", depth / 0.8, gate_idle, None),
              ("end", 2.0, gate_idle, None)]
    gate, out, bounds = [(0.0, gate_idle)], [(0.0, 0.4)], {}
    time, level = 0.0, 0.4
    for name, length, gate_level, out_level in phases:
        bounds[name] = (time, time + length)
        time += length
        gate.append((time, gate_level))
        if out_level is not None:
            out.append((time - length, level))
            level = out_level
        out.append((time, level))
    return gate, out, bounds


def boost_ramp(runner, gate_idle, vdd):
    """GATE and OUT forced; PUB, switch and pull-up current as they move."""
    gate, out, bounds = ramp_schedule(gate_idle)
    def points(pairs):
        return " ".join(f"{t:.4f}u {v:.4f}" for t, v in pairs)
    body = BIAS + f"""
VP    inp   0     0.9
VN    inn   0     0.9
VG    gate  0     pwl({points(gate)})
VO    out   0     pwl({points(out)})
{IDLE_START}XBUF  inp inn out gate pub vbp db sw df vdd vddo 0 tachy_buffer
XBST  gate pub vbp vbpc vbnc db sw df vdd 0 tachy_boost
"""
    control = f"""
tran 2n {gate[-1][0]:.4f}u
wrdata boost.txt v(gate) v(pub) v(sw) v(out) v(vbp)
"""
    runner.run("boost", body, control)
    return boost_figures(read_table(runner.path("boost.txt"), 5), vdd, bounds)


def boost_figures(table, vdd, bounds):
    """Trip and release levels with their delays, couplings, bleed and PUB's return."""
    time, gate, pub, switch, out = (table[:, k] for k in range(5))
    vbp = table[0, 5]

    def window(name, start=0.0, end=0.0):
        begin, finish = bounds[name]
        return (time >= (begin + start) * 1e-6) & (time <= (finish + end) * 1e-6)

    def crossing(name, opening, end=0.3):
        """First change of the switch to the wanted state in a phase; it must stay there.

        The PMOS switch holds PUB until its gate SW has risen to VBP, and takes hold
        again once SW is a threshold below VBP, so those levels mark open and closed.
        """
        inside = np.flatnonzero(window(name, end=end))
        level = vbp if opening else vbp - SWITCH_THRESHOLD
        state = switch[inside] > level
        change = np.flatnonzero((state[1:] == opening) & (state[:-1] != opening))
        if not len(change) or state[0] == opening or state[-1] != opening:
            raise SpiceError(f"the switch did not {'open' if opening else 'close'} "
                             f"in phase {name}")
        return inside[change[0] + 1]

    def rate(name):
        begin, finish = bounds[name]
        inside = window(name)
        return abs(gate[inside][-1] - gate[inside][0]) / ((finish - begin) * 1e-6)

    # trip level and delay from a slow and a fast fall
    slow_open, fast_open = crossing("slow_fall", True, end=0.0), crossing("fast_fall", True)
    delay_open = (gate[slow_open] - gate[fast_open]) / (rate("fast_fall") - rate("slow_fall"))
    trip = gate[slow_open] + rate("slow_fall") * delay_open

    # release level and delay from a slow and a fast rise
    slow_close, fast_close = crossing("slow_rise", False), crossing("fast_rise", False)
    delay_close = ((gate[fast_close] - gate[slow_close]) /
                   (rate("fast_rise") - rate("slow_rise")))
    release_level = gate[slow_close] - rate("slow_rise") * delay_close

    def slope(name, signal, start=0.1):
        inside = window(name, start=start)
        if inside.sum() < 10:
            raise SpiceError(f"too few points in phase {name}")
        return np.polyfit(time[inside], signal[inside], 1)[0]

    # The bleed draws on PUB only once its stack, charged up while the switch was
    # closed, has run down, so its full rate is taken late in the hold and its
    # onset from the first opening after a long rest. The switch's own edge kicks
    # PUB up as it opens.
    bleed = -slope("bleed", pub, start=1.0)

    def drift(index, onset):
        return bleed * np.maximum(time[index] - time[fast_open] - onset, 0.0)

    after = np.flatnonzero(window("fast_fall", end=0.0) &
                           (time > time[fast_open] + KICK_SETTLE))
    if len(after) < 10:
        raise SpiceError("too few points of the open falling ramp")
    onset = math.inf
    for _ in range(2):
        moved = pub[after] - vbp + drift(after, onset)
        coupling, kick = np.polyfit(gate[after] - gate[fast_open], moved, 1)
        last = np.flatnonzero(window("slow_fall"))[-1]
        left = (pub[last] - vbp - kick - coupling * (gate[last] - gate[slow_open]))
        onset = max(time[last] - time[slow_open] + left / bleed, 0.0)
    drain = (slope("out_ramp", pub) + bleed) / slope("out_ramp", out)

    # PUB's return after the fast rise closes the switch, to 1/e of its offset
    offset = pub[fast_close] - vbp
    after = np.flatnonzero((time > time[fast_close]) &
                           (np.abs(pub - vbp) < abs(offset) / math.e))
    settle = time[after[0]] - time[fast_close] if len(after) else float("nan")
    figures = {"trip_gate": trip, "delay_open": delay_open, "release_gate": release_level,
               "delay_close": delay_close, "coupling": coupling, "kick": kick,
               "drain_coupling": drain, "bleed_onset": onset,
               "bleed": bleed, "settle": settle, "vbp": vbp}
    if not (0 < coupling < 1.2 and -0.5 < drain < 0.5 and abs(kick) < 0.2 and
            delay_open >= 0 and
            delay_close >= 0 and np.isfinite(settle)):
        raise SpiceError(f"boost run out of range: {figures}")
    return figures


# ------------------------------------------------------------------------------
# Fall detector against a GATE ramp
# ------------------------------------------------------------------------------
def fall_schedule(gate_idle):
    """GATE corner points of the fall detector run, and its phases, in us and V.

    GATE rises slowly and fast past the trip level to find it and the delay to DF, and
    falls slowly and fast to find the release level and its delay. It never goes low
    enough to trip the rise detector.
    """
    high, low = gate_idle + 0.15, gate_idle - 0.03
    depth = high - low
    phases = [("idle", 2.0, gate_idle),
              ("slow_rise", (high - gate_idle) / 0.05, high),
              ("hold", 0.5, high),
              ("slow_fall", depth / 0.1, low),
              ("rest", 2.0, low),
              ("fast_rise", depth / 0.4, high),
              ("hold_again", 0.5, high),
              ("fast_fall", depth / 0.8, low),
              ("end", 2.0, low)]
    gate, bounds, time = [(0.0, gate_idle)], {}, 0.0
    for name, length, level in phases:
        bounds[name] = (time, time + length)
        time += length
        gate.append((time, level))
    return gate, bounds


def fall_ramp(runner, gate_idle, vdd):
    """GATE forced up and down past the fall detector's trip; DF as it moves."""
    gate, bounds = fall_schedule(gate_idle)
    points = " ".join(f"{t:.4f}u {v:.4f}" for t, v in gate)
    body = BIAS + f"""
VP    inp   0     0.9
VN    inn   0     0.9
VG    gate  0     pwl({points})
VO    out   0     0.9
{IDLE_START}XBUF  inp inn out gate pub vbp db sw df vdd vddo 0 tachy_buffer
XBST  gate pub vbp vbpc vbnc db sw df vdd 0 tachy_boost
"""
    control = f"""
tran 2n {gate[-1][0]:.4f}u
wrdata fall.txt v(gate) v(df) v(sw)
"""
    runner.run("fall", body, control)
    return fall_figures(read_table(runner.path("fall.txt"), 3), vdd, bounds)


def fall_figures(table, vdd, bounds):
    """Trip and release levels of the fall detector on GATE, and the delay of each.

    DF counts as tripped below half the supply, as the step bench counts it. Each edge of DF
    is placed on the phase's ramp extended past its end, so a delay longer than what is
    left of a fast ramp is still measured.
    """
    time, gate, df, switch = (table[:, k] for k in range(4))

    def edge(name, tripping):
        """GATE on the phase's ramp, extended, when DF changed to the wanted state."""
        begin, finish = (t * 1e-6 for t in bounds[name])
        inside = np.flatnonzero((time >= begin) & (time <= finish + 0.3e-6))
        tripped = df[inside] < vdd / 2
        change = np.flatnonzero((tripped[1:] == tripping) & (tripped[:-1] != tripping))
        if not len(change) or tripped[0] == tripping or tripped[-1] != tripping:
            raise SpiceError(f"DF did not {'trip' if tripping else 'release'} in phase {name}")
        k = inside[change[0]]
        share = (df[k] - vdd / 2) / (df[k] - df[k + 1])
        moment = time[k] + share * (time[k + 1] - time[k])
        start, end = (np.interp(t, time, gate) for t in (begin, finish))
        rate = (end - start) / (finish - begin)
        return start + rate * (moment - begin), abs(rate)

    def level_and_delay(slow, fast, sign):
        (slow_gate, slow_rate), (fast_gate, fast_rate) = slow, fast
        delay = sign * (fast_gate - slow_gate) / (fast_rate - slow_rate)
        return slow_gate - sign * slow_rate * delay, delay

    trip, delay_trip = level_and_delay(edge("slow_rise", True), edge("fast_rise", True), 1)
    release, delay_release = level_and_delay(edge("slow_fall", False), edge("fast_fall", False),
                                             -1)
    idle = np.interp(bounds["idle"][1] * 1e-6, time, gate)
    figures = {"fall_trip_gate": trip, "fall_delay_trip": delay_trip,
               "fall_release_gate": release, "fall_delay_release": delay_release}
    if np.any(switch > vdd / 2):
        raise SpiceError("the rise detector tripped in the fall detector run")
    if not (idle < trip < idle + 0.15 and idle - 0.03 < release < idle + 0.15 and
            0 <= delay_trip < 1e-6 and 0 <= delay_release < 1e-6):
        raise SpiceError(f"fall detector run out of range: {figures}")
    return figures


# ------------------------------------------------------------------------------
# Passive parts read from the netlist
# ------------------------------------------------------------------------------
def resistance(runner, netlist_text, ends):
    """DC resistance of copies of the buffer's rppd instances between two nets."""
    body = spice.subcircuit(netlist_text, "tachy_buffer")
    parts = [t for t in spice.devices(body, "rppd", [])
             if {t[1].lower(), t[2].lower()} == {ends[0], ends[1]}]
    if not parts:
        raise SpiceError(f"no rppd between {ends[0]} and {ends[1]}")
    deck = "VR ra 0 0.1\n" + copy_devices(parts, "R", {ends[0]: "ra", ends[1]: "0",
                                                        "vss": "0"})
    control = "op\nlet ohms = -0.1 / i(vr)\n" + echo(["ohms"])
    return read_figures(runner.run("resistor", deck, control), ["ohms"])["ohms"]


# ------------------------------------------------------------------------------
# Pair and load devices at their operating points
# ------------------------------------------------------------------------------
def copy_devices(tokens_list, prefix, mapping):
    """Instance lines renamed, their nets mapped, unmapped nets kept."""
    lines = []
    for tokens in tokens_list:
        at = next(k for k, token in enumerate(tokens) if token.lower() in spice.MODELS)
        nets = [mapping.get(token.lower(), token) for token in tokens[1:at]]
        name = tokens[0][0] + prefix + tokens[0][1:]
        lines.append(" ".join([name] + nets + tokens[at:]))
    return "\n".join(lines)


def devices(runner, netlist_text, operating, vdd, index):
    """gm and current of one pair side and of one degenerated load side."""
    body = spice.subcircuit(netlist_text, "tachy_buffer")
    pair = spice.devices(body, "sg13_hv_pmos", ["gate", "inp"])
    load = [t for t in spice.devices(body, "sg13_hv_nmos", [None, "nd"])
            if {t[1].lower(), t[3].lower()} == {"nd", "nsa"}]
    resistor = [t for t in spice.devices(body, "rppd", [])
                if {t[1].lower(), t[2].lower()} == {"nsa", "vss"}]
    if not pair or not load or len(resistor) != 1:
        raise SpiceError(f"pair {len(pair)}, load {len(load)}, "
                         f"degeneration {len(resistor)} instances found")
    level = LEVELS[index]
    point = operating[index]
    deck = "\n".join([
        f"VDD  vdd  0 {vdd}",
        f"VT   tail 0 {point['tail']}",
        f"VG   gp   0 {point['gate']}",
        f"VI   inp  0 {level}",
        copy_devices(pair, "P", {"gate": "gp", "inp": "inp", "ntail": "tail", "vdd": "vdd"}),
        f"VND  nd   0 {point['nd']}",
        "VMA  nd   nda 0",
        "VMB  nd   ndb 0",
        f"VNS  nsb  0 {point['nsa']}",
        copy_devices(load, "A", {"nd": "nda", "nsa": "nsa", "vss": "0"}),
        copy_devices(resistor, "A", {"nsa": "nsa", "vss": "0"}),
        copy_devices(load, "B", {"nd": "ndb", "nsa": "nsb", "vss": "0"}),
    ])
    delta = 1e-3
    control = f"""
dc VI {level - delta} {level + delta * 1.5} {delta}
let pair_current = i(vt)[1]
let pair_gm = -(i(vt)[2] - i(vt)[0]) / {2 * delta}
{echo(["pair_current", "pair_gm"])}
dc VND {point['nd'] - delta} {point['nd'] + delta * 1.5} {delta}
let load_current = i(vma)[1]
let load_gm_degenerated = -(i(vma)[2] - i(vma)[0]) / {2 * delta}
let load_gm = -(i(vmb)[2] - i(vmb)[0]) / {2 * delta}
{echo(["load_current", "load_gm_degenerated", "load_gm"])}
"""
    names = ["pair_current", "pair_gm", "load_current", "load_gm_degenerated", "load_gm"]
    values = read_figures(runner.run(f"devices_{index}", deck, control), names)
    values = {name: abs(value) for name, value in values.items()}
    values["pair_area"] = sum(spice.parameter(t, "w") * spice.parameter(t, "l") for t in pair)
    values["load_area"] = sum(spice.parameter(t, "w") * spice.parameter(t, "l") for t in load)
    values["resistor_area"] = (spice.parameter(resistor[0], "w") *
                               spice.parameter(resistor[0], "l") *
                               (1 + spice.parameter(resistor[0], "b")))
    return values


# ------------------------------------------------------------------------------
# Tree output at every code, and the buffer's DC transfer
# ------------------------------------------------------------------------------
SHIFTERS = f"""
XLS0  d0 dn0 s0 sn0 vdd 0 tachy_levelshift
XLS1  d1 dn1 s1 sn1 vdd 0 tachy_levelshift
XLS2  d2 dn2 s2 sn2 vdd 0 tachy_levelshift
XLS3  d3 dn3 s3 sn3 vdd 0 tachy_levelshift
XLS4  d4 dn4 s4 sn4 vdd 0 tachy_levelshift
XTREE {TAPS} s0 s1 s2 s3 s4 sn0 sn1 sn2 sn3 sn4 vin vdd 0 tachy_tree
"""


def code_levels(runner):
    """Tree output of every code held, one point of a DC sweep of the code a code."""
    # The 0.01 keeps floor() clear of the solver's rounding of the code voltage.
    held = "VCODE code 0 0\n" + "\n".join(
        f"BC{bit}  cs{bit}  0  V = {{vddl}} * (floor(v(code) / {2 ** bit} + 0.01) - "
        f"2 * floor(v(code) / {2 ** (bit + 1)} + 0.01))\n"
        f"BCN{bit} csn{bit} 0  V = {{vddl}} * (1 - floor(v(code) / {2 ** bit} + 0.01) + "
        f"2 * floor(v(code) / {2 ** (bit + 1)} + 0.01))\n"
        f"RD{bit}  cs{bit}  d{bit}  1k\n"
        f"RDN{bit} csn{bit} dn{bit} 1k" for bit in range(5))
    control = ["dc vcode 0 31 1"]
    for code in range(32):
        control += [f"let level_{code} = v(vin)[{code}]", echo([f"level_{code}"])]
    log = runner.run("codes", BIAS + STRING + held + SHIFTERS, "\n".join(control))
    values = read_figures(log, [f"level_{code}" for code in range(32)])
    return np.array([values[f"level_{code}"] for code in range(32)])


def select_timing(runner, levels):
    """Delay from each model edge's code change to the tree output, by edge name."""
    schedule, end = edge_schedule(SELECT_AT_US, [SELECT_HOLD_US] * len(EDGES))
    body = BIAS + STRING + code_sources(schedule) + SHIFTERS
    runner.run("select", body, f"tran 0.1n {end:.4f}u\nwrdata select.txt v(vin)")
    table = read_table(runner.path("select.txt"), 1)
    edges = [(at, levels[before], levels[after])
             for (_, before), (at, after) in zip(schedule[:-1], schedule[1:])]
    return dict(zip(EDGES, select_delays(table, edges)))


def edge_schedule(first_us, holds_us):
    """Codes that make the model's edges in order, as (time in us, code), and the end in us."""
    schedule, time = [(0, next(iter(EDGES.values()))[0])], first_us
    for (start, end, _), hold in zip(EDGES.values(), holds_us):
        if start != schedule[-1][1]:
            raise SpiceError(f"an edge from code {start} follows code {schedule[-1][1]}")
        schedule.append((time, end))
        time += hold
    return schedule, time


def select_delays(table, edges):
    """Time from each code edge to the tree output's first pass of its mid level.

    Each edge is (time in us, level before, level after), and the output must cross within
    the time to the next edge.
    """
    time, vin = table[:, 0], table[:, 1]
    delays = []
    for k, (at, before, after) in enumerate(edges):
        start = at * 1e-6
        end = edges[k + 1][0] * 1e-6 if k + 1 < len(edges) else time[-1]
        inside = np.flatnonzero((time > start) & (time <= end))
        if abs(after - before) < accuracy.LSB / 2 or not len(inside):
            raise SpiceError(f"the edge at {at} us has no step or no points")
        beyond = (vin[inside] - (before + after) / 2) * np.sign(after - before) > 0
        if not beyond.any() or abs(vin[inside[-1]] - after) > accuracy.LSB / 4:
            raise SpiceError(f"the tree output did not make the step at {at} us")
        delays.append(time[inside[np.argmax(beyond)]] - start)
    return delays


def transfer(runner):
    """Unity-gain buffer output over its input, DC, the detector outputs held at idle."""
    body = BIAS + """
VIN   inp   0     0.9
""" + IDLE_PINS + """XBUF  inp out out gate pub vbp db sw df vdd vddo 0 tachy_buffer
XBST  gate pub vbp vbpc vbnc db sw df vdd 0 tachy_boost
.include bench/line.sp
XLINE out far tachy_line
"""
    runner.run("transfer", body, "dc VIN 0.15 1.6551 0.005\nwrdata transfer.txt v(far)")
    return read_table(runner.path("transfer.txt"), 1)


# ------------------------------------------------------------------------------
# Output noise at mid-scale through string and tree
# ------------------------------------------------------------------------------
def noise(runner, code=15):
    """Far-end noise density with one code held, each device's part kept."""
    body = SOURCES + STRING.replace("1.6012", "dc 1.6012 ac 1") + """
.include netlist/tachy_channel.sp
.include bench/line.sp
""" + "\n".join(
        f"VD{bit} d{bit} 0 {{vddl * {(code >> bit) & 1}}}\n"
        f"VDN{bit} dn{bit} 0 {{vddl * {1 - ((code >> bit) & 1)}}}" for bit in range(5)) + f"""
XDUT  vdd vddo 0 ibias d0 d1 d2 d3 d4 dn0 dn1 dn2 dn3 dn4
+     {TAPS} out tachy_channel
XLINE out far tachy_line
"""
    # a summary count of 1 keeps every device's density in the plot
    control = """
noise v(far) vrefh dec 20 10 100meg 1
setplot noise1
write noise.raw all
"""
    runner.run("noise", body, control)
    names, _, values = read_raw(runner.path("noise.raw"))
    return names, values


# ------------------------------------------------------------------------------
# Transistor steps of the whole channel
# ------------------------------------------------------------------------------
STEP_COLUMNS = ("vin", "out", "far", "gate", "pub", "sw", "pullup", "df")


def transistor_steps(runner):
    """The model's edges in one transient, each edge's table from its code edge."""
    schedule, end = edge_schedule(STEP_AT_US, [hold for _, _, hold in EDGES.values()])
    body = SOURCES + STRING + code_sources(schedule) + f"""
.include netlist/tachy_channel.sp
.include bench/line.sp
XDUT  vdd vddo 0 ibias d0 d1 d2 d3 d4 dn0 dn1 dn2 dn3 dn4
+     {TAPS} out tachy_channel
XLINE out far tachy_line
""" + IDLE_START.replace("v(", "v(xdut.")
    control = f"""
save far out v(xdut.vin) v(xdut.gate) v(xdut.pub) v(xdut.sw) v(xdut.df) vddo#branch
tran 5n {end:.4f}u
wrdata step.txt v(xdut.vin) v(out) v(far) v(xdut.gate) v(xdut.pub) v(xdut.sw) i(vddo) v(xdut.df)
"""
    runner.run("step", body, control)
    table = read_table(runner.path("step.txt"), len(STEP_COLUMNS))
    table[:, 1 + STEP_COLUMNS.index("pullup")] *= -1
    return edge_windows(table, [at for at, _ in schedule[1:]] + [end])


def edge_windows(table, times_us):
    """Rows of a transient from each edge to the next, time counted from the edge.

    times_us holds every edge and then the end of the last hold. Each window starts at the
    edge before (or at the start) and ends at its own hold's end, whose last point is the
    final level.
    """
    time = table[:, 0]
    windows = []
    for k, at in enumerate(times_us[:-1]):
        begin = times_us[k - 1] * 1e-6 if k else time[0]
        finish = times_us[k + 1] * 1e-6
        inside = (time >= begin) & (time <= finish * (1 + 1e-9))
        if time[-1] < finish * (1 - 1e-9) or not np.any(inside & (time > at * 1e-6)):
            raise SpiceError(f"the transient does not cover the hold after {at} us")
        window = table[inside].copy()
        window[:, 0] -= at * 1e-6
        windows.append(window)
    return dict(zip(EDGES, windows))
