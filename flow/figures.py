# ==============================================================================
# figures.py  route violations and worst slacks of a flow run
# ==============================================================================
import json
import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
VARIANT  = "base"

SLACK  = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
KIND   = re.compile(r"^Path Type: (max|min)\s*$")


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def route_violations(metrics_path, drc_path):
    # The route log's metrics repeat the key after each antenna repair, and the
    # last one holds the final count.
    pairs = json.loads(Path(metrics_path).read_text(), object_pairs_hook=list)
    counts = [value for key, value in pairs if key == "detailedroute__route__drc_errors"]
    if not counts:
        raise ValueError(f"{metrics_path}: no detailed-route violation count")
    count = counts[-1]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ValueError(f"{metrics_path}: violation count {count!r} is not a count")

    lines = [line.strip() for line in Path(drc_path).read_text().splitlines() if line.strip()]
    listed = sum(1 for line in lines if line.startswith("violation type:"))
    if lines and not listed:
        raise ValueError(f"{drc_path}: holds no violation record")
    if listed != count:
        raise ValueError(f"{drc_path}: lists {listed} violations, the metrics {count}")
    return count


def worst_slack(report_path, corner, kind):
    slacks = []
    corners = []
    kinds = []
    for line in Path(report_path).read_text().splitlines():
        if match := SLACK.match(line):
            slacks.append(float(match.group(1)))
        elif match := CORNER.match(line):
            corners.append(match.group(1))
        elif match := KIND.match(line):
            kinds.append(match.group(1))

    if not slacks:
        raise ValueError(f"{report_path}: no path with a slack")
    if len(corners) != len(slacks) or set(corners) != {corner}:
        raise ValueError(f"{report_path}: paths are not all at corner {corner}")
    if len(kinds) != len(slacks) or set(kinds) != {kind}:
        raise ValueError(f"{report_path}: paths are not all {kind} paths")
    return min(slacks)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv):
    if len(argv) != 3:
        print("usage: figures.py WORK_HOME DESIGN", file=sys.stderr)
        return 2
    work, design = Path(argv[1]), argv[2]
    logs = work / "logs" / PLATFORM / design / VARIANT
    reports = work / "reports" / PLATFORM / design / VARIANT

    try:
        violations = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
        setup = worst_slack(reports / "6_setup_slow.rpt", "slow", "max")
        hold = worst_slack(reports / "6_hold_fast.rpt", "fast", "min")
    except (OSError, UnicodeDecodeError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
