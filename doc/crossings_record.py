# ==============================================================================
# crossings_record.py  crossings record from signoff's report
# ==============================================================================
import argparse
import hashlib
import json
import math
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "bench/crossings.toml"
REPORT = "build/signoff/crossings/report.json"
DOC = "doc/crossings.rst"
SEPARATOR = "__"
TITLE = "tachy-column crossings"

# statuses under which signoff gives a figure, and those of a row that holds
VALUED    = {"pass", "met", "missed", "measured"}
HELD      = {"pass", "met", "measured"}
SCHEMATIC = " on the schematic"

# how a moved condition is printed
CONDITIONS = {"temp": ("", "C"), "vdd": ("VDD ", "V"), "vddl": ("VDDL ", "V")}


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def load_report(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no report {path}")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"report {path} is not JSON: {error}")


def section(data, *keys):
    """The part of the report under keys, or an error naming the first one missing."""
    for depth, key in enumerate(keys):
        if not isinstance(data, dict) or key not in data:
            raise RecordError(f"the report has no {'.'.join(keys[:depth + 1])}")
        data = data[key]
    return data


def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no configuration {path}")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path} is not TOML: {error}")
    if "include" in config:
        raise RecordError(f"{path} includes another file, whose rows this record would not see")
    if not config.get("spec"):
        raise RecordError(f"{path} has no [[spec]] row")
    return config


def figure(entry, name):
    """A figure of the report as a float; anything else is an error."""
    value = entry.get("value") if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"the figure of {name} is not a number: {entry!r}")
    return float(value)


def stretch_note(notes, name):
    """Status and text of a stretch row, which signoff gives as a note and not as an item."""
    prefix = f"stretch row {name}, "
    found = [note for note in notes if isinstance(note, str) and note.startswith(prefix)]
    if len(found) != 1:
        raise RecordError(f"the report holds {len(found)} notes of the stretch row {name}")
    status, colon, text = found[0][len(prefix):].partition(": ")
    if not colon or not status:
        raise RecordError(f"unreadable note of the stretch row {name}: {found[0]!r}")
    return status, text


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return "none"


def place(row):
    """Corner and moved conditions of a row, which stands at exactly one crossing."""
    corners = row.get("corners", [])
    if len(corners) != 1:
        raise RecordError(f"the row {row['name']} names {len(corners)} corners, not one")
    moved = []
    for name, value in row.get("at", {}).items():
        values = value if isinstance(value, list) else [value]
        if len(values) != 1:
            raise RecordError(f"the row {row['name']} sweeps {name} over {len(values)} values")
        prefix, unit = CONDITIONS.get(name, (f"{name} ", ""))
        moved.append(f"{prefix}{values[0]} {unit}".strip())
    return corners[0], ", ".join(moved)


def results(report, config):
    """One result a row of the configuration, with signoff's figure, status and text."""
    spec = section(report, "checks", "spec")
    items = section(report, "checks", "spec", "items")
    figures = section(report, "checks", "spec", "figures")
    notes = section(report, "checks", "spec", "notes")
    by_name = {item.get("name"): item for item in items if isinstance(item, dict)}
    if not isinstance(spec.get("status"), str):
        raise RecordError("the report's spec check has no status")

    records = []
    for row in config["spec"]:
        name = row["name"]
        parts = name.split(SEPARATOR)
        if len(parts) != 2 or not all(parts):
            raise RecordError(f"the row {name} is not named ROW{SEPARATOR}CROSSING")
        bench = row["figure"].split(".")[0]
        corner, moved = place(row)

        if row.get("stretch"):
            status, text = stretch_note(notes, name)
        elif name in by_name:
            status, text = by_name[name].get("status"), by_name[name].get("text", "")
            if not isinstance(status, str) or not status:
                raise RecordError(f"the item {name} has no status")
        else:
            raise RecordError(f"the report has no item {name}")

        key = f"spec.{name}"
        if key in figures:
            value = figure(figures[key], name)
        elif status.removesuffix(SCHEMATIC) in VALUED:
            raise RecordError(f"the report gives {name} as {status} with no figure")
        else:
            value = None

        records.append({"bench": bench, "row": parts[0], "crossing": parts[1], "corner": corner,
                        "moved": moved, "value": value, "unit": row.get("unit", ""),
                        "limit": limit_text(row), "stretch": bool(row.get("stretch")),
                        "status": status, "text": text})
    return records


