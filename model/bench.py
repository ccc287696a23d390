# ==============================================================================
# bench.py  model bench: block runs, error budget, step agreement
# ==============================================================================
import csv
import json
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from model import accuracy, blocks, settling, spice
from model.spice import ROOT, SpiceError

NOISE_CODE = 15


def line_sections():
    """Series resistors and shunt capacitors of the bench's data line."""
    body = spice.subcircuit((ROOT / "bench" / "line.sp").read_text(), "tachy_line")
    resistors = [spice.number(t[3]) for t in body if t[0].upper().startswith("R")]
    capacitors = [spice.number(t[3]) for t in body if t[0].upper().startswith("C")]
    if not resistors or len(resistors) != len(capacitors):
        raise SpiceError("the line is not a ladder of R and C sections")
    return resistors, capacitors


def string_segment_area(text):
    """Mean drawn area of the string's rppd segments."""
    body = spice.subcircuit(text, "tachy_string")
    areas = [spice.parameter(t, "w") * spice.parameter(t, "l") for t in
             spice.devices(body, "rppd", [])]
    if len(areas) != accuracy.CODES - 1:
        raise SpiceError(f"{len(areas)} string segments, not {accuracy.CODES - 1}")
    return float(np.mean(areas))


def netlist_kind(text):
    """Whether the buffer in the netlist is the schematic or an extraction."""
    body = spice.subcircuit(text, "tachy_buffer")
    return "schematic" if any(t[0].upper() == "XMPA1" for t in body) else "extracted"


def parameters(runner, text, vdd, operating, levels):
    """Everything the settling model takes, from the block runs, and each edge's own part."""
    select_delay = blocks.select_timing(runner, levels)
    miller = blocks.miller_capacitor(runner, text)
    capacitance = blocks.capacitances(runner, operating[-1], miller)
    boost = blocks.boost_ramp(runner, operating[0]["gate"], vdd)
    fall = blocks.fall_ramp(runner, operating[-1]["gate"], vdd)
    first = blocks.first_stage(runner, vdd, [levels[end] for _, end, _ in blocks.EDGES.values()])
    resistors, capacitors = line_sections()
    model = {
        "second": blocks.second_stage(runner, vdd),
        "floor": blocks.floor_current(runner, vdd),
        "grid_inn": blocks.GRID_INN, "grid_gate": blocks.GRID_GATE,
        "grid_out": blocks.GRID_OUT, "grid_second_gate": blocks.GRID_SECOND_GATE,
        "rz": blocks.resistance(runner, text, ("gate", "nz")),
        "c_gate": capacitance["gate"], "c_miller": miller, "c_out": capacitance["out"],
        "line_r": resistors, "line_c": capacitors,
        **boost, **fall,
    }
    edges = {name: {"first": tables, "start": start_point(operating, levels[begin]),
                    "select_delay": select_delay[name]}
             for (name, (begin, _, _)), tables in zip(blocks.EDGES.items(), first)}
    return model, edges


def start_point(operating, level):
    """The operating point at the level a step starts from."""
    nearest = int(np.argmin(np.abs(np.asarray(blocks.LEVELS) - level)))
    if abs(blocks.LEVELS[nearest] - level) > 0.01:
        raise SpiceError(f"no operating point at {level:.3f} V to start a step from")
    return operating[nearest]


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


# ------------------------------------------------------------------------------
# Parts of the bench
# ------------------------------------------------------------------------------
def error_part(runner, text, vdd, operating, levels):
    """Far-end level, offset and string sigma of every code, the error budget and the noise."""
    mismatch = accuracy.kit_mismatch()
    sigmas = [accuracy.offset_sigma(blocks.devices(runner, text, operating, vdd, k), mismatch)
              for k in range(len(blocks.LEVELS))]
    far = accuracy.far_levels(levels, blocks.transfer(runner))
    offset_mv = np.interp(far, blocks.LEVELS, sigmas) * 1e3
    string_mv = accuracy.string_sigma(string_segment_area(text)) * 1e3
    linear = accuracy.linearity(far)
    error_mv, worst_code = accuracy.error_budget(linear["error_mv"], np.hypot(offset_mv,
                                                                               string_mv))
    names, values = blocks.noise(runner, NOISE_CODE)
    return {"tree": levels, "far": far, "sigmas": sigmas, "offset_mv": offset_mv,
            "string_mv": string_mv, "linear": linear, "error_mv": error_mv,
            "worst_code": worst_code, "noise": accuracy.noise_parts(names, values, NOISE_CODE),
            "deviation": accuracy.column(sigmas[1] * 1e3)}


