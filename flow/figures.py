# ==============================================================================
# figures.py  violations, slacks and flip-flops of a flow run
# ==============================================================================
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "netlist"))
import latch_cells  # noqa: E402

PLATFORM = "ihp-sg13g2"
VARIANT  = "base"
ROOT     = Path(__file__).resolve().parents[1]

SLACK    = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER   = re.compile(r"^Corner: (\S+)\s*$")
KIND     = re.compile(r"^Path Type: (max|min)\s*$")
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", re.S | re.M)
PIN      = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
ASSIGN   = re.compile(r"^\s*assign\s+(\S+)\s*=\s*(\S+)\s*;", re.M)
KEYWORDS = {"module", "input", "output", "wire", "assign", "endmodule", "inout"}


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


def complements(netlist_path, avoided, bits=5):
    """Cells of the final netlist that the flow avoids, and the DN bits that come from Q_N.

    A DN bit counts where it traces through buffers alone to the Q_N of the flip-flop whose
    Q traces the same way to the D bit of the same number.
    """
    text = re.sub(r"//.*", "", Path(netlist_path).read_text())
    drivers, cells = {}, []
    for kind, name, body in INSTANCE.findall(text):
        if kind in KEYWORDS:
            continue
        pins = dict(PIN.findall(body))
        if not pins:
            raise ValueError(f"{netlist_path}: instance {name} of {kind} has no pins")
        cells.append(kind)
        for pin, net in pins.items():
            if pin in ("Q", "Q_N", "X", "Y"):
                drivers[net] = (kind, name, pin, pins)
    for target, source in ASSIGN.findall(text):
        drivers.setdefault(target, ("assign", target, "", {"A": source}))
    if not cells:
        raise ValueError(f"{netlist_path}: no cell instances")

    def source(net):
        for _ in range(64):
            if net not in drivers:
                raise ValueError(f"{netlist_path}: nothing drives {net}")
            kind, name, pin, pins = drivers[net]
            if kind == "assign" or (kind.startswith("sg13g2_buf_") and pin == "X"):
                net = pins["A"]
                continue
            return kind, name, pin
        raise ValueError(f"{netlist_path}: a buffer loop drives {net}")

    found = 0
    for bit in range(bits):
        true, complement = source(f"D[{bit}]"), source(f"DN[{bit}]")
        if true[2] == "Q" and complement[2] == "Q_N" and true[1] == complement[1]:
            found += 1
    return sum(1 for kind in cells if kind in avoided), found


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
    results = work / "results" / PLATFORM / design / VARIANT

    try:
        violations = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
        setup = worst_slack(reports / "6_setup_slow.rpt", "slow", "max")
        hold = worst_slack(reports / "6_hold_fast.rpt", "fast", "min")
        avoided = latch_cells.avoided_cells((ROOT / latch_cells.FLOW_CONFIG).read_text())
        used, from_q_n = complements(results / "6_final.v", avoided)
    except (OSError, UnicodeDecodeError, ValueError, latch_cells.NetlistError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"avoided_cells = {used}")
    print(f"dn_from_q_n = {from_q_n}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
