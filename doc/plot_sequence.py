# ==============================================================================
# plot_sequence.py  far-end waveform of the code sequence
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import stress  # noqa: E402


def commit():
    """Short commit of the project, marked where the tree differs from it."""
    root = Path(__file__).resolve().parents[1]
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                          text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                            capture_output=True, text=True)
    if head.returncode or status.returncode:
        raise RuntimeError(f"git failed: {(head.stderr + status.stderr).strip()}")
    return head.stdout.strip() + (" with changes" if status.stdout.strip() else "")


def main(folder, target):
    raws = sorted(Path(folder).rglob("sequence.raw"))
    if not raws:
        print(f"plot_sequence.py: no sequence.raw below {folder}", file=sys.stderr)
        return 1
    names, _, values = stress.read_raw(raws[0])
    time = values[:, 0] * 1e6
    figure, axis = plt.subplots(figsize=(8, 3.2), dpi=100)
    axis.plot(time, values[:, names.index("v(far)")], label="far end", linewidth=1.0)
    axis.plot(time, values[:, names.index("v(out)")], label="OUT", linewidth=0.7, alpha=0.7)
    for line in range(round(time[-1] / 30) + 1):
        axis.axvline(30 * line, color="0.85", linewidth=0.6, zorder=0)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    try:
        made_at = commit()
    except (OSError, RuntimeError) as error:
        print(f"plot_sequence.py: {error}", file=sys.stderr)
        return 1
    axis.set_title("Code sequence through the line latch at tt, drawn and extracted buffer and "
                   f"boost\n(bench sequence, commit {made_at})", fontsize=9)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
