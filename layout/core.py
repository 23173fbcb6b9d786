# Sakvel core layout and its rails' series resistance and inductance (make layout)
import math
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rails import Ledger, read_itf, read_parasitic_tc  # noqa: E402

# pair, per side (spice/xcp.sp)
PAIR_FINGERS = 36
PAIR_FINGER_W = 2.0
PAIR_L = 0.13

# tail DAC (spice/dac.sp), one switch unit and its mirror units per column
DAC_BITS = 5
DAC_SWITCH_FINGERS = 4
DAC_SWITCH_FINGER_W = 2.0
DAC_SWITCH_L = 0.13
DAC_MIRROR_UNITS = 2
DAC_MIRROR_W = 4.0
DAC_MIRROR_L = 0.5
# base current (xm_swb, xm_unitb), in switch units of the LSB; an odd count puts its last
# unit in two half units, one either side of the center column
DAC_BASE_UNITS = 12

# varactor, per side (spice/varactor.sp)
VARACTOR_FINGERS = 192
VARACTOR_FINGER_W = 2.0
VARACTOR_L = 0.18
VARACTOR_ROW_FINGERS = 32

# band bank (spice/bank.sp)
BANK_CAP_SIDE = 17.0
BANK_SWITCH_FINGERS = 60
BANK_SWITCH_FINGER_W = 4.0
BANK_SWITCH_L = 0.13
BANK_SWITCH_PIECES = 4
WEAK_W = 0.5
WEAK_L = 1.0

# Q-setting resistor (spice/qset.sp): DC blocks, rppd halves, a switch drawn as two pieces
# across the axis whose fingers together give its w, and the weak inverters of the bank
QSET_CAP_SIDE = 20.0
QSET_RES_W = 2.0
QSET_RES_L = 3.9
QSET_SWITCH_FINGERS = 4
QSET_SWITCH_FINGER_W = 1.5
QSET_SWITCH_L = 0.13
QSET_WEAK_W = 0.3
QSET_WEAK_L = 1.0
QSET_OHMS = 620.0        # resistor and half the switch, only to weigh its current in the rails' ledger

# kick capacitors (spice/kick.sp)
KICK_CAP_SIDE = 3.6

F0 = 6e9                 # the tank's frequency, for the Q-setting branch's current

# floorplan
RAIL_GAP = 5.0           # TM2.bR: rails wider than 5 um running over 50 um
PIECE_GAP = 1.4
DAC_COLUMN_GAP = 0.6

if not os.environ.get("PDK_ROOT"):
    raise RuntimeError("PDK_ROOT is not set")
PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
# sheet (RPSQ) and via (RPV) resistance of the typical interconnect stack
ITF = os.path.join(PDK, "libs.tech/parasitics/itf/sg13g2_typ.itf")
# the kit's parasitic wire resistor, whose temperature coefficient the rails take
RES_MODELS = os.path.join(PDK, "libs.tech/ngspice/models/resistors_mod.lib")
# gate oxide (toxo) of sg13_lv nmos, for the varactor and pair loads on the rails
MOS_MODELS = os.path.join(PDK, "libs.tech/ngspice/models/sg13g2_moslv_parm.lib")
OUT = "build/layout"

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut size, space, space in arrays over 3 by 3, enclosure below and above, from the kit's rules
VIAS = {
    "Via1": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.22, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 1.06, 0.50, 0.50),
}
VIA_NAMES = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
PAD = {"Metal2": 0.4, "Metal3": 0.4, "Metal4": 0.4, "Metal5": 0.62, "TopMetal1": 1.9}


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{round(value, 4):g}u"


if db.Library.library_by_name("SG13_dev") is None:
    raise RuntimeError("the kit's SG13_dev PCells are not loaded: run in klayout with KLAYOUT_PATH "
                       "set to $PDK_ROOT/ihp-sg13g2/libs.tech/klayout")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
index = {name: layout.layer(*ln) for name, ln in LAYERS.items()}


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(box)
    return box


def label(metal, text, x, y, right=False):
    """Pin label; `right` aligns its text to the left of the point, for pins on the right edge."""
    number, _ = LAYERS[metal]
    pin = layout.layer(number, 2)
    top.shapes(pin).insert(db.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))
    text_shape = db.DText(text, db.DTrans(db.DVector(snap(x), snap(y))))
    if right:
        text_shape.halign = db.HAlign.HAlignRight
    top.shapes(pin).insert(text_shape)


# kit PCells, each variant made once and checked, because a PCell that fails leaves an
# empty cell and KLayout carries on
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None or cell.bbox().empty():
            raise RuntimeError(f"PCell {name} {params} was not drawn")
        pcells[key] = cell
    return pcells[key]


def boxes(cell, layer):
    found = set()
    for shape in cell.shapes(index[layer]).each():
        if shape.is_box() or shape.is_polygon():
            box = shape.dbbox()
            found.add((box.left, box.bottom, box.right, box.top))
    return sorted(found)


def plate_of(cell):
    """Top plate (TopMetal1) of a cmim PCell, in the cell's own coordinates."""
    found = boxes(cell, "TopMetal1")
    if len(found) != 1:
        raise RuntimeError("cmim PCell without a single top plate")
    return found[0]


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


class Piece:
    """One MOS PCell instance with its fingers' and stripes' positions."""

    def __init__(self, model, fingers, finger_w, length, x, y):
        cell = pcell(model, w=um(fingers * finger_w), l=um(length), ng=str(fingers))
        polys = boxes(cell, "GatPoly")
        stripes = [b for b in boxes(cell, "Metal1")
                   if abs(b[3] - b[1] - finger_w) < 1e-6 and b[2] - b[0] < 0.2]
        if len(polys) != fingers or len(stripes) != fingers + 1:
            raise RuntimeError(f"{model} {fingers}x{finger_w}: unexpected PCell geometry")
        place(cell, x, y)
        self.fingers, self.finger_w, self.length = fingers, finger_w, length
        self.x, self.y = snap(x), snap(y)
        self.poly = [(self.x + b[0], self.x + b[2]) for b in polys]
        self.stripes = [self.x + (b[0] + b[2]) / 2 for b in stripes]
        self.left, self.right = self.x, self.x + fingers * (length + 0.38) + 0.3
        self.bottom, self.top = self.y, self.y + finger_w

    def center(self):
        return (self.left + self.right) / 2


def piece_width(fingers, length):
    return fingers * (length + 0.38) + 0.3