def settling_part(runner, text, vdd, operating, levels):
    """Model and transistor settling of each edge, and the model's parameters."""
    model, edges = parameters(runner, text, vdd, operating, levels)
    steps = blocks.transistor_steps(runner)
    settled = {}
    for name, (_, _, hold) in blocks.EDGES.items():
        predicted, wave = settling.step_time({**model, **edges[name]}, hold * 1e-6)
        table = steps[name]
        measured = settling.settle_time(table[:, 0], table[:, 3], table[-1, 3])
        settled[name] = {"model": predicted, "transistor": measured, "wave": wave,
                         "table": table,
                         "agreement": abs(predicted - measured) / measured * 100}
    return model, edges, settled


# ------------------------------------------------------------------------------
# Records and figures
# ------------------------------------------------------------------------------
def error_records(folder, errors):
    """Linearity and column records of the corner, and their summary entries."""
    linear, far = errors["linear"], errors["far"]
    write_csv(folder / "linearity.csv",
              ["code", "tree_v", "far_v", "ideal_v", "error_mv", "offset_sigma_mv",
               "string_sigma_mv", "inl_lsb", "dnl_lsb"],
              [[code, f"{errors['tree'][code]:.6f}", f"{far[code]:.6f}",
                f"{accuracy.ideal(code):.6f}", f"{linear['error_mv'][code]:.3f}",
                f"{errors['offset_mv'][code]:.3f}", f"{errors['string_mv'][code]:.3f}",
                f"{linear['inl_lsb'][code]:.4f}",
                f"{linear['dnl_lsb'][code]:.4f}"] for code in range(accuracy.CODES)])
    write_csv(folder / "column.csv", ["channel", "deviation_mv"],
              [[k, f"{value:.4f}"] for k, value in enumerate(errors["deviation"])])
    noise = errors["noise"]
    return {"error_mv": errors["error_mv"], "worst_code": errors["worst_code"],
            "offset_sigma_mv": [s * 1e3 for s in errors["sigmas"]],
            "levels_v": list(blocks.LEVELS),
            "noise_uv": noise["total"] * 1e6, "tree_noise_uv": noise["tree"] * 1e6,
            "string_noise_uv": noise["string"] * 1e6, "noise_band_hz": list(noise["band"])}


def settling_records(folder, model, edges, settled):
    """Each edge's model and transistor waves, and their summary entries."""
    grid = np.arange(0, 12e-6, 10e-9)
    for name, edge in settled.items():
        wave, table = edge["wave"], edge["table"]
        write_csv(folder / f"{name}.csv", ["time_us", "model_far_v", "transistor_far_v",
                                           "model_gate_v", "transistor_gate_v", "model_pub_v",
                                           "transistor_pub_v"],
                  [[f"{t * 1e6:.3f}", f"{a:.5f}", f"{b:.5f}", f"{c:.5f}", f"{d:.5f}",
                    f"{e:.5f}", f"{f:.5f}"] for t, a, b, c, d, e, f in zip(
                      grid, np.interp(grid, wave["time"], wave["far"]),
                      np.interp(grid, table[:, 0], table[:, 3]),
                      np.interp(grid, wave["time"], wave["gate"]),
                      np.interp(grid, table[:, 0], table[:, 4]),
                      np.interp(grid, wave["time"], wave["pub"]),
                      np.interp(grid, table[:, 0], table[:, 5]))])
    rise, fall, half = settled["rise"], settled["fall"], settled["half_rise"]
    return {
        "model_rise_us": rise["model"] * 1e6, "transistor_rise_us": rise["transistor"] * 1e6,
        "rise_agreement_pct": rise["agreement"],
        "model_fall_us": fall["model"] * 1e6, "transistor_fall_us": fall["transistor"] * 1e6,
        "fall_agreement_pct": fall["agreement"],
        "model_half_rise_us": half["model"] * 1e6,
        "transistor_half_rise_us": half["transistor"] * 1e6,
        "half_rise_agreement_pct": half["agreement"],
        "boost_openings": rise["wave"]["openings"],
        "model_fall_trips": fall["wave"]["fall_trips"],
        "parameters": {key: float(value) for key, value in {**model, **edges["rise"]}.items()
                       if np.isscalar(value)},
        "select_delay": {name: edge["select_delay"] for name, edge in edges.items()},
    }