# ------------------------------------------------------------------------------
# Provenance
# ------------------------------------------------------------------------------
def check_inputs(report, root):
    """The files that the run read, as they are now; a changed one would misname the commit."""
    inputs = section(report, "inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise RecordError("the report lists no inputs")
    for path, digest in inputs.items():
        file = Path(root) / path
        if not file.is_file():
            raise RecordError(f"the run's input {path} is missing")
        if hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            raise RecordError(f"the run's input {path} has changed since the run")


def git_state(root, document):
    """Short commit and the files that differ from it, leaving out the record itself."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                                capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root,
                                capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"git could not be run: {error}")
    if commit.returncode or status.returncode:
        raise RecordError(f"git failed: {(commit.stderr + status.stderr).strip()}")
    changed = [line[3:] for line in status.stdout.splitlines() if line[3:] != document]
    return commit.stdout.strip(), changed


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def table(header, lines):
    """An RST grid table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def row(cells):
        return "|" + "|".join(f" {str(cell):<{width}} " for cell, width in zip(cells, widths)) + "|"

    text = [rule, row(header), rule.replace("-", "=")]
    for line in lines:
        text += [row(line), rule]
    return "\n".join(text)


def title(text, mark):
    return f"{text}\n{mark * len(text)}"


def value_text(record):
    if record["value"] is None:
        return "none"
    return f"{record['value']:.7g} {record['unit']}".strip()


def status_text(record):
    return f"{record['status']} (stretch)" if record["stretch"] else record["status"]


def crossing_lines(records):
    """Each crossing with its corner and the conditions that its benches move."""
    benches = list(dict.fromkeys(record["bench"] for record in records))
    groups = {}
    for record in records:
        key = (record["crossing"], record["corner"], record["moved"])
        groups.setdefault(key, [])
        if record["bench"] not in groups[key]:
            groups[key].append(record["bench"])
    return [[crossing, corner, moved or "none",
             "every bench" if found == benches else ", ".join(found)]
            for (crossing, corner, moved), found in groups.items()]


def corner_lines(config, records):
    used = {record["corner"] for record in records}
    return [[corner["name"], corner.get("process", ""), f"{corner.get('vdd', '')}",
             f"{corner.get('params', {}).get('vddl', '')}", f"{corner.get('temp', '')}",
             corner.get("res", ""), corner.get("cap", ""), corner.get("hbt", "")]
            for corner in config.get("corner", []) if corner["name"] in used]


def document(report, config, records, commit, changed, date, command, paths):
    version = report.get("version", "unknown")
    verdict = section(report, "verdict")
    checks = section(report, "checks")
    files = "file differs" if len(changed) == 1 else "files differ"
    tree = "clean tree" if not changed else f"{len(changed)} {files} from it: {', '.join(changed)}"
    unmet = [record for record in records if record["status"].removesuffix(SCHEMATIC) not in HELD]

    text = [
        f".. Generated by doc/crossings_record.py from {paths['report']}. Do not edit by hand.",
        "",
        "=" * len(TITLE),
        TITLE,
        "=" * len(TITLE),
        "",
        "Each block's shortest bench, the loop with the boost tripped and the step bench are run by",
        "signoff at the crossings of the specification's ranges of process, supply and temperature,",
        f"and with the passives against the transistors, from the configuration {paths['config']}.",
        "The buffer and the boost are simulated from their extracted layouts and the other blocks from",
        "their schematics, without mismatch, outside CI. Every figure and status below is copied from",
        "signoff's report of that run.",
        "",
        title("1 Run", "="),
        "",
        "The run that made this record is described in the following table.",
        "",
        table(["Item", "Value"], [
            ["Commit", f"{commit} ({tree}), which holds every input file of the run unchanged"],
            ["Report written", date],
            ["Command", command],
            ["signoff", version],
            ["Time of the spec check", f"{section(report, 'checks', 'spec', 'seconds'):.0f} s"],
            ["Verdict", verdict],
        ]),
        "",
        "The checks of the run ended as follows.",
        "",
        table(["Check", "Status"], [[name, check.get("status", "none") if isinstance(check, dict) else "none"]
                                    for name, check in checks.items()]),
        "",
        title("2 Crossings", "="),
        "",
        "Each crossing is a corner of the configuration with some conditions moved, as the following",
        "table gives. The loop benches hold no circuit on VDDL, so their rows leave VDDL at the corner's",
        "value.",
        "",
        table(["Crossing", "Corner", "Moved to", "Benches"], crossing_lines(records)),
        "",
        "The corners are given in the following table.",
        "",
        table(["Corner", "MOS", "VDD (V)", "VDDL (V)", "Temperature (C)", "Resistors", "Capacitors",
               "HBT"], corner_lines(config, records)),
        "",
        title("3 Results", "="),
        "",
        "Each row is a plain row of the channel's sign-off placed at one crossing. Stretch rows gate",
        "nothing, and signoff notes them as met or missed where it passes or fails a binding row. It",
        "adds \"on the schematic\" to a stretch row's status where blocks of the bench are simulated",
        "from their schematics.",
        "",
    ]
    for number, bench in enumerate(dict.fromkeys(record["bench"] for record in records), 1):
        lines = [[record["row"], record["crossing"], value_text(record), record["limit"], status_text(record)]
                 for record in records if record["bench"] == bench]
        text += [
            title(f"3.{number} {bench}", "-"),
            "",
            f"The rows of the bench {bench} are given in the following table.",
            "",
            table(["Row", "Crossing", "Figure", "Limit", "Status"], lines),
            "",
        ]

    text += [title("4 Rows not met", "="), ""]
    if unmet:
        text += ["The following rows were not met at their crossing. Each is given with signoff's words.", ""]
        text += [f"- {record['row']} at {record['crossing']}, {status_text(record)}: {record['text']}"
                 for record in unmet]
    else:
        text += [f"Every binding row passed, and every stretch row was met, of {len(records)} rows."]
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="crossings record from signoff's report")
    parser.add_argument("--command", required=True, help="the command that made the report")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--doc", default=DOC)
    options = parser.parse_args(argv)

    paths = {"config": options.config, "report": options.report}
    try:
        report = load_report(ROOT / options.report)
        config = load_config(ROOT / options.config)
        if report.get("name") != config.get("name"):
            raise RecordError(f"the report is of {report.get('name')!r}, not of {config.get('name')!r}")
        records = results(report, config)
        check_inputs(report, ROOT)
        commit, changed = git_state(ROOT, options.doc)
        written = datetime.fromtimestamp((ROOT / options.report).stat().st_mtime, timezone.utc)
        text = document(report, config, records, commit, changed,
                        written.strftime("%Y-%m-%d %H:%M UTC"), options.command, paths)
    except RecordError as error:
        print(f"crossings_record.py: {error}; no record written", file=sys.stderr)
        return 1

    (ROOT / options.doc).write_text(text)
    print(f"crossings_record.py: {len(records)} rows, verdict {report['verdict']}; wrote {options.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
