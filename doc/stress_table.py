# ==============================================================================
# stress_table.py  worst terminal voltages of every MOS in a run
# ==============================================================================
import csv
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import stress  # noqa: E402
from model.spice import statements  # noqa: E402

MOS = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$")
RATING = {"hv": 3.3, "lv": 1.2}


class NetlistError(Exception):
    pass


def parse(texts):
    """Subcircuits (ports, body) and the top-level instances of the given decks."""
    subcircuits, top, current = {}, [], None
    for text in texts:
        for tokens in statements(text):
            head = tokens[0].lower()
            if head == ".subckt":
                current = tokens[1].lower()
                ports = [t.lower() for t in tokens[2:] if "=" not in t]
                subcircuits[current] = (ports, [])
            elif head == ".ends":
                current = None
            elif head[0] == "x":
                (subcircuits[current][1] if current else top).append(tokens)
    return subcircuits, top


def instance(tokens, subcircuits):
    """Nets and the subcircuit or model name of an X line."""
    names = [t.lower() for t in tokens]
    for k in range(len(names) - 1, 0, -1):
        if "=" not in names[k]:
            return names[1:k], names[k]
    raise NetlistError(f"{tokens[0]}: no model")


def devices(subcircuits, top):
    """Every MOS as (path, kind, polarity, [d, g, s, b] raw node names)."""
    found = []

    def node(path, net, mapping):
        if net in mapping:
            return mapping[net]
        if net == "0":
            return "0"
        return f"v({path}.{net})" if path else f"v({net})"

    def walk(lines, path, mapping):
        for tokens in lines:
            nets, model = instance(tokens, subcircuits)
            name = tokens[0].lower()
            here = f"{path}.{name}" if path else name
            kind = MOS.match(model)
            if kind:
                if len(nets) != 4:
                    raise NetlistError(f"{here}: {len(nets)} terminals")
                found.append((here, kind.group(1), kind.group(2),
                              [node(path, net, mapping) for net in nets]))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nets):
                    raise NetlistError(f"{here}: {len(nets)} nets for {len(ports)} ports")
                walk(body, here, {port: node(path, net, mapping)
                                  for port, net in zip(ports, nets)})

    walk(top, "", {})
    return found


def worst(found, names, values):
    """Largest |VGS|, |VGD| and |VDS| of each device over the run."""
    columns = {name: k for k, name in enumerate(names)}
    zero = np.zeros(values.shape[0])

    def voltage(name):
        if name == "0":
            return zero
        if name not in columns:
            raise NetlistError(f"{name} is not in the raw file")
        return values[:, columns[name]]

    rows = []
    for path, kind, polarity, terminals in found:
        drain, gate, source, _ = (voltage(name) for name in terminals)
        rows.append({"device": path, "kind": kind, "polarity": polarity,
                     "vgs": float(np.max(np.abs(gate - source))),
                     "vgd": float(np.max(np.abs(gate - drain))),
                     "vds": float(np.max(np.abs(drain - source))),
                     "rating": RATING[kind]})
    return rows


def table(folders):
    """Worst of each device over the runs' folders (run.sp, cells.spice, sequence.raw)."""
    merged = {}
    for folder in folders:
        folder = Path(folder)
        deck = (folder / "run.sp").read_text()
        texts = [deck, (folder / "cells.spice").read_text()]
        # standard-cell and other subcircuit files that the deck includes by path
        for match in re.finditer(r"^\.include\s+(\S+\.(?:spice|sp|cdl))\s*$", deck,
                                 re.I | re.M):
            path = Path(match.group(1).strip("'\""))
            if path.is_absolute() and path.name != "cells.spice":
                texts.append(path.read_text())
        subcircuits, top = parse(texts)
        found = devices(subcircuits, top)
        if not found:
            raise NetlistError(f"{folder}: no MOS found")
        names, _, values = stress.read_raw(folder / "sequence.raw")
        for row in worst(found, names, values):
            row["corner"] = folder.name
            key = row["device"]
            if key not in merged or max(row["vgs"], row["vgd"], row["vds"]) > \
                    max(merged[key]["vgs"], merged[key]["vgd"], merged[key]["vds"]):
                merged[key] = row
    return sorted(merged.values(), key=lambda row: -max(row["vgs"], row["vgd"], row["vds"]))


def main(argv):
    if len(argv) < 3:
        print("usage: stress_table.py RUN_FOLDER... CSV", file=sys.stderr)
        return 2
    try:
        rows = table(argv[1:-1])
    except (OSError, NetlistError, stress.RawError) as error:
        print(f"stress_table.py: {error}", file=sys.stderr)
        return 1
    with open(argv[-1], "w", newline="") as handle:
        handle.write("# generated by doc/stress_table.py from the sequence bench runs in "
                     + ", ".join(Path(folder).name for folder in argv[1:-1]) + "\n")
        writer = csv.writer(handle)
        writer.writerow(["device", "kind", "polarity", "corner", "vgs_v", "vgd_v", "vds_v",
                         "rating_v"])
        for row in rows:
            writer.writerow([row["device"], row["kind"], row["polarity"], row["corner"],
                             f"{row['vgs']:.3f}", f"{row['vgd']:.3f}", f"{row['vds']:.3f}",
                             row["rating"]])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
