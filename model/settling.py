# ==============================================================================
# settling.py  rising step of the buffer, boost and line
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
    GATE:  C_G dV_G/dt = -I_1(V_INN, V_G, boosted) + I_F(V_G, boosted) - I_Z
    Cc:    C_C dV_C/dt = I_Z,   I_Z = (V_G - V_OUT - V_C) / R_Z
    OUT:   C_O dV_O/dt = I_PU(V_PUB, V_O) - I_N(V_G, V_O) + I_Z - (V_O - V_1) / R_1
    PUB:   held at VBP through the switch, or, once the switch's edge has kicked it,
           moved by k_C dV_G/dt + k_D dV_O/dt while the switch is open, less the
           bleed once its stack has run down
    The switch opens a delay after GATE falls below the detector's trip level and
    closes a delay after GATE rises above its release level; the slew tail, the
    degeneration bypass and the GATE floor I_F follow the switch.
    """

    def __init__(self, parameters):
        p = parameters
        self.p = p
        first = p["first"]
        self.first_idle = RegularGridInterpolator(
            (p["grid_gate"], p["grid_inn"]), first["idle"], bounds_error=False, fill_value=None)
        self.first_boosted = RegularGridInterpolator(
            (p["grid_gate"], p["grid_inn"]), first["boosted"], bounds_error=False,
            fill_value=None)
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

    def derivative(self, time, state, boosted, opened=0.0):
        p = self.p
        gate, miller, out = state[0], state[1], state[2]
        line = state[3:3 + self.sections]
        pub = state[-1]

        gate_clamped = min(max(gate, p["grid_gate"][0]), p["grid_gate"][-1])
        inn = min(max(out, p["grid_inn"][0]), p["grid_inn"][-1])
        table = self.first_boosted if boosted else self.first_idle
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

    def step(self, duration):
        """Far end after the input steps from code 0 to code 31 at t = 0."""
        p = self.p
        start = p["start"]
        state = np.concatenate(([start["gate"], start["gate"] - start["out"], start["out"]],
                                np.full(self.sections, start["out"]), [p["vbp"]]))
        time = p["select_delay"]
        boosted = False
        times, states, switch = [np.array([0.0])], [state[:, None]], [np.array([0.0])]
        changes = 0

        opened = 0.0

        def integrate(start, stop, state, boosted, event=None):
            solution = solve_ivp(self.derivative, (start, stop), state, method="LSODA",
                                 args=(boosted, opened), events=event, max_step=20e-9,
                                 rtol=1e-6, atol=1e-9)
            if solution.status < 0:
                raise SpiceError(f"the settling model failed: {solution.message}")
            times.append(solution.t)
            states.append(solution.y)
            switch.append(np.full(solution.t.size, 1.0 if boosted else 0.0))
            return solution

        while time < duration:
            # the detector trips on GATE falling past its level and releases on GATE
            # rising past its own; the switch follows each after its delay
            level, direction = ((p["release_gate"], 1) if boosted else (p["trip_gate"], -1))

            def crossing(t, y, boosted, opened):
                return y[0] - level
            crossing.direction = direction
            crossing.terminal = True
            solution = integrate(time, duration, state, boosted, crossing)
            time, state = solution.t[-1], solution.y[:, -1]
            if solution.status != 1:
                break
            delay = p["delay_close"] if boosted else p["delay_open"]
            stop = min(time + delay, duration)
            if stop > time:
                solution = integrate(time, stop, state, boosted)
                time, state = solution.t[-1], solution.y[:, -1]
            boosted = not boosted
            if boosted:
                state = state.copy()
                state[-1] += p["kick"]
                opened = time
            changes += 1
            if changes > 50:
                raise SpiceError("the boost switched more than 50 times")
        time = np.concatenate(times)
        states = np.concatenate(states, axis=1)
        switch = np.concatenate(switch)
        order = np.argsort(time, kind="stable")
        time, states, switch = time[order], states[:, order], switch[order]
        keep = np.concatenate(([True], np.diff(time) > 0))
        return {"time": time[keep], "gate": states[0, keep], "out": states[2, keep],
                "far": states[2 + self.sections, keep], "pub": states[-1, keep],
                "switch": switch[keep], "openings": (changes + 1) // 2}


def rise_time(parameters, duration=45e-6):
    """Model rising settling time from the code edge, and its waveform."""
    model = Buffer(parameters)
    wave = model.step(duration)
    final = wave["far"][-1]
    # the input reaches the buffer after the select delay; hold the start before it
    return settle_time(wave["time"], wave["far"], final), wave