def error_figures(errors):
    linear = errors["linear"]
    return [f"offset_sigma_mv = {errors['sigmas'][1] * 1e3:.3f}",
            f"worst_code = {errors['worst_code']}",
            f"inl_lsb = {np.max(np.abs(linear['inl_lsb'])):.4f}",
            f"dnl_lsb = {np.max(np.abs(linear['dnl_lsb'])):.4f}",
            f"noise_uv = {errors['noise']['total'] * 1e6:.2f}"]


def settling_figures(settled):
    rise, fall, half = settled["rise"], settled["fall"], settled["half_rise"]
    return [f"model_boost_openings = {rise['wave']['openings']}",
            f"fall_agreement_pct = {fall['agreement']:.2f}",
            f"model_fall_us = {fall['model'] * 1e6:.3f}",
            f"transistor_fall_us = {fall['transistor'] * 1e6:.3f}",
            f"half_rise_agreement_pct = {half['agreement']:.2f}",
            f"model_half_rise_us = {half['model'] * 1e6:.3f}",
            f"transistor_half_rise_us = {half['transistor'] * 1e6:.3f}"]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
# parts of the bench by command-line word; no word runs the whole bench
PARTS = {"accuracy": "operating points, code levels, offset, transfer, noise, error budget"}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) > 1 or (arguments and arguments[0] not in PARTS):
        print(f"model: unknown part {' '.join(arguments)}; parts are {', '.join(PARTS)}",
              file=sys.stderr)
        return 2
    whole = not arguments
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: no sign-off setting {error}", file=sys.stderr)
        return 2
    try:
        runner = spice.Runner(folder, header, netlist)
        text = Path(netlist).read_text()
        kind = netlist_kind(text)
        operating = blocks.operating_points(runner)
        levels = blocks.code_levels(runner)
        if whole:
            model, edges, settled = settling_part(runner, text, vdd, operating, levels)
        errors = error_part(runner, text, vdd, operating, levels)
    except (SpiceError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # records of this corner in the run folder, and those of the whole bench under build/model
    summary = {"corner": corner, "netlist": kind, "run": str(folder),
               "part": "whole" if whole else arguments[0], **error_records(folder, errors)}
    if whole:
        summary.update(settling_records(folder, model, edges, settled))
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    if whole:
        record = ROOT / "build" / "model" / corner
        record.mkdir(parents=True, exist_ok=True)
        for name in ["linearity.csv", "column.csv", "summary.json"] + [f"{name}.csv"
                                                                      for name in settled]:
            shutil.copy(folder / name, record / name)

    print(f"error_mv = {errors['error_mv']:.3f}")
    if whole:
        rise = settled["rise"]
        print(f"rise_agreement_pct = {rise['agreement']:.2f}")
        print(f"model_rise_us = {rise['model'] * 1e6:.3f}")
        print(f"transistor_rise_us = {rise['transistor'] * 1e6:.3f}")
    for line in error_figures(errors) + (settling_figures(settled) if whole else []):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