def gate_strap(piece, side):
    """Poly strap over the finger ends, a contact per finger and a Metal1 strap.
    Returns the Metal1 strap's y center and the number of contacts."""
    x1 = piece.poly[0][0] - 0.1
    x2 = piece.poly[-1][1] + 0.1
    if side == "bottom":
        y1, y2, yc = piece.bottom - 0.70, piece.bottom - 0.18, piece.bottom - 0.44
    else:
        y1, y2, yc = piece.top + 0.18, piece.top + 0.70, piece.top + 0.44
    rect("GatPoly", x1, y1, x2, y2)
    for left, right in piece.poly:
        xc = (left + right) / 2
        rect("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    rect("Metal1", x1, yc - 0.15, x2, yc + 0.15)
    return yc, len(piece.poly)


def stripe_vias(piece, which, y1, y2):
    """Via1 cuts on the chosen stripes between y1 and y2, with Metal1 pads; returns the count."""
    size, space = 0.19, 0.22
    rows = max(1, int((y2 - y1 - 0.1 + space) // (size + space)))
    span = rows * size + (rows - 1) * space
    start = (y1 + y2) / 2 - span / 2
    count = 0
    for k in which:
        xc = piece.stripes[k]
        rect("Metal1", xc - 0.105, start - 0.05, xc + 0.105, start + span + 0.05)
        for row in range(rows):
            yb = start + row * (size + space)
            rect("Via1", xc - size / 2, yb, xc + size / 2, yb + size)
            count += 1
    return count


def via_fill(via, x1, y1, x2, y2):
    """As many cuts as fit in the box, kept inside both metals' enclosures; returns the count."""
    size, space, array_space, below, above = VIAS[via]
    margin = max(below, above)
    width, height = x2 - x1 - 2 * margin, y2 - y1 - 2 * margin
    nx = max(0, int((width + space) / (size + space) + 1e-9))
    ny = max(0, int((height + space) / (size + space) + 1e-9))
    if nx > 3 and ny > 3 and array_space != space:
        space = array_space
        nx = max(0, int((width + space) / (size + space) + 1e-9))
        ny = max(0, int((height + space) / (size + space) + 1e-9))
    if nx == 0 or ny == 0:
        raise RuntimeError(f"no room for {via} in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
    pitch = size + space
    x0 = (x1 + x2) / 2 - (nx * pitch - space) / 2
    y0 = (y1 + y2) / 2 - (ny * pitch - space) / 2
    for i in range(nx):
        for j in range(ny):
            rect(via, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return nx * ny


def stack(x, y, low, high):
    """Single cuts from metal `low` up to metal `high` at (x, y), with pads on the metals
    between; the end metals are drawn by the caller. Returns the cuts by layer."""
    cuts = {}
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last):
        via = VIA_NAMES[level]
        size = VIAS[via][0]
        rect(via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        cuts[via] = cuts.get(via, 0) + 1
        if level > first:
            metal = METALS[level]
            half = max(PAD[metal], size + 2 * VIAS[via][3]) / 2
            rect(metal, x - half, y - half, x + half, y + half)
    return cuts


def add_cuts(total, cuts):
    for via, count in cuts.items():
        total[via] = total.get(via, 0) + count
    return total


# kit figures: gate oxide and MIM capacitance
def read_oxide(path):
    with open(path) as handle:
        found = re.search(r"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_nmos_toxo'", handle.read())
    if not found:
        raise RuntimeError(f"{path}: no toxo for sg13_lv nmos")
    return 3.9 * 8.854e-12 / float(found.group(1))


def read_mim_density():
    declaration = db.Library.library_by_name("SG13_dev").layout().pcell_declaration("cmim")
    for parameter in declaration.get_parameters():
        if parameter.name == "Cspec":
            text = str(parameter.default).strip()
            scale = {"m": 1e-3, "u": 1e-6}.get(text[-1], 1.0)
            return float(text.rstrip("mu")) * scale
    raise RuntimeError("cmim PCell has no Cspec")


SHEET, THICKNESS, VIA_OHMS = read_itf(ITF, METALS, VIA_NAMES + ["Cont"])
COX = read_oxide(MOS_MODELS)
MIM_DENSITY = read_mim_density()
ledgers = {"p": Ledger(), "n": Ledger()}
taps = {"p": [], "n": []}


def ptap_strip(x1, x2, y):
    """Substrate tie 0.6 um tall between x1 and x2; returns its Metal1 center line."""
    cell = pcell("ptap1", w=um(x2 - x1), l=um(0.6))
    place(cell, x1, y)
    return y + 0.3


def dac_pattern(bits, base):
    """(unit, share) of each column, mirror-symmetric about the center column, which holds
    bit 0; unit is a bit or "b" for the base current, share 1 or 0.5 for a half unit.
    Among the bits, the d-th column away from the center takes bit (bits - 1 - trailing
    zeros of d), so each bit's units spread over the whole row; the base's whole units are
    spread evenly among them, and an odd base's half units sit next to the center."""
    bit_half = []
    for d in range(1, 2 ** (bits - 1)):
        zeros = (d & -d).bit_length() - 1
        bit_half.append(bits - 1 - zeros)
    pairs = base // 2
    slots = len(bit_half) + pairs
    base_slots = {int((k + 0.5) * slots / pairs) for k in range(pairs)} if pairs else set()
    remaining = iter(bit_half)
    half = [("b", 1) if slot in base_slots else (next(remaining), 1) for slot in range(slots)]
    if base % 2:
        half.insert(0, ("b", 0.5))
    return half[::-1] + [(0, 1)] + half


def tie_off(piece, strap_side, drop_to):
    """Dummy: stripes and gate on Metal2, dropped to a vss Metal1 or Metal2 line at y."""
    y_strap, _ = gate_strap(piece, strap_side)
    y1, y2 = piece.bottom + 0.15, piece.top - 0.15
    stripe_vias(piece, range(len(piece.stripes)), y1, y2)
    rect("Metal2", piece.left, y1, piece.right, y2)
    xg = piece.center()
    rect("Via1", xg - 0.095, y_strap - 0.095, xg + 0.095, y_strap + 0.095)
    rect("Metal2", xg - 0.2, min(y_strap, drop_to) - 0.2, xg + 0.2, max(y_strap, y2))
    return xg


def weak_inverter(xw, sign, y_down, y_up, node_bar, end, ptap_y, supply_top, bridged=False,
                  w=WEAK_W, length=WEAK_L):
    """Weak pull-down (nmos at y_down) and pull-up (pmos at y_up) of one switch node, at xw
    beyond a row's end on the `sign` side: both drains to the node's bar from the row's end,
    the pull-down's source onto the ptap strip at ptap_y, the pull-up in its well with a tie
    beside it, whose Metal3 rises to supply_top. The pull-up's gate has a strap of its own on
    top, or is `bridged` in poly to the pull-down's. Returns the two pieces and the tie's x."""
    width = piece_width(1, length)
    down = Piece("nmos", 1, w, length, xw, y_down)
    up = Piece("pmos", 1, w, length, xw, y_up)
    gate_strap(down, "bottom")
    if bridged:
        rect("GatPoly", up.poly[0][0], down.top, up.poly[0][1], up.bottom)
    else:
        gate_strap(up, "top")
    inner = 1 if sign < 0 else 0
    outer = 1 - inner
    xi, xo = down.stripes[inner], down.stripes[outer]
    # short stripes need taller Metal1 pads (M1.d), close ones narrower Metal2 (M2.b)
    pad = 0.145 if w >= 0.5 else 0.22
    half = min(0.2, snap((abs(xo - xi) - 0.22) / 2))

    # node: both drains to the bar on this side's end
    for piece, yv in ((down, y_down + w / 2), (up, y_up + w / 2)):
        rect("Metal1", xi - 0.105, yv - pad, xi + 0.105, yv + pad)
        rect("Via1", xi - 0.095, yv - 0.095, xi + 0.095, yv + 0.095)
    rect("Metal2", xi - half, y_down + w / 2 - 0.2, xi + half, y_up + w / 2 + 0.2)
    rect("Metal2", min(xi, end), node_bar[0], max(xi, end), node_bar[1])

    # pull-down source to the ptap strip below
    yv = y_down + w / 2
    rect("Metal1", xo - 0.105, yv - pad, xo + 0.105, yv + pad)
    rect("Via1", xo - 0.095, yv - 0.095, xo + 0.095, yv + 0.095)
    rect("Via1", xo - 0.095, ptap_y - 0.095, xo + 0.095, ptap_y + 0.095)
    rect("Metal2", xo - half, ptap_y - 0.2, xo + half, yv + 0.2)

    # pull-up in its well with a tie beside it
    xt = xw - 1.6 if sign < 0 else xw + width + 0.6
    tie = pcell("ntap1", w=um(1.0), l=um(1.0))
    place(tie, xt, y_up - 0.25)
    rect("NWell", min(xt, xw) - 0.31, y_up - 0.55, max(xt + 1.0, xw + width) + 0.31, y_up + w + 0.31)
    yv = y_up + w / 2
    rect("Metal1", min(xo, xt + 0.5), yv - 0.15, max(xo, xt + 0.5), yv + 0.15)
    stack(xt + 0.5, y_up + 0.25, "Metal1", "Metal3")
    rect("Metal3", xt + 0.3, y_up + 0.05, xt + 0.7, supply_top)
    return down, up, xt


# ---------------------------------------------------------------------------------------
# tail DAC
if DAC_SWITCH_FINGERS < 2:
    raise RuntimeError("a DAC switch unit needs two fingers: its gate and node lines drop at either end")
if DAC_BASE_UNITS % 2 and (DAC_SWITCH_FINGERS % 4 or DAC_MIRROR_UNITS % 2):
    raise RuntimeError("an odd base splits a unit in two halves: DAC_SWITCH_FINGERS must be a multiple "
                       "of 4 and DAC_MIRROR_UNITS even")
pattern = dac_pattern(DAC_BITS, DAC_BASE_UNITS)
columns = len(pattern) + 2
switch_width = piece_width(DAC_SWITCH_FINGERS, DAC_SWITCH_L)
mirror_width = piece_width(DAC_MIRROR_UNITS, DAC_MIRROR_L)
pitch = max(switch_width, mirror_width) + DAC_COLUMN_GAP
dac_half = columns * pitch / 2
edge = snap(dac_half + 3.0)            # vss side rails

y = 0.0
ptap_dac = ptap_strip(-edge - 0.5, edge + 0.5, y)
y_mirror = y + 0.6 + 1.4
gate_buses = [f"dq{b}" for b in reversed(range(DAC_BITS))] + ["baseon"]
buses = gate_buses + ["nb"] + [f"n{b}" for b in reversed(range(1, DAC_BITS))]
y_bus_bottom = y_mirror + DAC_MIRROR_W + 0.7
bus_y = {name: y_bus_bottom + (len(buses) - 1 - k) * 0.7 + 0.2 for k, name in enumerate(buses)}
y_switch = y_bus_bottom + len(buses) * 0.7 + 0.6

tail_y = (y_switch + 1.15, y_switch + 1.85)
vss_bar = (y_mirror + 0.15, y_mirror + 0.85)
nbar_mirror = (y_mirror + DAC_MIRROR_W - 0.85, y_mirror + DAC_MIRROR_W - 0.15)
nbar_switch = (y_switch + 0.15, y_switch + 0.85)

active_left = None
active_right = None
for column in range(columns):
    xc = (column - (columns - 1) / 2) * pitch

    # dummies: one finger each, on the side facing the array, since every finger is one
    # more device in the extracted netlist
    if column in (0, columns - 1):
        inward = 1 if column == 0 else -1
        pieces_here = []
        for fingers_w, length, width, y_row in ((DAC_SWITCH_FINGER_W, DAC_SWITCH_L, switch_width, y_switch),
                                                (DAC_MIRROR_W, DAC_MIRROR_L, mirror_width, y_mirror)):
            one = piece_width(1, length)
            x_edge = xc + inward * width / 2
            pieces_here.append(Piece("nmos", 1, fingers_w, length, x_edge - one if inward > 0 else x_edge, y_row))
        switch, mirror = pieces_here
        tie_off(switch, "bottom", vss_bar[0])
        y_strap, _ = gate_strap(mirror, "bottom")
        stripe_vias(mirror, range(len(mirror.stripes)), *vss_bar)
        xm = mirror.center()
        rect("Via1", xm - 0.095, y_strap - 0.095, xm + 0.095, y_strap + 0.095)
        rect("Metal2", xm - 0.2, y_strap - 0.2, xm + 0.2, vss_bar[1])
        continue

    unit, share = pattern[column - 1]
    switch_fingers = round(DAC_SWITCH_FINGERS * share)
    mirror_fingers = round(DAC_MIRROR_UNITS * share)
    switch = Piece("nmos", switch_fingers, DAC_SWITCH_FINGER_W, DAC_SWITCH_L,
                   xc - piece_width(switch_fingers, DAC_SWITCH_L) / 2, y_switch)
    mirror = Piece("nmos", mirror_fingers, DAC_MIRROR_W, DAC_MIRROR_L,
                   xc - piece_width(mirror_fingers, DAC_MIRROR_L) / 2, y_mirror)
    gate_bus = "baseon" if unit == "b" else f"dq{unit}"
    node_bus = "nb" if unit == "b" else (f"n{unit}" if unit > 0 else None)
    active_left = switch.left if active_left is None else active_left
    active_right = switch.right

    # switch: drains on the tail line, sources on the unit's node
    y_gate, _ = gate_strap(switch, "bottom")
    drains = range(1, len(switch.stripes), 2)
    sources = range(0, len(switch.stripes), 2)
    stripe_vias(switch, drains, *tail_y)
    stripe_vias(switch, sources, *nbar_switch)
    rect("Metal2", switch.left, nbar_switch[0], switch.right, nbar_switch[1])

    # gate down to its gate bus
    xg = sum(switch.poly[0]) / 2
    rect("Via1", xg - 0.095, y_gate - 0.095, xg + 0.095, y_gate + 0.095)
    rect("Metal2", xg - 0.2, y_gate - 0.2, xg + 0.2, y_gate + 0.2)
    rect("Via2", xg - 0.095, y_gate - 0.095, xg + 0.095, y_gate + 0.095)
    yb = bus_y[gate_bus]
    rect("Metal3", xg - 0.15, yb - 0.15, xg + 0.15, y_gate + 0.15)
    rect("Via3", xg - 0.095, yb - 0.095, xg + 0.095, yb + 0.095)

    # mirror: sources on the vss bar, drain on the unit's node
    gate_strap(mirror, "bottom")
    stripe_vias(mirror, range(0, len(mirror.stripes), 2), *vss_bar)
    stripe_vias(mirror, range(1, len(mirror.stripes), 2), *nbar_mirror)
    rect("Metal2", mirror.left, nbar_mirror[0], mirror.right, nbar_mirror[1])

    # unit's node: switch source to mirror drain, and onto the node's bus (bit 0 has one column)
    xn = sum(switch.poly[-1]) / 2
    y_top_n = (nbar_switch[0] + nbar_switch[1]) / 2
    y_bottom_n = (nbar_mirror[0] + nbar_mirror[1]) / 2
    for yv in (y_top_n, y_bottom_n):
        rect("Via2", xn - 0.095, yv - 0.095, xn + 0.095, yv + 0.095)
    rect("Metal3", xn - 0.15, y_bottom_n - 0.15, xn + 0.15, y_top_n + 0.15)
    if node_bus:
        yb = bus_y[node_bus]
        rect("Via3", xn - 0.095, yb - 0.095, xn + 0.095, yb + 0.095)

# lines across the DAC
rect("Metal2", active_left, tail_y[0], active_right, tail_y[1])
rect("Metal2", -edge - 0.2, vss_bar[0], edge + 0.2, vss_bar[1])
rect("Metal1", active_left + 0.1, y_mirror - 0.59, active_right - 0.1, y_mirror - 0.29)
for name, yb in bus_y.items():
    x_start = -edge - 1.0 if name in gate_buses else active_left
    rect("Metal4", x_start, yb - 0.2, active_right, yb + 0.2)
    if name in gate_buses:
        label("Metal4", name, -edge - 0.7, yb)
label("Metal1", "dbias", active_left + 0.5, y_mirror - 0.44)
dac_top = y_switch + DAC_SWITCH_FINGER_W + 0.18

# ---------------------------------------------------------------------------------------
# cross-coupled pair: dummy, A, B, B, A, dummy with A = xm_p (drain tankp, gate tankn) and
# B = xm_n (drain tankn, gate tankp). A's gate strap is at the bottom, B's at the top.
if PAIR_FINGERS % 2:
    raise RuntimeError("PAIR_FINGERS must be even: each side is drawn as two halves")
half_fingers = PAIR_FINGERS // 2
pair_width = piece_width(half_fingers, PAIR_L)
dummy_width = piece_width(1, PAIR_L)
y_ptap_pair = dac_top + 0.45
ptap_pair_low = ptap_strip(-edge - 0.5, edge + 0.5, y_ptap_pair)
y_pair = y_ptap_pair + 0.6 + 1.6

order = ["A", "B", "B", "A"]
row_width = 4 * pair_width + 3 * PIECE_GAP
x = -row_width / 2
pieces = []
for role in order:
    pieces.append((role, Piece("nmos", half_fingers, PAIR_FINGER_W, PAIR_L, x, y_pair)))
    x += pair_width + PIECE_GAP
for side in (-1, 1):
    xd = side * (row_width / 2 + PIECE_GAP) - (dummy_width if side < 0 else 0)
    dummy = Piece("nmos", 1, PAIR_FINGER_W, PAIR_L, xd, y_pair)
    xg = tie_off(dummy, "bottom", ptap_pair_low)
    rect("Via1", xg - 0.095, ptap_pair_low - 0.095, xg + 0.095, ptap_pair_low + 0.095)

low_bar = (y_pair + 0.15, y_pair + 0.85)
high_bar = (y_pair + 1.15, y_pair + 1.85)
strap_p = (y_pair + 1.3, y_pair + 3.2)      # Metal4, tankp
strap_n = (y_pair - 1.2, y_pair + 0.7)      # Metal4, tankn
piece_cuts = {}
for k, (role, piece) in enumerate(pieces):
    sources = range(0, half_fingers + 1, 2)
    drains = range(1, half_fingers + 1, 2)
    if role == "A":
        tail_bar, drain_bar, gate_side, drain_net, gate_net = low_bar, high_bar, "bottom", "p", "n"
    else:
        tail_bar, drain_bar, gate_side, drain_net, gate_net = high_bar, low_bar, "top", "n", "p"
    stripe_vias(piece, sources, *tail_bar)
    drain_cuts = {"Via1": stripe_vias(piece, drains, *drain_bar)}
    rect("Metal2", piece.left, drain_bar[0], piece.right, drain_bar[1])
    rect("Metal2", piece.left, tail_bar[0], piece.right, tail_bar[1])
    y_gate, contacts = gate_strap(piece, gate_side)
    gate_cuts = {"Cont": contacts}
    # drain bar up or down to its strap, gate strap to the other one
    y_drain = (drain_bar[0] + drain_bar[1]) / 2
    inner = [i for i in sources if 0 < i < half_fingers]
    for i in drains[::2]:
        add_cuts(drain_cuts, stack(piece.stripes[i], y_drain, "Metal2", "Metal4"))
    for i in inner[::2]:
        add_cuts(gate_cuts, stack(piece.stripes[i], y_gate, "Metal1", "Metal4"))
    piece_cuts[(drain_net, k)] = drain_cuts
    piece_cuts[(gate_net, k)] = gate_cuts

    # tail: A's bars drop to the DAC's tail line between its gate stacks
    if role == "A":
        y_tail = (tail_bar[0] + tail_bar[1]) / 2
        for i in inner[1::2]:
            xs = piece.stripes[i]
            for yv in (y_tail, (tail_y[0] + tail_y[1]) / 2):
                rect("Via2", xs - 0.095, yv - 0.095, xs + 0.095, yv + 0.095)
            rect("Metal3", xs - 0.15, (tail_y[0] + tail_y[1]) / 2 - 0.15, xs + 0.15, y_tail + 0.15)

# tail jogs in the gaps between A and B
for k in (0, 2):
    left_piece, right_piece = pieces[k][1], pieces[k + 1][1]
    x1 = left_piece.right + 0.5
    x2 = right_piece.left - 0.5
    xj1, xj2 = (x1, x1 + 0.4) if pieces[k][0] == "A" else (x2 - 0.4, x2)
    rect("Metal2", xj1, low_bar[0], xj2, high_bar[1])
    if pieces[k][0] == "A":
        rect("Metal2", left_piece.right, low_bar[0], xj2, low_bar[1])
        rect("Metal2", xj1, high_bar[0], right_piece.left, high_bar[1])
    else:
        rect("Metal2", left_piece.right, high_bar[0], xj2, high_bar[1])
        rect("Metal2", xj1, low_bar[0], right_piece.left, low_bar[1])
rect("Metal2", pieces[1][1].right, high_bar[0], pieces[2][1].left, high_bar[1])

# straps across the row
pair_left, pair_right = pieces[0][1].left, pieces[-1][1].right
rect("Metal4", pair_left, strap_p[0], pair_right, strap_p[1])
rect("Metal4", pair_left, strap_n[0], pair_right, strap_n[1])
pair_top = y_pair + PAIR_FINGER_W + 0.7

# ---------------------------------------------------------------------------------------
# rails: TopMetal2, tankp left of the axis and tankn right of it
varactor_width = piece_width(VARACTOR_ROW_FINGERS, VARACTOR_L)
rail_width = snap(max(varactor_width, BANK_CAP_SIDE + 1.2))
rail_x = {"p": (-RAIL_GAP / 2 - rail_width, -RAIL_GAP / 2), "n": (RAIL_GAP / 2, RAIL_GAP / 2 + rail_width)}
rail_center = {"p": -(RAIL_GAP / 2 + rail_width / 2), "n": RAIL_GAP / 2 + rail_width / 2}

# pair straps up to the rails
for side, strap in (("p", strap_p), ("n", strap_n)):
    x1, x2 = rail_x[side]
    x1, x2 = max(x1, pair_left) + 0.3, min(x2, pair_right) - 0.3
    rect("Metal5", x1, strap[0], x2, strap[1])
    rect("TopMetal1", x1, strap[0], x2, strap[1])
    cuts = {"Via4": via_fill("Via4", x1, strap[0], x2, strap[1]),
            "TopVia1": via_fill("TopVia1", x1, strap[0], x2, strap[1]),
            "TopVia2": via_fill("TopVia2", x1, strap[0], x2, strap[1])}
    names = [f"pair_{side}_{k}" for k in range(len(pieces))]
    for name in names:
        ledgers[side].load(name, COX * PAIR_FINGERS * PAIR_FINGER_W * PAIR_L * 1e-12 / len(names))
    ledgers[side].cuts(cuts, names, VIA_OHMS)
    strap_ohms = SHEET["Metal4"] / (strap[1] - strap[0])
    ledgers[side].line((x1 + x2) / 2, [(piece.center(), [name]) for (_, piece), name in zip(pieces, names)],
                     strap_ohms)
    for k, name in enumerate(names):
        ledgers[side].cuts(piece_cuts[(side, k)], [name], VIA_OHMS)
    taps[side].append(((strap[0] + strap[1]) / 2, names))

# ---------------------------------------------------------------------------------------
# varactors: rows of pieces under each rail, sources and drains on vtune, gates stacked up
# to a TopMetal1 plate under the rail. The gates are strapped at the bottom end only: the
# poly's share of the loss is small next to the channel's, and a second strap would add
# about 8 fF per row to the tank.
y_ptap_var = pair_top + 0.9
ptap_var_low = ptap_strip(-edge - 0.5, edge + 0.5, y_ptap_var)
y_var = y_ptap_var + 0.6 + 3.2
rows = math.ceil(VARACTOR_FINGERS / VARACTOR_ROW_FINGERS)
row_pitch = VARACTOR_FINGER_W + 1.3
vtune_x = {"p": rail_x["p"][0] - 1.4, "n": rail_x["n"][1] + 1.4}
var_names = {"p": [], "n": []}
remaining = VARACTOR_FINGERS
for row in range(rows):
    fingers = min(VARACTOR_ROW_FINGERS, remaining)
    remaining -= fingers
    yr = y_var + row * row_pitch
    width = piece_width(fingers, VARACTOR_L)
    bar = (yr + 0.3, yr + VARACTOR_FINGER_W - 0.3)
    for side in ("p", "n"):
        piece = Piece("nmos", fingers, VARACTOR_FINGER_W, VARACTOR_L, rail_center[side] - width / 2, yr)
        stripe_vias(piece, range(len(piece.stripes)), *bar)
        cuts = {}
        y_gate, contacts = gate_strap(piece, "bottom")
        add_cuts(cuts, {"Cont": contacts})
        for i in range(1, len(piece.stripes), 2):
            add_cuts(cuts, stack(piece.stripes[i], y_gate, "Metal1", "TopMetal1"))
        name = f"var_{side}_{row}"
        ledgers[side].load(name, COX * fingers * VARACTOR_FINGER_W * VARACTOR_L * 1e-12)
        ledgers[side].cuts(cuts, [name], VIA_OHMS)
        var_names[side].append(name)
    rect("Metal2", vtune_x["p"] - 0.2, bar[0], vtune_x["n"] + 0.2, bar[1])
var_bottom = y_var - 1.3
var_top = y_var + (rows - 1) * row_pitch + VARACTOR_FINGER_W + 0.3
for side in ("p", "n"):
    rect("Metal3", vtune_x[side] - 0.2, y_var, vtune_x[side] + 0.2, var_top - 0.3)
    for row in range(rows):
        yv = y_var + row * row_pitch + VARACTOR_FINGER_W / 2
        rect("Via2", vtune_x[side] - 0.095, yv - 0.095, vtune_x[side] + 0.095, yv + 0.095)
    x1, x2 = rail_x[side]
    rect("TopMetal1", x1, var_bottom, x2, var_top)
    cuts = {"TopVia2": via_fill("TopVia2", x1, var_bottom, x2, var_top)}
    ledgers[side].cuts(cuts, var_names[side], VIA_OHMS)
    taps[side].append(((var_bottom + var_top) / 2, var_names[side]))
label("Metal3", "vtune", vtune_x["p"], y_var + 0.5)

# ---------------------------------------------------------------------------------------
# bank switch: pieces across the axis with swp on the lower bar and swn on the upper one;
# the right half's stripes swap roles so both nodes get the same diffusion
y_ptap_bank = var_top + 0.6
ptap_bank_low = ptap_strip(-edge - 0.5, edge + 0.5, y_ptap_bank)
y_bank = y_ptap_bank + 0.6 + 1.6
if BANK_SWITCH_FINGERS % BANK_SWITCH_PIECES:
    raise RuntimeError("BANK_SWITCH_FINGERS must split evenly into BANK_SWITCH_PIECES")
per_piece = BANK_SWITCH_FINGERS // BANK_SWITCH_PIECES
switch_width = piece_width(per_piece, BANK_SWITCH_L)
row_width = BANK_SWITCH_PIECES * switch_width + (BANK_SWITCH_PIECES - 1) * 1.0
lower = (y_bank + 0.2, y_bank + BANK_SWITCH_FINGER_W / 2 - 0.2)
upper = (y_bank + BANK_SWITCH_FINGER_W / 2 + 0.2, y_bank + BANK_SWITCH_FINGER_W - 0.2)
x = -row_width / 2
switch_pieces = []
for k in range(BANK_SWITCH_PIECES):
    piece = Piece("nmos", per_piece, BANK_SWITCH_FINGER_W, BANK_SWITCH_L, x, y_bank)
    switch_pieces.append(piece)
    evens = range(0, per_piece + 1, 2)
    odds = range(1, per_piece + 1, 2)
    left_half = piece.center() < 0
    stripe_vias(piece, evens if left_half else odds, *lower)
    stripe_vias(piece, odds if left_half else evens, *upper)
    gate_strap(piece, "bottom")
    gate_strap(piece, "top")
    x += switch_width + 1.0
bank_left, bank_right = switch_pieces[0].left, switch_pieces[-1].right
y_strap_low = y_bank - 0.44
y_strap_high = y_bank + BANK_SWITCH_FINGER_W + 0.44

# weak pull-down and pull-up on each switch node, outside the row's ends
weak = {}
for side, sign in (("p", -1), ("n", 1)):
    width = piece_width(1, WEAK_L)
    xw = bank_left - 1.2 - width if sign < 0 else bank_right + 1.2
    weak[side] = weak_inverter(xw, sign, y_bank, y_bank + BANK_SWITCH_FINGER_W - WEAK_W,
                               lower if side == "p" else upper, bank_left if sign < 0 else bank_right,
                               ptap_bank_low, y_strap_high + 0.75)

# both gate straps, across the row to the weak devices, joined at the ends
rect("Metal1", weak["p"][0].left - 0.1, y_strap_low - 0.15, weak["n"][0].right + 0.1, y_strap_low + 0.15)
rect("Metal1", weak["p"][1].left - 0.1, y_strap_high - 0.15, weak["n"][1].right + 0.1, y_strap_high + 0.15)
for xe in (bank_left - 0.6, bank_right + 0.3):
    rect("Metal1", xe, y_strap_low, xe + 0.3, y_strap_high)
label("Metal1", "bandsel", bank_left - 0.45, (y_strap_low + y_strap_high) / 2)

# lower and upper bars across the row
rect("Metal2", bank_left, lower[0], bank_right, lower[1])
rect("Metal2", bank_left, upper[0], bank_right, upper[1])

# supply for the pull-ups
vdd_y = y_strap_high + 0.55
x_vdd = (weak["p"][1].left - 1.6 + 0.3, weak["n"][1].right + 0.6 + 0.7)
rect("Metal3", x_vdd[0], vdd_y, x_vdd[1], vdd_y + 0.4)
label("Metal3", "vdd", x_vdd[0] + 0.2, vdd_y + 0.2)
bank_top = vdd_y + 0.4

# ---------------------------------------------------------------------------------------
# band capacitors under the rails, bottom plates brought down over the switch on Metal5
y_ptap_cap = bank_top + 0.5
ptap_cap = ptap_strip(-edge - 0.5, edge + 0.5, y_ptap_cap)
y_cap = y_ptap_cap + 0.6 + 1.5
cap = pcell("cmim", w=um(BANK_CAP_SIDE), l=um(BANK_CAP_SIDE))
for side in ("p", "n"):
    x1 = rail_center[side] - BANK_CAP_SIDE / 2
    place(cap, x1, y_cap)
    # bottom plate down to the node's bar
    node_bar = lower if side == "p" else upper
    if side == "p":
        xa, xb = bank_left + 0.3, -1.5
    else:
        xa, xb = 1.5, bank_right - 0.3
    rect("Metal5", xa, node_bar[0], xb, y_cap)
    rect("Metal5", x1 - 0.6, y_cap - 0.6, x1 + BANK_CAP_SIDE + 0.6, y_cap)
    yv = (node_bar[0] + node_bar[1]) / 2
    xs = xa + 0.3
    while xs < xb - 0.3:
        stack(xs, yv, "Metal2", "Metal5")
        xs += 1.5
    # top plate to the rail
    inner = plate_of(cap)
    plate = (x1 + inner[0], y_cap + inner[1], x1 + inner[2], y_cap + inner[3])
    rx1, rx2 = rail_x[side]
    cuts = {"TopVia2": via_fill("TopVia2", max(plate[0], rx1), plate[1], min(plate[2], rx2), plate[3])}
    name = f"bank_{side}"
    ledgers[side].load(name, MIM_DENSITY * (BANK_CAP_SIDE * 1e-6) ** 2)
    ledgers[side].cuts(cuts, [name], VIA_OHMS)
    taps[side].append(((plate[1] + plate[3]) / 2, [name]))
cap_top = y_cap + BANK_CAP_SIDE + 0.6

# ---------------------------------------------------------------------------------------
# Q-setting resistor above the band capacitors. The switch nodes sit behind the resistors
# and load the tank, so they are kept small: two switch pieces across the axis with sp on
# the lower bar and sn on the upper one (the right piece's stripes swap roles, so both
# nodes get the same diffusion), a short riser from each bar's end up to its resistor's
# lower head, and the weak inverter just beyond. The resistors stand above the row and
# their upper heads go up to the DC blocks' bottom plates under the rails.
y_ptap_q = cap_top + 0.5
ptap_q = ptap_strip(-edge - 0.5, edge + 0.5, y_ptap_q)
y_q = y_ptap_q + 0.6 + 1.6
if QSET_SWITCH_FINGERS % 4:
    raise RuntimeError("QSET_SWITCH_FINGERS must be a multiple of 4: two pieces of even fingers, mirrored")
q_fingers = QSET_SWITCH_FINGERS // 2
q_width = piece_width(q_fingers, QSET_SWITCH_L)
# one row of cuts on each bar, the bars held apart: their coupling counts twice on each node
q_low = (y_q + 0.1, y_q + 0.5)                                          # sp
q_up = (y_q + QSET_SWITCH_FINGER_W - 0.5, y_q + QSET_SWITCH_FINGER_W - 0.1)  # sn
q_pieces = []
for x in (-0.5 - q_width, 0.5):
    piece = Piece("nmos", q_fingers, QSET_SWITCH_FINGER_W, QSET_SWITCH_L, x, y_q)
    evens = range(0, q_fingers + 1, 2)
    odds = range(1, q_fingers + 1, 2)
    left_half = piece.center() < 0
    stripe_vias(piece, evens if left_half else odds, *q_low)
    stripe_vias(piece, odds if left_half else evens, *q_up)
    gate_strap(piece, "bottom")
    q_pieces.append(piece)
q_right = q_pieces[-1].right
sp_stripes = [q_pieces[0].stripes[i] for i in range(0, q_fingers + 1, 2)] + \
    [q_pieces[1].stripes[i] for i in range(1, q_fingers + 1, 2)]
sn_stripes = [q_pieces[0].stripes[i] for i in range(1, q_fingers + 1, 2)] + \
    [q_pieces[1].stripes[i] for i in range(0, q_fingers + 1, 2)]

# resistors: the kit's cell has its heads at the bottom and top, on Metal1
resistor = pcell("rppd", w=um(QSET_RES_W), l=um(QSET_RES_L))
res_box = resistor.dbbox()
low_head, high_head = sorted(boxes(resistor, "Metal1"), key=lambda b: b[1])
y_well_top = y_q + QSET_SWITCH_FINGER_W + 0.31       # the pull-ups' wells
y_res = y_well_top + 0.6 - res_box.bottom
y_qcap = y_res + res_box.top + 1.2
qweak = {}
for side, sign in (("p", -1), ("n", 1)):
    x_riser = sign * (q_right + 0.6)
    # the node's bar runs from its riser to its farthest stripe only
    node_bar = q_low if side == "p" else q_up
    far = max(sp_stripes) + 0.2 if side == "p" else min(sn_stripes) - 0.2
    rect("Metal2", min(far, x_riser), node_bar[0], max(far, x_riser), node_bar[1])

    x_res = x_riser - (low_head[0] + low_head[2]) / 2
    place(resistor, x_res, y_res)
    lo = (x_res + low_head[0], y_res + low_head[1], x_res + low_head[2], y_res + low_head[3])
    hi = (x_res + high_head[0], y_res + high_head[1], x_res + high_head[2], y_res + high_head[3])
    # riser onto the lower head
    rect("Metal2", x_riser - 0.2, node_bar[0], x_riser + 0.2, lo[3])
    rect("Metal2", x_riser - 0.45, lo[1] - 0.05, x_riser + 0.45, lo[3] + 0.05)
    yv = (lo[1] + lo[3]) / 2
    for dx in (-0.25, 0.25):
        rect("Via1", x_riser + dx - 0.095, yv - 0.095, x_riser + dx + 0.095, yv + 0.095)
    # upper head up to Metal5, which rises to the DC block's bottom plate
    yv = (hi[1] + hi[3]) / 2
    for dx in (-0.5, 0.5):
        stack(x_riser + dx, yv, "Metal1", "Metal5")
    rect("Metal5", hi[0], hi[1] - 0.1, hi[2], y_qcap - 0.5)

    # weak inverter just beyond the riser, the pull-up's gate bridged to the pull-down's
    width = piece_width(1, QSET_WEAK_L)
    xw = x_riser - 0.8 - width if sign < 0 else x_riser + 0.8
    y_up = y_q + QSET_SWITCH_FINGER_W - QSET_WEAK_W
    y_supply = y_q + QSET_SWITCH_FINGER_W + 1.2
    qweak[side] = weak_inverter(xw, sign, y_q, y_up, node_bar, x_riser, ptap_q, y_supply + 0.4,
                                bridged=True, w=QSET_WEAK_W, length=QSET_WEAK_L)

# gate line across the row, from one pull-down to the other
rect("Metal1", qweak["p"][0].left - 0.1, y_q - 0.59, qweak["n"][0].right + 0.1, y_q - 0.29)
label("Metal1", "qres", qweak["p"][0].left + 0.1, y_q - 0.44)

# supply: from each tie outward, and down to the ends of the bank's vdd line
for side, end_x in (("p", x_vdd[0]), ("n", x_vdd[1])):
    xt = qweak[side][2]
    x1, x2 = (end_x, xt + 0.7) if side == "p" else (xt + 0.3, end_x)
    rect("Metal3", x1, y_supply, x2, y_supply + 0.4)
    xv = end_x + 0.2 if side == "p" else end_x - 0.2
    rect("Metal3", xv - 0.2, vdd_y, xv + 0.2, y_supply + 0.4)

# DC blocks under the rails, top plates onto the rails
qcap = pcell("cmim", w=um(QSET_CAP_SIDE), l=um(QSET_CAP_SIDE))
omega = 2 * math.pi * F0
qcap_farads = MIM_DENSITY * (QSET_CAP_SIDE * 1e-6) ** 2
# the branch's current, as the capacitance that would draw as much (the switch on)
qset_load = 1 / abs(complex(QSET_OHMS, -1 / (omega * qcap_farads))) / omega
for side in ("p", "n"):
    x1 = rail_center[side] - QSET_CAP_SIDE / 2
    place(qcap, x1, y_qcap)
    inner = plate_of(qcap)
    plate = (x1 + inner[0], y_qcap + inner[1], x1 + inner[2], y_qcap + inner[3])
    rx1, rx2 = rail_x[side]
    cuts = {"TopVia2": via_fill("TopVia2", max(plate[0], rx1), plate[1], min(plate[2], rx2), plate[3])}
    name = f"qset_{side}"
    ledgers[side].load(name, qset_load)
    ledgers[side].cuts(cuts, [name], VIA_OHMS)
    taps[side].append(((plate[1] + plate[3]) / 2, [name]))
qcap_top = y_qcap + QSET_CAP_SIDE + 0.6

# ---------------------------------------------------------------------------------------
# kick capacitors under the rails' outer edges beside the resistor's row: top plate up to
# the rail through a TopMetal1 pad (the kit's plate is narrower than TopMetal1 may be),
# bottom plate out on Metal4 to the core's side
kick = pcell("cmim", w=um(KICK_CAP_SIDE), l=um(KICK_CAP_SIDE))
y_kick = y_q + QSET_SWITCH_FINGER_W / 2
for side, sign, name in (("p", -1, "kickp"), ("n", 1, "kickn")):
    outer = rail_x[side][1] if sign > 0 else rail_x[side][0]
    xk = outer - sign * 3.0
    place(kick, xk - KICK_CAP_SIDE / 2, y_kick - KICK_CAP_SIDE / 2)
    rect("TopMetal1", xk - 0.95, y_kick - 0.95, xk + 0.95, y_kick + 0.95)
    cuts = {"TopVia2": via_fill("TopVia2", xk - 0.95, y_kick - 0.95, xk + 0.95, y_kick + 0.95)}
    load = f"kick_{side}"
    ledgers[side].load(load, MIM_DENSITY * (KICK_CAP_SIDE * 1e-6) ** 2)
    ledgers[side].cuts(cuts, [load], VIA_OHMS)
    taps[side].append((y_kick, [load]))
    plate_edge = xk + sign * (KICK_CAP_SIDE / 2 + 0.6)
    tab = plate_edge + sign * 1.0
    rect("Metal5", plate_edge, y_kick - 0.4, tab, y_kick + 0.4)
    for dy in (-0.21, 0.21):
        xv = plate_edge + sign * 0.5
        rect("Via4", xv - 0.095, y_kick + dy - 0.095, xv + 0.095, y_kick + dy + 0.095)
    x_out = sign * (edge + 1.0)
    rect("Metal4", plate_edge, y_kick - 0.4, x_out, y_kick + 0.4)
    label("Metal4", name, x_out - sign * 0.3, y_kick, right=sign > 0)

core_top = qcap_top + 1.5

# rails from the top edge, where the inductor's ports land, down past the pair's straps
rail_bottom = strap_n[0]
for side, name in (("p", "tankp"), ("n", "tankn")):
    x1, x2 = rail_x[side]
    rect("TopMetal2", x1, rail_bottom, x2, core_top)
    label("TopMetal2", name, (x1 + x2) / 2, core_top - 1.0)
    ledgers[side].line(core_top, taps[side], SHEET["TopMetal2"] / rail_width)

# ---------------------------------------------------------------------------------------
# substrate: every strip onto vss side rails on Metal3
strips = [ptap_dac, ptap_pair_low, ptap_var_low, ptap_bank_low, ptap_cap, ptap_q]
for xe in (-edge, edge):
    rect("Metal3", xe - 0.2, ptap_dac - 0.2, xe + 0.2, ptap_q + 0.2)
    for ys in strips:
        stack(xe, ys, "Metal1", "Metal3")
    yv = (vss_bar[0] + vss_bar[1]) / 2
    rect("Via2", xe - 0.095, yv - 0.095, xe + 0.095, yv + 0.095)
label("Metal3", "vss", -edge, ptap_dac)

# ---------------------------------------------------------------------------------------
# outputs
os.makedirs(OUT, exist_ok=True)
layout.write(os.path.join(OUT, "core.gds"))

resistance = {side: ledgers[side].resistance() for side in ("p", "n")}
inductance = {side: ledgers[side].pair_inductance(core_top, taps[side], rail_width, THICKNESS["TopMetal2"], RAIL_GAP)
              for side in ("p", "n")}
with open(os.path.join(OUT, "core_rails.sp"), "w") as handle:
    handle.write("* core_rails: written by layout/core.py from the drawn rails and vias\n")
    handle.write("* series resistance and inductance per side between the inductor port and the core's devices.\n")
    handle.write("* The resistance is the kit's parasitic wire resistor Rparasitic, which carries the metal's\n")
    handle.write(f"* temperature coefficient (TC1 {read_parasitic_tc(RES_MODELS):g} /K from 27 C) and the process factor res_rpara.\n")
    handle.write("* The inductance is the rail's partial inductance less its coupling to the other rail,\n")
    handle.write("* weighted by where the loads hang (layout/rails.py, Ledger.pair_inductance).\n")
    handle.write(".subckt core_rails indp indn tankp tankn\n")
    for side, port, node in (("p", "indp", "tankp"), ("n", "indn", "tankn")):
        handle.write(f"xr_{side} {port} rail{side} Rparasitic r={resistance[side]:.4f}  "
                     f"$ {node} rail, its vias and the straps to the devices\n")
        handle.write(f"l_{side} rail{side} {node} {inductance[side] * 1e12:.3f}p  "
                     f"$ {node} rail, {core_top - rail_bottom:.1f} um of TopMetal2 {rail_width:.2f} um wide\n")
    handle.write(".ends core_rails\n")
print(f"core: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, "
      f"rails {resistance['p']:.4f} / {resistance['n']:.4f} ohm, "
      f"{inductance['p'] * 1e12:.3f} / {inductance['n'] * 1e12:.3f} pH")
