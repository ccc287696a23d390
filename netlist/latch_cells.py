# ==============================================================================
# latch_cells.py  line latch as kit standard cells, in SPICE
# ==============================================================================
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "tachy_latch"
SOURCE = "rtl/tachy_latch.sv"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = f"{STDCELL}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_SPICE = f"{STDCELL}/spice/sg13g2_stdcell.spice"

# ports of the subcircuit, in order
INPUTS = [("CLK", 1), ("RST_N", 1), ("SEL", 1), ("LOAD", 1), ("DIN", 5)]
OUTPUTS = [("D", 5), ("DN", 5)]
SUPPLIES = {"VDD": "VDDL", "VSS": "VSS"}

FLOW_CONFIG = "flow/config.mk"

# The cells that the flow avoids are kept out of the mapping too, so that DN comes from Q_N.
SYNTHESIS = """\
read_liberty -lib {liberty}
read_slang {source}
hierarchy -check -top {top}
synth -flatten -top {top}
dfflibmap -liberty {liberty} {avoided}
abc -liberty {liberty}
setundef -zero
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
stat -liberty {liberty}
write_json {json}
"""


class NetlistError(Exception):
    pass


def kit_ports(text):
    """Port names of every .subckt in a SPICE text, in order."""
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"unparsed line {line!r}")
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError("no .subckt in the kit's netlist")
    return ports


def port_order():
    """The subcircuit's ports as (name, bit or None), signals first."""
    order = []
    for name, width in INPUTS + OUTPUTS:
        order += [(name, None)] if width == 1 else [(name, bit) for bit in range(width)]
    return order


def spice_name(name, bit):
    return name if bit is None else f"{name}{bit}"


def net_names(module):
    """A SPICE name for every bit of the module, ports first."""
    names = {}
    expected = {name: width for name, width in INPUTS + OUTPUTS}
    ports = module.get("ports", {})
    if set(ports) != set(expected):
        raise NetlistError(f"ports {sorted(ports)}, expected {sorted(expected)}")

    for name, port in ports.items():
        bits = port["bits"]
        direction = "input" if name in dict(INPUTS) else "output"
        if len(bits) != expected[name] or port["direction"] != direction:
            raise NetlistError(f"port {name} is {port['direction']} of {len(bits)} bits")
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} bit {index} is the constant {bit}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} share a net")
            names[bit] = spice_name(name, None if len(bits) == 1 else index)

    for name, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = re.sub(r"\W", "_", name) + (str(index) if len(bits) > 1 else "")
    return names


def check_complements(module):
    """Each DN bit must be the Q_N of the flip-flop that drives the D bit."""
    ports = module["ports"]
    for bit, (true, complement) in enumerate(zip(ports["D"]["bits"], ports["DN"]["bits"])):
        flops = [cell for cell in module.get("cells", {}).values()
                 if cell["connections"].get("Q") == [true]]
        if len(flops) != 1 or flops[0]["connections"].get("Q_N") != [complement]:
            raise NetlistError(f"DN{bit} is not the Q_N of the flip-flop on D{bit}")


def instance_lines(cells, names, kit):
    """One SPICE line for each cell, its nodes in the kit's port order."""
    missing = sorted({cell["type"] for cell in cells.values() if cell["type"] not in kit})
    if missing:
        raise NetlistError(f"no SPICE for {', '.join(missing)}")
    lines = []
    for number, (name, cell) in enumerate(cells.items(), 1):
        instance = f"XC{number}"
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        extra = set(connections) - set(kit[cell["type"]])
        if extra:
            raise NetlistError(f"{name}: {cell['type']} has no pin {', '.join(sorted(extra))}")
        nodes = []
        for pin in kit[cell["type"]]:
            if pin in SUPPLIES and pin not in connections:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            if bits is None:
                if directions.get(pin) != "output":
                    raise NetlistError(f"{name}: input {pin} of {cell['type']} is open")
                nodes.append(f"{instance}_{pin}")
                continue
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"{name}: pin {pin} of {cell['type']} is on {bits}")
            nodes.append(names.get(bits[0], f"n{bits[0]}"))
        lines.append(f"{instance} {' '.join(nodes)} {cell['type']}")
    return lines


def subcircuit_text(design, kit, note):
    """The tachy_latch subcircuit, from Yosys's JSON netlist."""
    module = design.get("modules", {}).get(TOP)
    if module is None:
        raise NetlistError(f"no module {TOP} in the netlist")
    names = net_names(module)
    # The level shifters need D and DN within a gate delay of each other, and an
    # inverter after Q lags by more than that.
    check_complements(module)
    cells = module.get("cells", {})
    ports = [spice_name(name, bit) for name, bit in port_order()] + list(SUPPLIES.values())
    rule = "* " + "=" * 78
    lines = [rule, f"* {TOP}.sp  {note}", rule]
    lines.append(f".subckt {TOP} {' '.join(ports)}")
    lines += instance_lines(cells, names, kit)
    lines.append(f".ends {TOP}")
    return "\n".join(lines) + "\n"


def avoided_cells(text):
    """Cells of the flow's DONT_USE_CELLS line, which must name at least one."""
    lines = [line for line in text.splitlines()
             if re.match(r"^\s*export\s+DONT_USE_CELLS\s*=", line)]
    if len(lines) != 1:
        raise NetlistError(f"{FLOW_CONFIG} must set DONT_USE_CELLS once, not {len(lines)} times")
    cells = lines[0].split("=", 1)[1].split()
    if not cells or any(not re.fullmatch(r"\w+", cell) for cell in cells):
        raise NetlistError(f"unparsed line {lines[0]!r}")
    return cells


def synthesise(folder, pdk):
    avoided = avoided_cells((ROOT / FLOW_CONFIG).read_text())
    script = SYNTHESIS.format(liberty=pdk / LIBERTY, source=ROOT / SOURCE, top=TOP,
                              json=folder / f"{TOP}.json",
                              avoided=" ".join(f"-dont_use {cell}" for cell in avoided))
    (folder / f"{TOP}.ys").write_text(script)
    (folder / f"{TOP}.json").unlink(missing_ok=True)
    done = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-s", str(folder / f"{TOP}.ys")],
                          capture_output=True, text=True)
    if done.returncode:
        raise NetlistError(f"yosys exited with {done.returncode}: {done.stderr.strip() or done.stdout.strip()}")
    return json.loads((folder / f"{TOP}.json").read_text())


def main(argv):
    if len(argv) != 2:
        print("usage: latch_cells.py TARGET.sp", file=sys.stderr)
        return 2
    if not os.environ.get("PDK_ROOT"):
        print("latch_cells.py: PDK_ROOT is not set", file=sys.stderr)
        return 1
    pdk, target = Path(os.environ["PDK_ROOT"]), Path(argv[1])
    try:
        target.parent.mkdir(parents=True, exist_ok=True)
        target.unlink(missing_ok=True)
        design = synthesise(target.parent.resolve(), pdk)
        kit = kit_ports((pdk / KIT_SPICE).read_text())
        note = f"written by netlist/latch_cells.py from {SOURCE}"
        target.write_text(subcircuit_text(design, kit, note))
    except KeyError as error:
        print(f"latch_cells.py: no {error} in the netlist", file=sys.stderr)
        return 1
    except (OSError, ValueError, TypeError, NetlistError) as error:
        print(f"latch_cells.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
