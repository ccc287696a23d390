# ==============================================================================
# crossings.py  shortest block benches at the corner crossings
# ==============================================================================
import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from printed import number, read_log

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "bench/crossings.toml"
DOC = "doc/crossings.rst"
COMMAND = "make crossings"

# ------------------------------------------------------------------------------
# Benches and crossings
# ------------------------------------------------------------------------------
# bench, blocks it covers, why it is run
BENCHES = [
    ("select",       "level shifters, tree, string",
     "drives every code through all three in one 66 us transient without line settling"),
    ("loop",         "buffer",
     "AC analysis at three output levels, with no transient"),
    ("loop_tripped", "buffer and boost",
     "AC analysis at three output levels with the rise tripped and with the slew tail on"),
    ("hold",         "boost",
     "the only false-boost bench, one 140 us transient"),
    ("idle",         "bias",
     "one 40 us transient at a fixed code"),
    ("step",         "whole channel",
     "the settling rows, one 95 us transient of a full-scale rise and fall"),
]

# Benches whose decks read VDDL. signoff refuses a VDDL move on any other deck.
READS_VDDL = {"select", "hold", "idle", "step"}

# name, corner, temperature, VDD and VDDL moved to (None keeps the corner's)
CROSSINGS = [
    # name                 corner                 temp   vdd    vddl
    ("ss_cold",             "ss_cold",             None,  None,  None),
    ("ss_cold_3v6",         "ss_cold",             None,  "3.6", None),
    ("ff_hot_3v0",          "ff_hot",              None,  "3.0", None),
    ("fs_hot_3v0",          "fs_hot",              None,  "3.0", None),
    ("sf_cold_3v6",         "sf_cold",             None,  "3.6", None),
    ("ff_cold_3v0",         "ff_hot",              "-40", "3.0", "1.08"),
    ("ss_hot_3v0",          "ss_cold",             "105", None,  None),
    ("ff_hot_passive_wcs",  "ff_hot_passive_wcs",  None,  None,  None),
    ("ss_cold_passive_bcs", "ss_cold_passive_bcs", None,  None,  None),
]

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def load_config(path, root=ROOT):
    """Corners and spec rows of a configuration and all that it includes."""
    text = (root / path).read_text()
    data = tomllib.loads(text)
    corners = []
    rows = []
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for include in includes:
        inner_corners, inner_rows = load_config(include, root)
        corners += inner_corners
        rows += inner_rows
    corners += data.get("corner", [])
    rows += [dict(row, source=str(path)) for row in data.get("spec", [])]
    return corners, rows


def rows_for(rows, bench):
    """Plain rows of a bench: no mismatch samples and no conditions of their own."""
    return [row for row in rows
            if row["figure"].split(".")[0] == bench
            and "samples" not in row and "at" not in row]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    return f"at least {row['min']}{unit}"


def misses(value, row):
    return ("max" in row and value > row["max"]) or ("min" in row and value < row["min"])


def judge(printed, row, error):
    """Value text, result and the reason for a missing value, of one row."""
    if not printed:
        return "none", "no value", error or "not printed"
    values = [number(text) for text in printed]
    if any(value is None for value in values):
        return "none", "no value", error or f"unreadable value {' '.join(printed)!r}"
    worst = max(values, key=lambda value: distance(value, row))
    result = "misses" if misses(worst, row) else "meets"
    if row.get("stretch"):
        result += " (stretch)"
    return f"{worst:.4g}", result, None


def passed(record):
    """A met row, or a missed stretch row, which gates nothing."""
    return record["result"] in ("meets", "meets (stretch)", "misses (stretch)")


