# ==============================================================================
# wide_space.py  space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f)
# ==============================================================================
import json
import os
import sys

import klayout.db as db

RULES_FILE = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                          "sg13g2_tech_default.json")
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}


def rules(pdk_root=None):
    """Rule name, layer, least space, width that makes a line wide and run, in um, from the kit."""
    path = os.path.join(pdk_root or os.environ["PDK_ROOT"], RULES_FILE)
    with open(path) as handle:
        values = json.load(handle)["drc_rules"]
    table = []
    for metal, layer in METALS.items():
        prefix = "M1" if metal == "M1" else "Mn"
        for suffix in ("e", "f"):
            key = f"{prefix}_{suffix}"
            table.append((f"{metal}.{suffix}", layer, values[key], values[f"{key}_w"], values[f"{key}_cr"]))
    return table


def violations(layout, cell, table):
    """Spaces under a rule's value, over a run longer than its own, beside a line wider than its own.

    Both the space between shapes and the notch within one are measured, and the side of the pair
    that runs along the wide part must do so for more than the run.
    """
    found = []
    to_dbu = 1 / layout.dbu
    for name, layer, space, width, run in table:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index)).merged()
        half = int(round(width * to_dbu / 2))
        wide_edges = metal.sized(-half).sized(half).edges()
        longest = int(round(run * to_dbu))
        pairs = metal.space_check(int(round(space * to_dbu)), False, db.Metrics.Euclidian, None, longest + 1, None)
        for pair in pairs.each():
            along = max((db.Edges([edge]) & wide_edges).length() for edge in (pair.first, pair.second))
            if along > longest:
                found.append((name, pair.distance() * layout.dbu, pair.bbox().to_dtype(layout.dbu)))
    return found


def check(path, table):
    layout = db.Layout()
    layout.read(path)
    return violations(layout, layout.top_cell(), table)


if __name__ == "__main__":
    table = rules()
    failed = False
    for path in sys.argv[1:]:
        found = check(path, table)
        for name, distance, where in found:
            print(f"{os.path.basename(path)}: {name} space {distance:.3f} um at {where.center()}")
        print(f"{os.path.basename(path)}: {len(found)} wide-line space violations")
        failed = failed or bool(found)
    sys.exit(1 if failed else 0)
