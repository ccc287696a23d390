# ==============================================================================
# settling.py  steps of the buffer, boost and line
# ==============================================================================
import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator

from model.spice import SpiceError

BAND = 0.02


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def settle_time(time, signal, final, band=BAND):
    """Time after t = 0 at which the signal last leaves the band around its final level."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2 or not np.all(np.diff(time) > 0):
        raise ValueError("time must rise and match the signal")
    if not np.all(np.isfinite(signal)):
        raise ValueError("signal is not finite")
    after = time >= 0
    outside = np.flatnonzero(after & (np.abs(signal - final) > band))
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise ValueError("the signal has not settled by the end")
    # interpolate the exit between the last point outside and the next one inside
    error_out = abs(signal[last] - final) - band
    error_in = abs(signal[last + 1] - final) - band
    share = error_out / (error_out - error_in)
    return time[last] + share * (time[last + 1] - time[last])


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
class Buffer:
    """Node equations of the two-stage buffer, its boost and the data line.

    States: GATE, the voltage across Cc, OUT, the line nodes, PUB.
    GATE:  C_G dV_G/dt = -I_1(V_INN, V_G, state) + I_F(V_G, boosted) - I_Z
    Cc:    C_C dV_C/dt = I_Z,   I_Z = (V_G - V_OUT - V_C) / R_Z
    OUT:   C_O dV_O/dt = I_PU(V_PUB, V_O) - I_N(V_G, V_O) + I_Z - (V_O - V_1) / R_1
    PUB:   held at VBP through the switch, or, once the switch's edge has kicked it,
           moved by k_C dV_G/dt + k_D dV_O/dt while the switch is open, less the
           bleed once its stack has run down
    The switch opens a delay after GATE falls below the rise detector's trip level and
    closes a delay after GATE rises above its release level; the slew tail, the
    degeneration bypass and the GATE floor I_F follow the switch. The fall detector
    trips a delay after GATE rises above its own trip level and releases a delay after
    GATE falls below its release level; while it is tripped and the switch is closed,
    I_1 is the first stage with the slew tail alone.
    """

    def __init__(self, parameters):
        p = parameters
        self.p = p
        self.first = {state: RegularGridInterpolator(
            (p["grid_gate"], p["grid_inn"]), table, bounds_error=False, fill_value=None)
            for state, table in p["first"].items()}
        self.sink = RegularGridInterpolator(
            (p["grid_out"], p["grid_second_gate"]), p["second"]["sink"], bounds_error=False,
            fill_value=None)
        self.pullup = RegularGridInterpolator(
            (p["grid_out"], p["second"]["pub_grid"]), p["second"]["pullup"],
            bounds_error=False, fill_value=None)
        self.floor = (np.asarray(p["grid_gate"], dtype=float),
                      np.asarray(p["floor"], dtype=float))
        self.line_r = np.asarray(p["line_r"], dtype=float)
        self.line_c = np.asarray(p["line_c"], dtype=float)
        self.sections = len(self.line_r)

    def derivative(self, time, state, boosted, falling=False, opened=0.0):
        p = self.p
        gate, miller, out = state[0], state[1], state[2]
        line = state[3:3 + self.sections]
        pub = state[-1]

        gate_clamped = min(max(gate, p["grid_gate"][0]), p["grid_gate"][-1])
        inn = min(max(out, p["grid_inn"][0]), p["grid_inn"][-1])
        table = self.first["boosted" if boosted else "fall" if falling else "idle"]
        first = float(table((gate_clamped, inn)))
        zero = (gate - out - miller) / p["rz"]
        sink = float(self.sink((min(max(out, 0.1), 1.8), min(max(gate, 0.0), 1.2))))
        pull = float(self.pullup((min(max(out, 0.1), 1.8),
                                  min(max(pub, p["second"]["pub_grid"][0]),
                                      p["second"]["pub_grid"][-1]))))

        floor = float(np.interp(gate, *self.floor)) if boosted else 0.0
        d_gate = (-first + floor - zero) / p["c_gate"]
        d_miller = zero / p["c_miller"]
        nodes = np.concatenate(([out], line))
        currents = (nodes[:-1] - nodes[1:]) / self.line_r
        d_out = (pull - sink + zero - currents[0]) / p["c_out"]
        into = currents - np.append(currents[1:], 0.0)
        d_line = into / self.line_c
        if boosted:
            bleed = p["bleed"] if time - opened >= p["bleed_onset"] else 0.0
            d_pub = p["coupling"] * d_gate + p["drain_coupling"] * d_out - bleed
        else:
            d_pub = (p["vbp"] - pub) / p["settle"]
        return np.concatenate(([d_gate, d_miller, d_out], d_line, [d_pub]))

    def threshold(self, detector, tripped):
        """GATE level, direction and delay of a detector's next change."""
        p = self.p
        if detector == "switch":
            return ((p["release_gate"], 1, p["delay_close"]) if tripped else
                    (p["trip_gate"], -1, p["delay_open"]))
        return ((p["fall_release_gate"], -1, p["fall_delay_release"]) if tripped else
                (p["fall_trip_gate"], 1, p["fall_delay_trip"]))

    def step(self, duration):
        """Far end after the input steps from the start's level at t = 0.

        The first-stage tables are those of the input after the step, and the start is
        the operating point before it.
        """
        p = self.p
        start = p["start"]
        state = np.concatenate(([start["gate"], start["gate"] - start["out"], start["out"]],
                                np.full(self.sections, start["out"]), [p["vbp"]]))
        time = p["select_delay"]
        tripped = {"switch": False, "fall": False}
        pending = {}
        times, states = [np.array([0.0])], [state[:, None]]
        switch, falling = [np.array([0.0])], [np.array([0.0])]
        counts = {"switch": 0, "fall": 0}
        changes = 0

        opened = 0.0

        def integrate(start, stop, state, events):
            solution = solve_ivp(self.derivative, (start, stop), state, method="LSODA",
                                 args=(tripped["switch"], tripped["fall"], opened),
                                 events=events, max_step=20e-9, rtol=1e-6, atol=1e-9)
            if solution.status < 0:
                raise SpiceError(f"the settling model failed: {solution.message}")
            times.append(solution.t)
            states.append(solution.y)
            switch.append(np.full(solution.t.size, 1.0 if tripped["switch"] else 0.0))
            falling.append(np.full(solution.t.size, 1.0 if tripped["fall"] else 0.0))
            return solution

        def crossing(detector):
            level, direction, _ = self.threshold(detector, tripped[detector])

            def event(t, y, *args):
                return y[0] - level
            event.direction = direction
            event.terminal = True
            return event

        while time < duration:
            # each detector changes a delay after GATE passes its level; a detector
            # whose change is due waits for it and watches nothing meanwhile
            watched = [name for name in tripped if name not in pending]
            stop = min([duration] + list(pending.values()))
            if stop > time:
                solution = integrate(time, stop, state, [crossing(name) for name in watched])
                time, state = solution.t[-1], solution.y[:, -1]
                if solution.status == 1:
                    fired = next(name for name, found in zip(watched, solution.t_events)
                                 if len(found))
                    pending[fired] = time + self.threshold(fired, tripped[fired])[2]
                    continue
            due = [name for name, at in pending.items() if at <= time]
            if not due:
                break
            for name in due:
                del pending[name]
                tripped[name] = not tripped[name]
                counts[name] += tripped[name]
                if name == "switch" and tripped[name]:
                    state = state.copy()
                    state[-1] += p["kick"]
                    opened = time
                # GATE already past the new level changes the detector back after its delay
                level, direction, delay = self.threshold(name, tripped[name])
                if (state[0] - level) * direction > 0:
                    pending[name] = time + delay
            changes += 1
            if changes > 100:
                raise SpiceError("the detectors changed more than 100 times")
        time = np.concatenate(times)
        states = np.concatenate(states, axis=1)
        switch, falling = np.concatenate(switch), np.concatenate(falling)
        order = np.argsort(time, kind="stable")
        time, states = time[order], states[:, order]
        switch, falling = switch[order], falling[order]
        keep = np.concatenate(([True], np.diff(time) > 0))
        return {"time": time[keep], "gate": states[0, keep], "out": states[2, keep],
                "far": states[2 + self.sections, keep], "pub": states[-1, keep],
                "switch": switch[keep], "fall": falling[keep], "openings": counts["switch"],
                "fall_trips": counts["fall"]}


def step_time(parameters, duration=45e-6):
    """Model settling time of one step from the code edge, and its waveform."""
    model = Buffer(parameters)
    wave = model.step(duration)
    final = wave["far"][-1]
    # the input reaches the buffer after the select delay; hold the start before it
    return settle_time(wave["time"], wave["far"], final), wave
