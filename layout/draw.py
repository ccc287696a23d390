# ==============================================================================
# draw.py  layout of tachy_buffer and tachy_boost
# ==============================================================================
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"),
                os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

OUT_DIR = sys.argv[1] if len(sys.argv) > 1 else "build/gds"

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
LAYER = {
    "Activ": (1, 0),   "GatPoly": (5, 0),  "Cont": (6, 0),     "pSD": (14, 0),
    "NWell": (31, 0),  "TGO": (44, 0),     "M1": (8, 0),       "Via1": (19, 0),
    "M2": (10, 0),     "Via2": (29, 0),    "M3": (30, 0),      "Via3": (49, 0),
    "M4": (50, 0),     "Via4": (66, 0),    "M5": (67, 0),      "TM1": (126, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS   = ["Via1", "Via2", "Via3", "Via4"]

WIRE    = 0.40    # wire width on every metal, as wide as a via pad to leave no notches
PAD     = 0.40    # metal square around a via cut, also meets the M2 to M4 minimum area
CUT     = 0.19
BUS     = 0.40    # height of the source, drain and gate bars of a device
BUS_GAP = 0.60    # active edge to the first bar
BAR_GAP = 1.30    # active edge to the gate bar
TIE_GAP = 0.60    # active edge to the outer edge of a dummy's tie bar


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


# ------------------------------------------------------------------------------
# Drawing of one cell
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = {}     # "XM1.D" -> (net, layer, Box)

    def shape(self, layer, b):
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(b)

    def pcell(self, name, params, x, y):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.Trans(um(x), um(y))
        self.cell.insert(db.CellInstArray(variant.cell_index(), trans))
        return variant, trans

    def shapes_of(self, variant, trans, layer):
        region = db.Region(variant.begin_shapes_rec(self.layout.layer(*LAYER[layer]))).merged()
        return sorted((trans * polygon.bbox() for polygon in region.each()), key=lambda b: (b.left, b.bottom))

    def pin(self, name, net, layer, b):
        self.pins[name] = (net, layer, b)
        self.shape(layer, b)

    # MOS device with its source, drain and gate bars -------------------------
    def mos(self, name, kind, drain, gate, source, size, x, y, drain_side="top",
            gate_side="top", swap=False, tie="left"):
        variant, trans = self.pcell(kind, size, x, y)
        strips = self.shapes_of(variant, trans, "M1")
        fingers = self.shapes_of(variant, trans, "GatPoly")
        active = self.shapes_of(variant, trans, "Activ")[0]
        top, bottom = active.top / 1000, active.bottom / 1000
        left, right = active.left / 1000, active.right / 1000

        def bar(side, offset, height=BUS):
            return (top + offset, top + offset + height) if side == "top" else (bottom - offset - height, bottom - offset)

        roles = ["S" if index % 2 == 0 else "D" for index in range(len(strips))]
        if swap and len(strips) == 2:
            roles.reverse()
        source_side = "bottom" if drain_side == "top" else "top"
        for role, net, side in (("S", source, source_side), ("D", drain, drain_side)):
            y1, y2 = bar(side, BUS_GAP)
            for strip, owner in zip(strips, roles):
                if owner == role:
                    self.shape("M1", db.Box(strip.left, um(min(y1, top if side == "top" else bottom)),
                                            strip.right, um(max(y2, bottom if side == "bottom" else top))))
            self.pin(f"{name}.{role}", net, "M1", box(left - 0.05, y1, right + 0.05, y2))

        y1, y2 = bar(gate_side, BAR_GAP)
        first, last = fingers[0].left / 1000, fingers[-1].right / 1000
        for finger in fingers:
            end = finger.top / 1000 if gate_side == "top" else finger.bottom / 1000
            self.shape("GatPoly", box(finger.left / 1000, end, finger.right / 1000, y2 if gate_side == "top" else y1))
            length = (finger.right - finger.left) / 1000
            count = max(1, int((length - 0.14 + 0.18) / 0.34))
            start = (finger.left + finger.right) / 2000 - (count - 1) * 0.17
            for index in range(count):
                cx, cy = start + index * 0.34, (y1 + y2) / 2
                self.shape("Cont", box(cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08))
        self.shape("GatPoly", box(first, y1, last, y2))
        self.pin(f"{name}.G", gate, "M1", box(first, y1, last, y2))

        # dummy tie bar
        if drain == gate == source:
            bars = [self.pins[f"{name}.{role}"][2] for role in "SDG"]
            low, high = min(b.bottom for b in bars) / 1000, max(b.top for b in bars) / 1000
            edge = left - TIE_GAP if tie == "left" else right + TIE_GAP
            inner = edge + WIRE if tie == "left" else edge - WIRE
            self.pin(f"{name}.T", drain, "M1", box(edge, low, inner, high))
            for b in bars:
                self.shape("M1", box(edge, b.bottom / 1000, b.left / 1000 if tie == "left" else b.right / 1000, b.top / 1000))

    # taps, resistors, capacitors -------------------------------------------
    def tap(self, name, kind, net, length, x, y):
        variant, trans = self.pcell(kind, {"w": f"{length}u", "l": "1u"}, x, y)
        self.pins[name] = (net, "M1", self.shapes_of(variant, trans, "M1")[0])

    def resistor(self, name, first, second, size, x, y):
        variant, trans = self.pcell("rppd", size, x, y)
        ends = sorted(self.shapes_of(variant, trans, "M1"), key=lambda b: (b.left, b.bottom))
        self.pins[f"{name}.1"] = (first, "M1", ends[0])
        self.pins[f"{name}.2"] = (second, "M1", ends[1])

    def capacitor(self, name, top, bottom, size, x, y, stacks=True):
        """MIM with its top plate brought out on the left and its bottom plate below, both to Metal3."""
        self.pcell("cmim", size, x, y)
        side = float(size["w"].rstrip("u"))
        stack = {"vn_columns": 2, "vn_rows": 2, "vt1_columns": 1, "vt1_rows": 1}
        middle = y + side / 2
        self.shape("TM1", box(x - 3.5, middle - 1.0, x + 1.0, middle + 1.0))

        # a parallel capacitor whose top stub lands on its neighbour's plate
        if not stacks:
            return
        self.pcell("via_stack", dict(stack, b_layer="Metal3", t_layer="TopMetal1"), x - 2.7, middle)
        self.pins[f"{name}.T"] = (top, "M3", box(x - 3.05, middle - 0.3, x - 2.35, middle + 0.3))
        self.shape("M5", box(x + 1.0, y - 3.0, x + 2.4, y))
        self.pcell("via_stack", dict(stack, b_layer="Metal3", t_layer="Metal5"), x + 1.7, y - 2.3)
        self.pins[f"{name}.B"] = (bottom, "M3", box(x + 1.35, y - 2.6, x + 2.05, y - 2.0))

    # wires and the vias that they imply -------------------------------------
    def point(self, spec):
        if isinstance(spec, str):
            centre = self.pins[spec][2].center()
            return centre.x / 1000, centre.y / 1000
        x, y = spec
        if isinstance(x, str):
            x = self.pins[x][2].center().x / 1000
        if isinstance(y, str):
            y = self.pins[y][2].center().y / 1000
        return x, y

    def nets(self, table, width=WIRE):
        """A via stack is drawn wherever a wire's corner lies on another metal of its own net."""
        for net, wires in table.items():
            shapes = [(layer, b) for owner, layer, b in self.pins.values() if owner == net]
            corners = []
            for layer, *specs in wires:
                points = [self.point(spec) for spec in specs]
                for (x1, y1), (x2, y2) in zip(points, points[1:]):
                    if abs(x1 - x2) > 1e-6 and abs(y1 - y2) > 1e-6:
                        raise ValueError(f"{net}: wire {(x1, y1)} to {(x2, y2)} is not straight")
                    half = width / 2
                    b = box(x1 - half, y1 - half, x2 + half, y2 + half)
                    self.shape(layer, b)
                    shapes.append((layer, b))
                corners += [(layer, x, y) for x, y in points]
            done = set()
            for layer, x, y in corners:
                spot = db.Point(um(x), um(y))
                for other, b in shapes:
                    if other != layer and b.contains(spot):
                        low, high = sorted((METALS.index(layer), METALS.index(other)))
                        if (x, y, low, high) not in done:
                            done.add((x, y, low, high))
                            self.via(x, y, low, high)

    def via(self, x, y, low, high):
        for level in range(low, high):
            self.shape(CUTS[level], box(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2))
        for level in range(low, high + 1):
            self.shape(METALS[level], box(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))

    def label(self, net, spec, layer="M3"):
        x, y = self.point(spec)
        self.cell.shapes(self.layout.layer(LAYER[layer][0], 25)).insert(db.Text(net, um(x), um(y)))

    def well(self, layer, x1, y1, x2, y2):
        self.shape(layer, box(x1, y1, x2, y2))


def mos_size(w, l, ng=1):
    return {"w": w, "l": l, "ng": ng}


def draw(layout, name, devices, taps, nets, labels, wells, resistors=(), capacitors=()):
    cell = Drawing(layout, name)
    for entry in devices:
        device, kind, drain, gate, source, size, (x, y), options = (*entry, {})[:8]
        cell.mos(device, kind, drain, gate, source, size, x, y, **options)
    for entry in taps:
        cell.tap(*entry)
    for entry in resistors:
        cell.resistor(*entry)
    for entry in capacitors:
        cell.capacitor(*entry)
    cell.nets(nets)
    for layer, *corners in wells:
        cell.well(layer, *corners)
    for net, spec, *layer in labels:
        cell.label(net, spec, *layer)
    return cell


# ==============================================================================
# tachy_buffer
# ==============================================================================
PAIR   = mos_size("5u", "2u")
TAIL   = mos_size("12u", "0.5u", 3)
LOAD   = mos_size("5u", "4u")
STAGE  = mos_size("8u", "2u")
PULLUP = mos_size("4u", "0.5u")

# rows (active bottom)
N2, N1, P2, P1, PT, PU, PX = 4.0, 16.7, 27.5, 36.5, 45.5, 47.0, 58.7
DOWN = {"drain_side": "bottom"}

BUFFER_DEVICES = [
    # name     pcell     drain    gate      source   size                              place           options
    # second stage, three parts between dummies
    ("DN2L",   "nmosHV", "VSS",   "VSS",    "VSS",   STAGE,                            (24.00, N2)),
    ("XM2A",   "nmosHV", "OUT",   "GATE",   "VSS",   mos_size("16u", "2u", 2),         (27.68, N2)),
    ("XM2B",   "nmosHV", "OUT",   "GATE",   "VSS",   mos_size("16u", "2u", 2),         (33.74, N2)),
    ("XM2C",   "nmosHV", "OUT",   "GATE",   "VSS",   mos_size("16u", "2u", 2),         (39.80, N2)),
    ("DN2R",   "nmosHV", "VSS",   "VSS",    "VSS",   STAGE,                            (45.86, N2), {"tie": "right"}),

    # load mirror, halves in ABBA
    ("DN1L",   "nmosHV", "VSS",   "VSS",    "VSS",   LOAD,                             (24.00, N1)),
    ("XMLA1",  "nmosHV", "nd",    "nd",     "nsa",   LOAD,                             (29.68, N1)),
    ("XMLB1",  "nmosHV", "GATE",  "nd",     "nsb",   LOAD,                             (35.36, N1)),
    ("XMLB2",  "nmosHV", "GATE",  "nd",     "nsb",   LOAD,                             (41.04, N1), {"swap": True}),
    ("XMLA2",  "nmosHV", "nd",    "nd",     "nsa",   LOAD,                             (46.72, N1), {"swap": True}),
    ("DN1R",   "nmosHV", "VSS",   "VSS",    "VSS",   LOAD,                             (52.40, N1), {"tie": "right"}),

    # input pair, common centroid over two rows
    ("DP2L",   "pmosHV", "VDD",   "VDD",    "VDD",   PAIR,                             (30.00, P2), DOWN),
    ("XMPB2",  "pmosHV", "GATE",  "INP",    "ntail", PAIR,                             (33.68, P2), DOWN),
    ("XMPA2",  "pmosHV", "nd",    "INN",    "ntail", PAIR,                             (37.36, P2), DOWN),
    ("DP2R",   "pmosHV", "VDD",   "VDD",    "VDD",   PAIR,                             (41.04, P2), dict(DOWN, tie="right")),
    ("DP1L",   "pmosHV", "VDD",   "VDD",    "VDD",   PAIR,                             (30.00, P1), DOWN),
    ("XMPA1",  "pmosHV", "nd",    "INN",    "ntail", PAIR,                             (33.68, P1), DOWN),
    ("XMPB1",  "pmosHV", "GATE",  "INP",    "ntail", PAIR,                             (37.36, P1), DOWN),
    ("DP1R",   "pmosHV", "VDD",   "VDD",    "VDD",   PAIR,                             (41.04, P1), dict(DOWN, tie="right")),

    # tail, three reference units wide in series, drains alternating so each joint is one bar
    ("DTL",    "pmosHV", "VDD",   "VDD",    "VDD",   PULLUP,                           (24.74, PT), DOWN),
    ("XMT1",   "pmosHV", "nt1",   "VBP",    "VDD",   TAIL,                             (26.92, PT), DOWN),
    ("XMT2",   "pmosHV", "nt2",   "VBP",    "nt1",   TAIL,                             (30.86, PT)),
    ("XMT3",   "pmosHV", "ntail", "VBP",    "nt2",   TAIL,                             (34.80, PT), DOWN),
    ("DTR",    "pmosHV", "VDD",   "VDD",    "VDD",   PULLUP,                           (38.74, PT), dict(DOWN, tie="right")),

    # pull-up, own well on VDDO
    ("DUL",    "pmosHV", "VDDO",  "VDDO",   "VDDO",  PULLUP,                           (50.00, PU), DOWN),
    ("XMU",    "pmosHV", "OUT",   "PUB",    "VDDO",  mos_size("24u", "0.5u", 6),       (52.18, PU), DOWN),
    ("DUR",    "pmosHV", "VDDO",  "VDDO",   "VDDO",  PULLUP,                           (58.76, PU), dict(DOWN, tie="right")),

    # slew tail above the tap of the tail row, reference units between dummies
    ("DXL",    "pmosHV", "VDD",   "VDD",    "VDD",   PULLUP,                           (33.29, PX)),
    ("XMTX",   "pmosHV", "ntx",   "VBP",    "VDD",   mos_size("8u", "0.5u", 2),        (35.47, PX)),
    ("DXR",    "pmosHV", "VDD",   "VDD",    "VDD",   PULLUP,                           (38.53, PX), {"tie": "right"}),
    ("XMTE",   "pmosHV", "ntail", "BOOSTN", "ntx",   mos_size("4u", "0.45u"),          (41.43, PX), DOWN),
    ("XMTF",   "pmosHV", "ntail", "FALLN",  "ntx",   mos_size("4u", "0.45u"),          (43.63, PX), DOWN),

    # degeneration bypass, one switch under each resistor
    ("XMBA",   "nmosHV", "nsa",   "BOOST",  "VSS",   mos_size("2u", "0.45u"),          (3.00,  N2), {"gate_side": "bottom"}),
    ("XMBB",   "nmosHV", "nsb",   "BOOST",  "VSS",   mos_size("2u", "0.45u"),          (11.50, N2), {"gate_side": "bottom"}),
]

BUFFER_TAPS = [
    # name     pcell     net      length  x      y
    ("TAPS",   "ptap1",  "VSS",   35.5,   23.0,  1.0),
    ("TAPL",   "ptap1",  "VSS",   14.6,   0.4,   1.0),
    ("NBOT",   "ntap1",  "VDD",   17.0,   28.5,  25.0),
    ("NTOP",   "ntap1",  "VDD",   20.0,   24.5,  56.2),
    ("NTAPO",  "ntap1",  "VDDO",  9.0,    50.5,  53.6),
]

BUFFER_RESISTORS = [
    # name     first    second  size                                    x      y
    ("XRLA",   "VSS",   "nsa",  {"w": "1u",   "l": "63u", "b": 5},      0.0,   8.6),
    ("XRLB",   "VSS",   "nsb",  {"w": "1u",   "l": "63u", "b": 5},      8.5,   8.6),
    ("XRZ",    "GATE",  "nz",   {"w": "0.5u", "l": "47.5u", "b": 1},    17.0,  3.0),
]

BUFFER_CAPACITORS = [
    # name     top     bottom  size                            x      y
    ("XCC",    "nz",   "OUT",  {"w": "45u", "l": "45u"},        63.0,  12.0),
]

BUFFER_NETS = {
    "VSS": [
        ("M1", (23.60, "XM2A.S"), (48.94, "XM2A.S")),
        ("M1", (25.0, "TAPS"), (25.0, "XM2A.S")),
        ("M1", (30.0, "TAPS"), (30.0, "XM2A.S")),
        ("M1", (36.0, "TAPS"), (36.0, "XM2A.S")),
        ("M1", (42.0, "TAPS"), (42.0, "XM2A.S")),
        ("M1", (47.0, "TAPS"), (47.0, "XM2A.S")),
        ("M1", (23.60, 13.0), (23.60, 16.5)),
        ("M1", (57.48, 16.5), (57.48, "TAPS")),
        ("M1", "XMBA.S", (0.5, "XMBA.S"), (0.5, "XRLA.1")),
        ("M1", "XMBB.S", (9.0, "XMBB.S"), (9.0, "XRLB.1")),
        ("M2", (0.5, "XMBA.S"), (0.5, 1.5), (25.0, 1.5)),
        ("M2", (9.0, "XMBB.S"), (9.0, 1.5)),
        ("M1", ("DXL.S", "NTOP"), "DXL.S"),
        ("M1", ("XMTX.S", "NTOP"), "XMTX.S"),
        ("M1", ("DXR.S", "NTOP"), "DXR.S"),
    ],
    "nsa": [
        ("M1", "XMBA.D", (6.4, "XMBA.D"), "XRLA.2"),
        ("M2", "XRLA.2", ("XRLA.2", 14.3)),
        ("M3", ("XRLA.2", 14.3), (50.0, 14.3)),
        ("M2", (31.0, "XMLA1.S"), (31.0, 14.3)),
        ("M2", (50.0, "XMLA2.S"), (50.0, 14.3)),
    ],
    "nsb": [
        ("M1", "XMLB1.S", "XMLB2.S"),
        ("M1", "XMBB.D", (14.9, "XMBB.D"), "XRLB.2"),
        ("M2", "XRLB.2", ("XRLB.2", 15.1)),
        ("M3", ("XRLB.2", 15.1), (37.0, 15.1)),
        ("M2", (37.0, 15.1), (37.0, "XMLB1.S")),
    ],
    "GATE": [
        ("M1", "XMLB1.D", "XMLB2.D"),
        ("M1", "XM2A.G", "XM2C.G"),
        ("M2", (40.5, "XMLB1.D"), (40.5, "XM2A.G")),
        ("M2", (35.6, "XMPB2.D"), (35.6, "XMLB1.D")),
        ("M2", (39.4, "XMPB1.D"), (39.4, "XMLB1.D")),
        ("M2", "XRZ.1", ("XRZ.1", "XM2A.G")),
        ("M3", ("XRZ.1", "XM2A.G"), (40.5, "XM2A.G")),
    ],
    "nd": [
        ("M1", "XMLA1.G", "XMLA2.G"),
        ("M1", (34.28, "XMLA1.D"), (34.28, "XMLA1.G")),
        ("M1", (47.30, "XMLA2.D"), (47.30, "XMLA2.G")),
        ("M2", (38.0, "XMPA2.D"), (38.0, "XMLA1.G")),
        ("M2", (34.2, "XMPA1.D"), (34.2, "XMLA1.G")),
    ],
    "ntail": [
        ("M1", "XMPB2.S", "XMPA2.S"),
        ("M1", "XMPA1.S", "XMPB1.S"),
        ("M2", (36.86, 46.0), (36.86, "XMT3.D"), (36.86, "XMPA1.S"), (36.86, "XMPB2.S")),
        ("M3", (36.86, 46.0), (41.7, 46.0)),
        ("M2", (41.7, "XMTE.D"), (41.7, 46.0)),
        ("M1", "XMTE.D", "XMTF.D"),
    ],
    "nt1": [
        ("M1", "XMT1.D", "XMT2.S"),
    ],
    "nt2": [
        ("M1", "XMT2.D", "XMT3.S"),
    ],
    "ntx": [
        ("M2", (37.3, "XMTX.D"), "XMTE.S"),
        ("M1", "XMTE.S", "XMTF.S"),
    ],
    "VBP": [
        ("M1", "XMT1.G", "XMT3.G"),
        ("M2", (36.1, "XMTX.G"), (36.1, "XMT3.G")),
    ],
    "BOOST": [
        ("M1", "XMBA.G", "XMBB.G"),
    ],
    "INN": [
        ("M2", (34.6, "XMPA1.G"), (34.6, 43.6)),
        ("M2", (38.2, "XMPA2.G"), (38.2, 43.6)),
        ("M3", (34.6, 43.6), (38.2, 43.6)),
    ],
    "INP": [
        ("M2", (39.2, "XMPB1.G"), (39.2, 44.4)),
        ("M2", (35.6, "XMPB2.G"), (35.6, 44.4)),
        ("M3", (35.6, 44.4), (39.2, 44.4)),
    ],
    "VDD": [
        ("M1", "DTL.S", "XMT1.S"),
        ("M1", (26.42, "XMT1.S"), (26.42, "NTOP")),
        ("M1", (29.60, "NBOT"), (29.60, 43.3), (26.42, 43.3), (26.42, "XMT1.S")),
        ("M1", (44.12, "NBOT"), (44.12, 43.3)),
        ("M1", ("DTR.S", "NTOP"), "DTR.S"),
    ],
    "VDDO": [
        ("M1", (49.60, "XMU.S"), (60.34, "XMU.S")),
        ("M1", (49.60, "XMU.S"), (49.60, "NTAPO"), (51.0, "NTAPO")),
    ],
    "OUT": [
        ("M1", "XM2A.D", "XM2C.D"),
        ("M2", (44.5, "XM2C.D"), (44.5, 11.0)),
        ("M3", (44.5, 11.0), ("XCC.B", 11.0), "XCC.B"),
        ("M2", (54.9, "XMU.D"), (54.9, 11.0)),
    ],
    "nz": [
        ("M3", "XRZ.2", (60.3, "XRZ.2")),
        ("M4", (60.3, "XRZ.2"), (60.3, 31.0)),
        ("M3", (60.3, 31.0), "XCC.T"),
    ],
}

BUFFER_LABELS = [
    ("INP",    (37.4, 44.4)),
    ("INN",    (36.4, 43.6)),
    ("OUT",    (50.0, 11.0)),
    ("GATE",   (20.0, "XM2A.G")),
    ("PUB",    "XMU.G",  "M1"),
    ("VBP",    "XMT3.G", "M1"),
    ("BOOSTN", "XMTE.G", "M1"),
    ("FALLN",  "XMTF.G", "M1"),
    ("BOOST",  (7.7, "XMBA.G"), "M1"),
    ("VDD",    "NTOP",   "M1"),
    ("VDDO",   "NTAPO",  "M1"),
    ("VSS",    "TAPS",   "M1"),
]

BUFFER_WELLS = [
    ("NWell", 27.2, 24.3, 46.8, 65.2),
    ("NWell", 23.6, 43.2, 27.3, 58.0),
    ("NWell", 48.9, 45.3, 61.0, 55.3),
    ("TGO",   22.5, 0.4,  61.6, 65.9),
    ("TGO",   0.0,  0.4,  15.6, 7.4),
]


# ==============================================================================
# tachy_boost
# ==============================================================================
STARVED = mos_size("4u", "0.5u")
BLEED   = mos_size("0.3u", "10u")
COPY    = mos_size("2u", "2u")
MIRROR  = mos_size("2u", "2u")

# rows (active bottom)
NA, NB, NC, NR, PA, NT = 4.0, 17.0, 21.0, 17.0, 27.5, 38.0
LOW = {"drain_side": "bottom", "gate_side": "bottom"}

BOOST_DEVICES = [
    # name     pcell     drain   gate    source  size                              place           options
    # detector copy and floor reference between dummies, cascode, inverter, bleed switch and capacitor
    ("DAL",    "nmosHV", "VSS",  "VSS",  "VSS",  STAGE,                            (-4.06, NA)),
    ("XMGC",   "nmosHV", "ngc",  "ngc",  "VSS",  mos_size("16u", "2u", 2),         (-0.38, NA)),
    ("XMD",    "nmosHV", "nd",   "GATE", "VSS",  mos_size("16u", "2u", 2),         (5.68,  NA)),
    ("DAR",    "nmosHV", "VSS",  "VSS",  "VSS",  STAGE,                            (11.74, NA), {"tie": "right"}),
    ("XMDC",   "nmosHV", "DET",  "VBNC", "nd",   mos_size("2u", "0.45u"),          (17.00, 10.0), DOWN),
    ("XMI1N",  "nmosHV", "DB",   "DET",  "VSS",  mos_size("1u", "0.45u"),          (20.00, NA)),
    ("XMI2N",  "nmosHV", "SW",   "DB",   "VSS",  mos_size("0.5u", "0.45u"),        (22.20, NA)),
    ("XMBLS",  "nmosHV", "nb6",  "SW",   "VSS",  mos_size("0.3u", "0.45u"),        (24.40, NA),    {"gate_side": "bottom"}),
    ("XMBLC",  "nmosHV", "VSS",  "nb6",  "VSS",  mos_size("2u", "2u"),             (27.20, NA)),

    # PUB bleed, a chain over two rows
    ("XMBL1",  "nmosHV", "PUB",  "VBNC", "nb1",  BLEED,                            (2.00,  NB)),
    ("XMBL2",  "nmosHV", "nb1",  "VBNC", "nb2",  BLEED,                            (13.68, NB)),
    ("XMBL3",  "nmosHV", "nb2",  "VBNC", "nb3",  BLEED,                            (25.36, NB)),
    ("XMBL4",  "nmosHV", "nb3",  "VBNC", "nb4",  BLEED,                            (25.36, NC)),
    ("XMBL5",  "nmosHV", "nb4",  "VBNC", "nb5",  BLEED,                            (13.68, NC)),
    ("XMBL6",  "nmosHV", "nb5",  "VBNC", "nb6",  BLEED,                            (2.00,  NC)),

    # fall detector copy and GATE floor between dummies, right of the bleed, then the floor enable
    ("DFL",    "nmosHV", "VSS",  "VSS",  "VSS",  COPY,                             (38.50, NR)),
    ("XMFD",   "nmosHV", "nfd",  "GATE", "VSS",  COPY,                             (42.18, NR),    LOW),
    ("XMG",    "nmosHV", "nge",  "VFL",  "GATE", COPY,                             (45.86, NR)),
    ("XMGR",   "nmosHV", "VFL",  "VFL",  "ngc",  COPY,                             (49.54, NR)),
    ("DFR",    "nmosHV", "VSS",  "VSS",  "VSS",  COPY,                             (53.22, NR),    {"tie": "right"}),
    ("XMGE",   "nmosHV", "VDD",  "SW",   "nge",  mos_size("1u", "2u"),             (57.60, NR)),

    # starved source in series between dummies, then cascode, inverters and bias switch
    ("DSL",    "pmosHV", "VDD",  "VDD",  "VDD",  STARVED,                          (2.00,  PA)),
    ("XMS1",   "pmosHV", "ns1",  "VBP",  "VDD",  STARVED,                          (4.18,  PA)),
    ("XMS2",   "pmosHV", "ns2",  "VBP",  "ns1",  STARVED,                          (6.36,  PA)),
    ("DSR",    "pmosHV", "VDD",  "VDD",  "VDD",  STARVED,                          (8.54,  PA), {"tie": "right"}),
    ("XMSC",   "pmosHV", "DET",  "VBPC", "ns2",  mos_size("1u", "0.45u"),          (17.00, PA)),
    ("XMI1P",  "pmosHV", "DB",   "DET",  "VDD",  mos_size("0.3u", "0.45u"),        (20.00, PA)),
    ("XMI2P",  "pmosHV", "SW",   "DB",   "VDD",  mos_size("1u", "0.45u"),          (22.20, PA)),
    ("XMSW",   "pmosHV", "PUB",  "SW",   "VBP",  mos_size("0.5u", "0.45u"),        (24.40, PA)),

    # floor source, four units in series between dummies, drains alternating so each joint is one bar
    ("DGL",    "pmosHV", "VDD",  "VDD",  "VDD",  STARVED,                          (28.80, PA)),
    ("XMGS1",  "pmosHV", "ng1",  "VBP",  "VDD",  STARVED,                          (30.98, PA)),
    ("XMGS2",  "pmosHV", "ng2",  "VBP",  "ng1",  STARVED,                          (33.16, PA), DOWN),
    ("XMGS3",  "pmosHV", "ng3",  "VBP",  "ng2",  STARVED,                          (35.34, PA)),
    ("XMGS4",  "pmosHV", "VFL",  "VBP",  "ng3",  STARVED,                          (37.52, PA), DOWN),
    ("DGR",    "pmosHV", "VDD",  "VDD",  "VDD",  STARVED,                          (39.70, PA), {"tie": "right"}),

    # copy mirror between dummies, then the fall inverter's pull-up
    ("DML",    "pmosHV", "VDD",  "VDD",  "VDD",  MIRROR,                           (42.30, PA)),
    ("XMFO",   "pmosHV", "DETF", "nfm",  "VDD",  MIRROR,                           (45.98, PA)),
    ("XMFM",   "pmosHV", "nfm",  "nfm",  "VDD",  MIRROR,                           (49.66, PA)),
    ("DMR",    "pmosHV", "VDD",  "VDD",  "VDD",  MIRROR,                           (53.34, PA), {"tie": "right"}),
    ("XMF1P",  "pmosHV", "DF",   "DETF", "VDD",  mos_size("0.5u", "0.45u"),        (57.90, PA)),

    # DETF sink across the top, copy cascode above the mirror, fall inverter's pull-down
    ("XMFS",   "nmosHV", "DETF", "VBNC", "VSS",  mos_size("1.2u", "10u", 4),       (5.00,  NT),    LOW),
    ("XMFDC",  "nmosHV", "nfm",  "VBNC", "nfd",  mos_size("2u", "0.45u"),          (49.50, NT),    {"gate_side": "bottom"}),
    ("XMF1N",  "nmosHV", "DF",   "DETF", "VSS",  mos_size("1u", "0.45u"),          (52.50, NT),    LOW),
]

BOOST_TAPS = [
    # name     pcell     net     length  x      y
    ("TAPS",   "ptap1",  "VSS",  62.4,   -4.90, 1.0),
    ("TAPR",   "ptap1",  "VSS",  20.0,   37.40, 21.5),
    ("TAPT",   "ptap1",  "VSS",  58.5,   -4.50, 42.0),
    ("NB",     "ntap1",  "VDD",  61.4,   1.50,  24.7),
]

BOOST_CAPACITORS = [
    # name     top     bottom  size                            x      y      stacks
    ("XCC1",   "PUB",  "GATE", {"w": "9u", "l": "9u"},          31.0,  4.0),
    ("XCC2",   "PUB",  "GATE", {"w": "9u", "l": "9u"},          42.5,  4.0,   False),
]

BOOST_NETS = {
    "VSS": [
        ("M1", (-4.46, "XMD.S"), (30.8, "XMD.S"), (30.8, "XMBLC.D"), "XMBLC.D"),
        ("M1", (-2.0, "TAPS"), (-2.0, "XMD.S")),
        ("M1", (3.0, "TAPS"), (3.0, "XMD.S")),
        ("M1", (8.0, "TAPS"), (8.0, "XMD.S")),
        ("M1", (13.0, "TAPS"), (13.0, "XMD.S")),
        ("M1", (21.0, "TAPS"), (21.0, "XMD.S")),
        ("M1", (26.0, "TAPS"), (26.0, "XMD.S")),
        ("M1", ("DFL.T", "TAPR"), "DFL.T"),
        ("M1", (44.5, "XMFD.S"), (44.5, "TAPR")),
        ("M1", ("DFR.T", "TAPR"), "DFR.T"),
        ("M2", (56.9, "TAPR"), (56.9, "TAPS")),
        ("M1", (6.0, "XMFS.S"), (6.0, "TAPT")),
        ("M1", (16.0, "XMFS.S"), (16.0, "TAPT")),
        ("M1", (26.0, "XMFS.S"), (26.0, "TAPT")),
        ("M1", (36.0, "XMFS.S"), (36.0, "TAPT")),
        ("M1", (46.0, "XMFS.S"), (46.0, "TAPT")),
        ("M1", (53.0, "XMF1N.S"), (53.0, "TAPT")),
        ("M2", (-3.5, "TAPT"), (-3.5, "TAPS")),
    ],
    "VDD": [
        ("M1", (1.6, "NB"), (1.6, "XMS1.S")),
        ("M1", (4.77, "NB"), (4.77, "XMS1.S")),
        ("M1", ("DSR.T", "NB"), ("DSR.T", "XMS1.S")),
        ("M1", (20.3, "NB"), (20.3, "XMI1P.S")),
        ("M1", (22.5, "NB"), (22.5, "XMI2P.S")),
        ("M1", ("DGL.T", "NB"), "DGL.T"),
        ("M1", (31.6, "NB"), (31.6, "XMGS1.S")),
        ("M1", ("DGR.T", "NB"), "DGR.T"),
        ("M1", ("DML.T", "NB"), "DML.T"),
        ("M1", (47.6, "NB"), (47.6, "XMFO.S")),
        ("M1", (51.3, "NB"), (51.3, "XMFM.S")),
        ("M1", ("DMR.T", "NB"), "DMR.T"),
        ("M1", (58.2, "NB"), (58.2, "XMF1P.S")),
        ("M2", (60.0, "XMGE.D"), (60.0, "NB")),
    ],
    "GATE": [
        ("M3", (7.0, "XMD.G"), (7.0, 14.6), (47.2, 14.6), (47.2, "XMG.S")),
        ("M3", (32.7, 14.6), "XCC1.B"),
        ("M3", (43.52, 14.6), "XMFD.G"),
        # bottom plates joined on Metal5 beside the caps
        ("M5", (40.2, 5.0), (42.3, 5.0)),
        ("M5", (40.2, 12.0), (42.3, 12.0)),
    ],
    "nd": [
        ("M2", (10.3, "XMD.D"), (17.2, "XMD.D")),
    ],
    "DET": [
        ("M2", (17.9, "XMDC.D"), (17.9, "XMSC.D")),
        ("M2", (20.565, "XMI1N.G"), (20.565, "XMI1P.G")),
        ("M3", (17.9, 15.6), (20.565, 15.6)),
    ],
    "DB": [
        ("M1", (21.0, 5.9), (22.75, 5.9)),
        ("M1", (21.0, "XMI1P.D"), (21.65, "XMI1P.D"), (21.65, "XMI2P.G"), (22.75, "XMI2P.G")),
        ("M2", (21.65, 5.9), (21.65, "XMI1P.D")),
    ],
    # SW is kept clear of nb6, because its fall would take the floating node below VSS
    "SW": [
        ("M2", "XMBLS.G", (23.0, "XMBLS.G"), (23.0, "XMI2N.D"), (23.0, "XMI2P.D")),
        ("M2", (24.965, 24.0), (24.965, "XMSW.G")),
        ("M3", (23.0, 24.0), (59.3, 24.0)),
        ("M2", (59.3, 24.0), (59.3, "XMGE.G")),
    ],
    "VBNC": [
        ("M1", "XMDC.G", (16.0, "XMDC.G")),
        ("M2", (16.0, "XMDC.G"), (16.0, "XMBL1.G"), (16.0, "XMBL6.G"), (16.0, "XMFS.G")),
        ("M1", "XMBL1.G", "XMBL3.G"),
        ("M1", "XMBL6.G", "XMBL4.G"),
        ("M1", "XMFS.G", "XMFDC.G"),
    ],
    "nb1": [("M1", "XMBL1.S", (13.18, "XMBL1.S"), (13.18, "XMBL2.D"), "XMBL2.D")],
    "nb2": [("M1", "XMBL2.S", (24.86, "XMBL2.S"), (24.86, "XMBL3.D"), "XMBL3.D")],
    "nb3": [("M1", "XMBL3.S", (36.6, "XMBL3.S"), (36.6, "XMBL4.D"), "XMBL4.D")],
    "nb4": [("M1", "XMBL4.S", (24.86, "XMBL4.S"), (24.86, "XMBL5.D"), "XMBL5.D")],
    "nb5": [("M1", "XMBL5.S", (13.18, "XMBL5.S"), (13.18, "XMBL6.D"), "XMBL6.D")],
    "nb6": [
        ("M1", "XMBLS.D", (26.3, "XMBLS.D")),
        ("M1", "XMBLC.G", (26.3, "XMBLC.G")),
        ("M2", (26.3, "XMBLS.D"), (26.3, 16.3)),
        ("M3", (26.3, 16.3), (12.2, 16.3)),
        ("M2", (12.2, 16.3), (12.2, "XMBL6.S")),
    ],
    "PUB": [
        ("M2", (3.0, "XMBL1.D"), (3.0, 17.7)),
        ("M3", (3.0, 17.7), (28.3, 17.7)),
        ("M2", (28.3, 17.7), "XCC1.T"),
        ("M1", "XMSW.D", (26.3, "XMSW.D")),
        ("M2", (26.3, "XMSW.D"), (26.3, 17.7)),
    ],
    "ns1": [("M1", "XMS1.D", (5.86, "XMS1.D"), (5.86, "XMS2.S"), "XMS2.S")],
    "ns2": [
        ("M2", (7.2, "XMS2.D"), (7.2, 34.0)),
        ("M3", (7.2, 34.0), (17.2, 34.0)),
        ("M2", (17.2, 34.0), (17.2, "XMSC.S")),
    ],
    "VBP": [
        ("M1", "XMS1.G", "XMS2.G"),
        ("M2", (5.9, "XMS1.G"), (5.9, 35.2)),
        ("M3", (5.9, 35.2), (34.2, 35.2)),
        ("M2", (27.0, 35.2), (27.0, "XMSW.S")),
        ("M1", "XMSW.S", (27.0, "XMSW.S")),
        ("M1", "XMGS1.G", "XMGS4.G"),
        ("M2", (34.2, 35.2), (34.2, "XMGS1.G")),
    ],

    # fall detector
    "nfd": [
        ("M2", (42.6, "XMFD.D"), (42.6, 23.2), (49.7, 23.2), (49.7, "XMFDC.S")),
    ],
    "nfm": [
        ("M2", (50.5, "XMFDC.D"), (50.5, "XMFM.G")),
        ("M1", (51.8, "XMFM.D"), (51.8, "XMFM.G")),
        ("M1", "XMFO.G", "XMFM.G"),
    ],
    "DETF": [
        ("M2", (46.4, "XMFO.D"), (46.4, "XMFS.D")),
        ("M3", (46.4, 35.9), (51.6, 35.9), (51.6, "XMF1N.G")),
        ("M1", (51.6, "XMF1N.G"), "XMF1N.G"),
        ("M3", (51.6, 35.9), (58.35, 35.9)),
        ("M2", (58.35, 35.9), (58.35, "XMF1P.G")),
    ],
    "DF": [
        ("M2", (53.5, "XMF1N.D"), (53.5, 34.4)),
        ("M3", (53.5, 34.4), (59.0, 34.4)),
        ("M2", (59.0, 34.4), (59.0, "XMF1P.D")),
    ],

    # GATE floor
    "ng1": [("M1", "XMGS1.D", "XMGS2.S")],
    "ng2": [("M1", "XMGS2.D", "XMGS3.S")],
    "ng3": [("M1", "XMGS3.D", "XMGS4.S")],
    "VFL": [
        ("M2", (38.1, "XMGS4.D"), (38.1, 21.0)),
        ("M3", (38.1, 21.0), (50.88, 21.0), "XMGR.G"),
        ("M1", (51.7, "XMGR.D"), (51.7, "XMGR.G")),
        ("M1", "XMG.G", "XMGR.G"),
    ],
    # ngc runs on Metal4 over the rows, from the copy beside XMD to the replica
    "ngc": [
        ("M1", (2.15, "XMGC.D"), (2.15, "XMGC.G")),
        ("M4", (3.5, "XMGC.D"), (29.6, "XMGC.D"), (29.6, 16.2), (51.0, 16.2)),
    ],
    "nge": [
        ("M3", (46.5, "XMG.D"), (58.0, "XMG.D"), (58.0, "XMGE.S")),
    ],
}

BOOST_LABELS = [
    ("GATE", (14.2, 14.6)),
    ("PUB",  (14.2, 17.7)),
    ("VBP",  (20.0, 35.2)),
    ("VBPC", "XMSC.G",  "M1"),
    ("VBNC", "XMDC.G",  "M1"),
    ("DB",   (21.65, 12.0), "M2"),
    ("SW",   (24.0, 24.0)),
    ("DF",   (56.0, 34.4)),
    ("VDD",  "NB",      "M1"),
    ("VSS",  "TAPS",    "M1"),
]

BOOST_WELLS = [
    ("NWell", 0.6,  24.0, 64.0, 34.0),
    ("TGO",   -5.5, 0.4,  64.5, 43.7),
]


# ==============================================================================
# Output
# ==============================================================================
def write(name, *tables):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = draw(layout, name, *tables)
    os.makedirs(OUT_DIR, exist_ok=True)
    layout.write(os.path.join(OUT_DIR, f"{name}.gds"))
    return cell


if __name__ == "__main__":
    write("tachy_buffer", BUFFER_DEVICES, BUFFER_TAPS, BUFFER_NETS, BUFFER_LABELS, BUFFER_WELLS,
          BUFFER_RESISTORS, BUFFER_CAPACITORS)
    write("tachy_boost", BOOST_DEVICES, BOOST_TAPS, BOOST_NETS, BOOST_LABELS, BOOST_WELLS,
          (), BOOST_CAPACITORS)