def distance(value, row):
    """How far a value lies beyond the row's bounds; negative inside."""
    beyond = [value - row["max"]] if "max" in row else []
    beyond += [row["min"] - value] if "min" in row else []
    return max(beyond)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def conditions(crossing, corners):
    """Temperature, VDD and VDDL of a crossing as signoff prints them; VDDL is None where
    the corner has none."""
    name, corner, temp, vdd, vddl = crossing
    by_name = {entry["name"]: entry for entry in corners}
    if corner not in by_name:
        raise KeyError(f"crossing {name}: no corner {corner}")
    spec = by_name[corner]
    vddl = vddl if vddl is not None else spec.get("params", {}).get("vddl")
    temp = temp if temp is not None else spec["temp"]
    vdd = vdd if vdd is not None else spec["vdd"]
    return str(float(temp)), str(float(vdd)), None if vddl is None else str(float(vddl))


def at_options(crossing, bench, corners):
    """Every condition of the crossing given explicitly, so that the rows' own at-lists
    add no further runs."""
    temp, vdd, vddl = conditions(crossing, corners)
    options = ["--at", f"temp={temp}", "--at", f"vdd={vdd}"]
    if vddl is not None and bench in READS_VDDL:
        options += ["--at", f"vddl={vddl}"]
    return options


def run_folder(runs, crossing, bench, corners):
    name, corner = crossing[:2]
    temp, vdd, vddl = conditions(crossing, corners)
    leaf = f"{corner}_temp_{temp}_vdd_{vdd}"
    if vddl is not None and bench in READS_VDDL:
        leaf += f"_vddl_{vddl}"
    return Path(runs) / name / bench / "spec" / bench / leaf


def simulate_bench(runs, crossing, bench, corners):
    out = Path(runs) / crossing[0] / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing[1], "--samples", "0",
               "-j", "1", "--out", str(out), *at_options(crossing, bench, corners)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(done.stdout + done.stderr)
    return command, done


def simulate(runs, crossing, cores, corners):
    """Each bench in a command of its own, at most cores of them at once, one thread each."""
    with ThreadPoolExecutor(max_workers=cores) as pool:
        jobs = [pool.submit(simulate_bench, runs, crossing, bench, corners)
                for bench, _, _ in BENCHES]
        status = 0
        for job in jobs:
            command, done = job.result()
            print(" ".join(command), flush=True)
            print(done.stdout + done.stderr, end="", flush=True)
            status = status or done.returncode
    return status


def sim_error(runs, crossing, bench):
    """The refusal of a signoff command that ran no simulation, if its log holds one."""
    log = Path(runs) / crossing[0] / bench / "sim.log"
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith("SIGNOFF ERROR"):
                return line.strip()
    return None


