# ==============================================================================
# plot_model.py  model figures: rise, linearity, column histogram
# ==============================================================================
import csv
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLOURS = ["black", "tab:blue", "tab:red", "tab:green", "tab:orange", "tab:purple"]


class RecordError(Exception):
    pass


def table(path):
    """Columns of a model CSV by name, as float arrays."""
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    with open(path) as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2:
        raise RecordError(f"{path}: no rows")
    try:
        values = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError as error:
        raise RecordError(f"{path}: {error}")
    if values.shape[1] != len(rows[0]):
        raise RecordError(f"{path}: rows do not match the header")
    return {name: values[:, k] for k, name in enumerate(rows[0])}


def records(folder, corners):
    """Every corner's summary and tables from build/model."""
    found = {}
    for corner in corners:
        base = Path(folder) / corner
        summary = base / "summary.json"
        if not summary.is_file():
            raise RecordError(f"{summary}: missing")
        found[corner] = {"summary": json.loads(summary.read_text()),
                         "rise": table(base / "rise.csv"),
                         "linearity": table(base / "linearity.csv"),
                         "column": table(base / "column.csv")}
    return found


def source(found):
    kinds = sorted({record["summary"]["netlist"] for record in found.values()})
    return " and ".join(kinds)


def plot_rise(found, target):
    figure, axis = plt.subplots(figsize=(8, 3.6), dpi=100)
    for colour, (corner, record) in zip(COLOURS, found.items()):
        rise, summary = record["rise"], record["summary"]
        label = (f"{corner}: model {summary['model_rise_us']:.2f} us, transistors "
                 f"{summary['transistor_rise_us']:.2f} us")
        axis.plot(rise["time_us"], rise["transistor_far_v"], color=colour,
                  linewidth=1.0, label=label)
        axis.plot(rise["time_us"], rise["model_far_v"], color=colour,
                  linewidth=1.0, linestyle="--")
    axis.set_xlim(0, 6)
    axis.set_xlabel("time from the code edge (us)")
    axis.set_ylabel("far end (V)")
    axis.set_title(f"Rising step, transistors ({source(found)} buffer and boost, solid) "
                   "against the model (dashed), bench model", fontsize=9)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(target)


def plot_linearity(found, target):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.4), dpi=100, sharex=True)
    worst_inl = 0.0
    for colour, (corner, record) in zip(COLOURS, found.items()):
        line = record["linearity"]
        sigma = np.hypot(line["offset_sigma_mv"], line["string_sigma_mv"])
        top.plot(line["code"], line["error_mv"], marker=".", color=colour,
                 linewidth=0.8, label=corner)
        bottom.plot(line["code"], np.abs(line["error_mv"]) + 3 * sigma, marker=".",
                    color=colour, linewidth=0.8)
        worst_inl = max(worst_inl, np.max(np.abs(line["inl_lsb"])),
                        np.max(np.abs(line["dnl_lsb"])))
    bottom.axhline(22.6, color="0.5", linewidth=0.8, linestyle="--")
    bottom.set_ylim(0, 25)
    top.set_ylabel("error from ideal (mV)")
    bottom.set_ylabel("|error| + 3 sigma (mV)")
    bottom.set_xlabel(f"code (INL and DNL within {worst_inl:.4f} LSB, limit dashed)")
    top.legend(fontsize=7, ncol=5)
    top.set_title(f"Far-end levels of all codes, model from the block runs of bench model "
                  f"({source(found)} buffer and boost)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def plot_column(found, target):
    figure, axis = plt.subplots(figsize=(8, 3.2), dpi=100)
    edges = np.linspace(-8, 8, 41)
    for colour, (corner, record) in zip(COLOURS, found.items()):
        deviation = record["column"]["deviation_mv"]
        sigma = record["summary"]["offset_sigma_mv"][1]
        axis.hist(deviation, bins=edges, histtype="step", color=colour,
                  label=f"{corner}, sigma {sigma:.2f} mV")
    axis.set_xlabel("deviation from the column mean (mV)")
    axis.set_ylabel("channels of 480")
    axis.set_title("Column deviation at mid-scale, 480 channels, fixed seed (model, "
                   "bench model)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


def main(argv):
    if len(argv) != 4:
        print("usage: plot_model.py CORNERS RECORDS DOC", file=sys.stderr)
        return 2
    corners = [corner for corner in argv[1].split(",") if corner]
    if not corners or len(corners) > len(COLOURS):
        print(f"plot_model.py: {len(corners)} corners", file=sys.stderr)
        return 2
    try:
        found = records(argv[2], corners)
    except (RecordError, KeyError, ValueError) as error:
        print(f"plot_model.py: {error}", file=sys.stderr)
        return 1
    doc = Path(argv[3])
    plot_rise(found, doc / "model_rise.png")
    plot_linearity(found, doc / "linearity.png")
    plot_column(found, doc / "column.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
