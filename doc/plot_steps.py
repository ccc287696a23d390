# ==============================================================================
# plot_steps.py  far-end rise and fall per corner, with and without the boost
# ==============================================================================
import sys
from pathlib import Path

import matplotlib
import numpy as np
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import stress  # noqa: E402
from boost_off import RunError, corner_list  # noqa: E402

# code edge and final level of each step in bench/step.sp, as the bench measures them
EDGES    = {
    # edge    code edge  final level
    "rise":   (5e-6,     49.9e-6),
    "fall":   (50e-6,    94.9e-6),
}
SHOWN    = 20e-6    # time shown after the edge
BAND     = 0.02
RUNS     = {"on": "with the boost", "off": "boost held off"}
TITLE    = "make boost-off, schematic, step bench"


class StepError(Exception):
    pass


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------
def step(path, edge):
    """Time from the code edge in us, far-end volts and the final level of one edge of a run."""
    start, final_at = EDGES[edge]
    try:
        names, _, values = stress.read_raw(path)
    except OSError as error:
        raise StepError(f"{path}: {error.strerror or error}")
    except stress.RawError as error:
        raise StepError(str(error))
    if names[0] != "time":
        raise StepError(f"{path}: first vector is {names[0]}, not time")
    if "v(far)" not in names:
        raise StepError(f"{path}: no v(far)")
    time = values[:, 0]
    far = values[:, names.index("v(far)")]
    if time[-1] < final_at:
        raise StepError(f"{path}: ends at {time[-1]:.4g} s, before the final level of the {edge}")
    final = float(np.interp(final_at, time, far))
    shown = (time >= start - 1e-6) & (time <= start + SHOWN)
    return (time[shown] - start) * 1e6, far[shown], final


def rise(path):
    return step(path, "rise")


def fall(path):
    return step(path, "fall")


def steps(corners, boost_dir, off_dir):
    """Both edges of every corner in both runs, keyed by (corner, run, edge)."""
    folders = {"on": Path(boost_dir), "off": Path(off_dir)}
    found, errors = {}, []
    for corner in corners:
        for run, folder in folders.items():
            for edge in EDGES:
                try:
                    found[corner, run, edge] = step(folder / "spec" / "step" / corner / "step.raw", edge)
                except StepError as error:
                    errors.append(str(error))
    if errors:
        raise StepError("; ".join(errors))
    return found


def band(finals):
    """Lowest and highest edge of the 20 mV bands around the final levels."""
    return min(finals) - BAND, max(finals) + BAND


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------
def draw(corners, found, target):
    figure, axes = plt.subplots(2, 2, figsize=(8, 7), dpi=100)
    colours = plt.get_cmap("tab10").colors
    styles = {"on": "-", "off": "--"}

    for (whole, near), edge in zip(axes, EDGES):
        low, high = band([found[key][2] for key in found if key[2] == edge])
        whole.axhspan(low, high, color="0.88", zorder=0)
        near.axhspan(-BAND * 1e3, BAND * 1e3, color="0.88", zorder=0)

        for colour, corner in zip(colours, corners):
            for run in RUNS:
                time, far, final = found[corner, run, edge]
                label = corner if run == "on" else None
                whole.plot(time, far, styles[run], color=colour, linewidth=0.9, label=label)
                near.plot(time, (far - final) * 1e3, styles[run], color=colour, linewidth=0.9)

        whole.set_xlim(-1, SHOWN * 1e6)
        whole.set_xlabel(f"time from the code edge of the {edge} (us)")
        whole.set_ylabel("far end (V)")
        whole.legend(loc="lower right" if edge == "rise" else "upper right", fontsize=8)

        near.set_xlim(0, SHOWN * 1e6)
        near.set_ylim(-100, 100)
        near.set_xlabel(f"time from the code edge of the {edge} (us)")
        near.set_ylabel("far end less its final level (mV)")
        handles = [Line2D([], [], color="0.3", linestyle=styles[run], label=text)
                   for run, text in RUNS.items()]
        handles.append(plt.Rectangle((0, 0), 1, 1, color="0.88", label="20 mV band"))
        near.legend(handles=handles, loc="lower right" if edge == "rise" else "upper right",
                    fontsize=8)

        for axis in (whole, near):
            axis.grid(color="0.93", linewidth=0.6)
    figure.suptitle(f"Steps between 0.2 and 1.6 V at the far end ({TITLE})", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv):
    if len(argv) != 5:
        print("usage: plot_steps.py CORNERS BOOST_RUN OFF_RUN OUT_PNG", file=sys.stderr)
        return 2
    try:
        corners = corner_list(argv[1])
        found = steps(corners, argv[2], argv[3])
    except (RunError, StepError) as error:
        print(f"plot_steps.py: {error}", file=sys.stderr)
        return 1
    draw(corners, found, argv[4])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