def results(runs, crossing, rows, corners):
    """One record a row of each bench, from that bench's run log."""
    records = []
    for bench, _, _ in BENCHES:
        log = run_folder(runs, crossing, bench, corners) / "run.log"
        if log.is_file():
            figures, error = read_log(log.read_text(errors="replace"))
        else:
            refusal = sim_error(runs, crossing, bench)
            figures, error = {}, refusal or f"no run log {log.name} in {log.parent}"
        for row in rows_for(rows, bench):
            figure = row["figure"].split(".", 1)[1]
            value, result, reason = judge(figures.get(figure, []), row, error)
            records.append({"crossing": crossing[0], "bench": bench, "row": row["name"],
                            "value": value, "limit": limit_text(row), "result": result,
                            "reason": reason})
    return records


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def table(header, lines):
    """An RST grid table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def row(cells, fill=" "):
        return "|" + "|".join(f" {str(cell):{fill}<{width}} " for cell, width in zip(cells, widths)) + "|"

    text = [rule, row(header), rule.replace("-", "=")]
    for line in lines:
        text += [row(line), rule]
    return "\n".join(text)


def title(text, mark="="):
    return f"{text}\n{mark * len(text)}"


def document(corners, rows, records):
    by_name = {corner["name"]: corner for corner in corners}
    settings = []
    for crossing in CROSSINGS:
        spec = by_name[crossing[1]]
        temp, vdd, vddl = conditions(crossing, corners)
        settings.append([crossing[0], spec["process"], vdd, vddl or "", f"{float(temp):g}",
                         spec.get("res", ""), spec.get("cap", "")])
    fewer = sorted({row["name"] for row in rows if "corners" in row
                    and any(row["name"] == record["row"] for record in records)})
    failed = [record for record in records if not passed(record)]
    heading = "tachy-column crossings"

    text = [
        f".. Generated by ``{COMMAND}`` (bench/crossings.py). Do not edit by hand.",
        "",
        "=" * len(heading),
        heading,
        "=" * len(heading),
        "",
        f"This record is generated by ``{COMMAND}``, which runs each block's shortest bench, the loop",
        "with the boost's states forced and the step bench once at the crossings of the specification's",
        "ranges of process, supply and temperature, and the passives against the transistors. The runs",
        "use the extracted buffer and boost and the other blocks' schematics, without mismatch, outside",
        "CI. Every figure is compared with the limit of its row in signoff/channel.limits.toml or",
        "signoff/channel.toml.",
        "",
        title("1 Conditions"),
        "",
        "The crossings are listed in the following table. The first is the ss_cold corner itself, run",
        "again beside its 3.6 V crossing. Where VDD alone is moved, VDDL keeps the corner's value. The",
        "crossings ff_cold_3v0 and ss_hot_3v0 take each process to the other end of the temperature",
        "range at 3.0 V, and ff_cold_3v0 also lowers VDDL to 1.08 V. The loop benches hold no circuit",
        "on VDDL and run without it. The crossings of the passives take the supply and temperature of",
        "ff_hot and ss_cold.",
        "",
        table(["Crossing", "MOS", "VDD (V)", "VDDL (V)", "Temperature (C)", "Resistors", "Capacitors"],
              settings),
        "",
        title("2 Benches"),
        "",
        "Each block is covered by the benches in the following table.",
        "",
        table(["Bench", "Blocks", "Reason"], [list(bench) for bench in BENCHES]),
        "",
        title("3 Results"),
        "",
        "The following table gives every row of these benches at every crossing.",
        "",
        table(["Crossing", "Bench", "Row", "Value", "Limit", "Result"],
              [[record[key] for key in ("crossing", "bench", "row", "value", "limit", "result")]
               for record in records]),
        "",
    ]
    if fewer:
        text += [f"Sign-off judges {', '.join(fewer)} at fewer corners, so those figures are given here "
                 "for information.", ""]
    if failed:
        text += [f"{len(failed)} of {len(records)} results did not meet their row or gave no value.", ""]
    else:
        text += [f"All {len(records)} results meet their rows.", ""]
    reasons = {}
    for record in records:
        if record["reason"]:
            reasons.setdefault((record["crossing"], record["bench"], record["reason"]), []).append(record["row"])
    if reasons:
        text += ["The runs that gave no value are listed below with the simulator's message.", ""]
        text += [f"- {bench} at {crossing} ({', '.join(names)}): {reason}"
                 for (crossing, bench, reason), names in reasons.items()]
        text += [""]
    return "\n".join(text)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="shortest block benches at the corner crossings")
    parser.add_argument("--runs", default="build/crossings", help="folder of the run folders")
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("-j", dest="cores", type=int, default=2, help="benches run at once")
    parser.add_argument("--no-sim", action="store_true", help="write the document from earlier runs")
    options = parser.parse_args(argv)

    corners, rows = load_config(CONFIG)
    records = []
    for crossing in CROSSINGS:
        if not options.no_sim:
            simulate(options.runs, crossing, options.cores, corners)
        records += results(options.runs, crossing, rows, corners)

    (ROOT / options.doc).write_text(document(corners, rows, records))
    failed = [record for record in records if not passed(record)]
    print(f"crossings.py: {len(records) - len(failed)} of {len(records)} results meet their rows; "
          f"wrote {options.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
