# ==============================================================================
# stress.py  worst device voltage of the channel in a transient
# ==============================================================================
"""Reads an ngspice raw file and prints stress_v, the largest span between the
highest and the lowest net of the channel (ground included) at any time point,
and stress_excess_v, that span less the highest supply. The span bounds every
|VGS| and |VDS| of the channel's devices from above."""

import os
import sys
from pathlib import Path

import numpy as np

# ports of the channel as the deck names them; inner nets start with "xdut."
PORTS = {"vdd", "vddo", "ibias", "out"} | {f"t{i}" for i in range(32)} \
    | {f"d{i}" for i in range(5)} | {f"dn{i}" for i in range(5)}


class RawError(Exception):
    pass


def read_raw(path):
    """Names and a (points, vectors) array of a binary or ASCII ngspice raw file."""
    data = Path(path).read_bytes()
    marker_binary, marker_ascii = b"Binary:\n", b"Values:\n"
    if marker_binary in data:
        head, body = data.split(marker_binary, 1)
        binary = True
    elif marker_ascii in data:
        head, body = data.split(marker_ascii, 1)
        binary = False
    else:
        raise RawError(f"{path}: no Binary: or Values: section")
    header = head.decode("latin-1").splitlines()
    fields = {}
    names, kinds = [], []
    in_vars = False
    for line in header:
        if line.startswith("Variables:"):
            in_vars = True
            continue
        if in_vars:
            parts = line.split()
            if len(parts) < 3:
                raise RawError(f"{path}: unparsed variable line {line!r}")
            names.append(parts[1].lower())
            kinds.append(parts[2].lower())
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path}: complex data, not a transient")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count")
    if count != len(names) or count == 0 or points == 0:
        raise RawError(f"{path}: {len(names)} variables listed of {count}, {points} points")
    if binary:
        if len(body) < 8 * count * points:
            raise RawError(f"{path}: {len(body) // 8} values, {count * points} expected")
        values = np.frombuffer(body[:8 * count * points], dtype="<f8")
        if values.size < count * points:
            raise RawError(f"{path}: {values.size} values, {count * points} expected")
        values = values[:count * points].reshape(points, count)
    else:
        numbers = []
        for line in body.decode("latin-1").split():
            try:
                numbers.append(float(line))
            except ValueError:
                continue
        numbers = np.array(numbers)
        # ASCII rows carry a point index before the first value
        if numbers.size != (count + 1) * points:
            raise RawError(f"{path}: {numbers.size} numbers, {(count + 1) * points} expected")
        values = numbers.reshape(points, count + 1)[:, 1:]
    return names, kinds, values


def channel_columns(names, kinds):
    keep = []
    for index, (name, kind) in enumerate(zip(names, kinds)):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if kind != "voltage" or node.endswith(".dt"):
            continue
        if node.startswith("xdut.") or node in PORTS:
            keep.append(index)
    return keep


def stress(path):
    names, kinds, values = read_raw(path)
    columns = channel_columns(names, kinds)
    nodes = [names[i].removeprefix("v(").removesuffix(")") for i in columns]
    if "vdd" not in nodes:
        raise RawError(f"{path}: no vdd among the channel's nets")
    nets = values[:, columns]
    span = np.max(nets, axis=1) - np.minimum(np.min(nets, axis=1), 0.0)
    supply = float(np.max(nets[:, nodes.index("vdd")]))
    return float(np.max(span)), supply


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "sequence.raw"
    try:
        worst, supply = stress(path)
        print(f"stress_v = {worst:.4f}")
        print(f"stress_excess_v = {worst - supply:.4f}")
    except (OSError, RawError) as error:
        print(f"stress.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
