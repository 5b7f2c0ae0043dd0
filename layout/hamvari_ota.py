# =============================================================================
# hamvari_ota.py   Layout of the midpoint buffer OTA
# =============================================================================

import os
import sys

import klayout.db as db

sys.path.append(os.path.dirname(os.path.abspath(__file__)))

from figures import print_figures  # noqa: E402
from kit import LAYERS, ROOT  # noqa: E402

CELL = "hamvari_ota"

# -----------------------------------------------------------------------------
# Rules of the drawing (um)
# -----------------------------------------------------------------------------

CONT      = 0.16
CONT_GAP  = 0.18
VIA       = 0.19
WIRE      = 0.30
STRIP_IN  = 0.07     # source/drain Metal1 strip, inner edges in the PCell
STRIP_OUT = 0.23
POLY_IN   = 0.34     # gate poly starts here in the PCell

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell(CELL)
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3)))


def place(device, x, y, **params):
    cell = layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def via1(x, y):
    rect("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rect("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    rect("Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    rect("Metal2", x - 0.145, y - 0.28, x + 0.145, y + 0.28)
    rect("Metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def gate_contact(x, length, edge, side):
    """Poly head with one row of contacts beyond the channel end at edge."""
    x1, x2 = x + POLY_IN, x + POLY_IN + length
    count = int((length - 0.14 + CONT_GAP + 1e-6) / (CONT + CONT_GAP))
    start = x1 + (length - count * CONT - (count - 1) * CONT_GAP) / 2
    near, far = edge + side * 0.25, edge + side * 0.41
    rect("GatPoly", x1, edge, x2, edge + side * 0.48)
    for i in range(count):
        cx = start + i * (CONT + CONT_GAP)
        rect("Cont", cx, min(near, far), cx + CONT, max(near, far))
    rect("Metal1", x1 + 0.02, edge + side * 0.2, x2 - 0.02, edge + side * 0.46)


def strip(x, y1, y2):
    """Source/drain strip whose left edge is at x, lengthened from y1 to y2."""
    rect("Metal1", x, y1, x + STRIP_OUT - STRIP_IN, y2)


def drain_edge(length):
    return length + 2 * POLY_IN - STRIP_OUT


def units(x0, pitch, count):
    return [x0 + i * pitch for i in range(count)]


def tie(device, x1, y1, x2, y2):
    place(device, x1, y1, w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u")
    rect("Metal1", x1 + 0.03, y1 + 0.03, x2 - 0.03, y2 - 0.03)


def pin(name, metal, x1, y1, x2, y2):
    rect(metal + ".pin", x1, y1, x2, y2)
    top.shapes(layer[metal + ".pin"]).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# Rows from the bottom: substrate rail, tail, rail, input pair, gate buses,
# rail, N-well with its bottom tie, PMOS mirror and top tie.  Every row is
# centred on CENTRE, so the two halves of each matched group see the same
# surroundings.

PAIR_W, PAIR_L, PAIR_PITCH = 20.0, 4.0, 5.68
TAIL_W, TAIL_L, TAIL_PITCH = 2.0, 2.0, 3.38
DIODE_W, OUT_W, MIRROR_L, MIRROR_PITCH = 13.2, 12.0, 2.0, 3.38

RING_X1, RING_X2 = 0.4, 36.68
CENTRE = (RING_X1 + RING_X2) / 2
PAIR_X = CENTRE - (5 * PAIR_PITCH + PAIR_L + 2 * POLY_IN) / 2
TAIL_X = CENTRE - (9 * TAIL_PITCH + TAIL_L + 2 * POLY_IN) / 2
MIRROR_X = CENTRE - (5 * MIRROR_PITCH + MIRROR_L + 2 * POLY_IN) / 2

RAIL_BOTTOM = 0.0
TAIL_Y      = 1.6
RAIL_MIDDLE = 4.8
PAIR_Y      = 6.4
INP_Y       = 27.65
INN_Y       = 28.45
RAIL_TOP    = 29.4
WELL_Y1     = 31.0
NTAP_BOTTOM = 31.4
MIRROR_Y    = 33.6
NTAP_TOP    = 47.6
WELL_Y2     = 49.0
RAIL_H      = 0.6
NTAP_H      = 1.0

# -----------------------------------------------------------------------------
# Substrate ties
# -----------------------------------------------------------------------------
# A ring with a middle rail keeps every N+ area well inside the LU.b reach.
# The column ties stop 0.5 um short of the rails, since abutted tie PCells
# would put their contact arrays too close, and Metal1 bridges the gaps.

tie("ptap1", RING_X1, RAIL_BOTTOM, RING_X2, RAIL_BOTTOM + RAIL_H)
tie("ptap1", RING_X1, RAIL_TOP, RING_X2, RAIL_TOP + RAIL_H)
tie("ptap1", RING_X1 + 1.1, RAIL_MIDDLE, RING_X2 - 1.1, RAIL_MIDDLE + RAIL_H)
for x in (RING_X1, RING_X2 - RAIL_H):
    tie("ptap1", x, RAIL_BOTTOM + RAIL_H + 0.5, x + RAIL_H, RAIL_TOP - 0.5)
    rect("Metal1", x + 0.03, RAIL_BOTTOM + 0.3, x + RAIL_H - 0.03, RAIL_TOP + 0.3)
rect("Metal1", RING_X1 + 0.3, RAIL_MIDDLE + 0.03, RING_X1 + 1.4, RAIL_MIDDLE + RAIL_H - 0.03)
rect("Metal1", RING_X2 - 1.4, RAIL_MIDDLE + 0.03, RING_X2 - 0.3, RAIL_MIDDLE + RAIL_H - 0.03)

# -----------------------------------------------------------------------------
# Tail, eight VBN units with a dummy at each end
# -----------------------------------------------------------------------------

tail = units(TAIL_X, TAIL_PITCH, 10)
tail_drain = drain_edge(TAIL_L)
for i, x in enumerate(tail):
    place("nmos", x, TAIL_Y, w="2u", l="2u", ng="1")
    gate_contact(x, TAIL_L, TAIL_Y + TAIL_W, +1)
    strip(x + STRIP_IN, RAIL_BOTTOM + 0.3, TAIL_Y)
    if i in (0, 9):
        strip(x + tail_drain, RAIL_BOTTOM + 0.3, TAIL_Y)
        rect("Metal1", x + STRIP_IN, TAIL_Y + TAIL_W - 0.1, x + POLY_IN + 0.1, TAIL_Y + TAIL_W + 0.46)
    else:
        via1(x + tail_drain + (STRIP_OUT - STRIP_IN) / 2, TAIL_Y + 1.0)

tail_bus_y = TAIL_Y + 1.0
rect("Metal2", tail[1] + tail_drain - 0.1, tail_bus_y - WIRE / 2, tail[8] + tail_drain + 0.26, tail_bus_y + WIRE / 2)

vbn_y = TAIL_Y + TAIL_W + 0.33
rect("Metal1", tail[1] + POLY_IN, TAIL_Y + TAIL_W + 0.2, tail[8] + POLY_IN + TAIL_L, TAIL_Y + TAIL_W + 0.46)
via1(CENTRE, vbn_y)
rect("Metal2", 0.0, vbn_y - WIRE / 2, CENTRE + 0.145, vbn_y + WIRE / 2)
pin("VBN", "Metal2", 0.0, vbn_y - WIRE / 2, 0.3, vbn_y + WIRE / 2)

# -----------------------------------------------------------------------------
# Input pair, common centroid D A B B A D
# -----------------------------------------------------------------------------
# A is XM1 (INP, drain MIRROR), B is XM2 (INN, drain OUT).  Every unit has
# its source on the left, so both sides carry current in the same direction.

pair = units(PAIR_X, PAIR_PITCH, 6)
pair_role = ["dummy", "A", "B", "B", "A", "dummy"]
pair_drain = drain_edge(PAIR_L)
pair_tail_y = PAIR_Y + 1.5
mirror_bus_y = PAIR_Y + 9.0
out_bus_y = PAIR_Y + 11.0
for x, role in zip(pair, pair_role):
    place("nmos", x, PAIR_Y, w="20u", l="4u", ng="1")
    gate_contact(x, PAIR_L, PAIR_Y + PAIR_W, +1)
    centre = x + POLY_IN + PAIR_L / 2
    drain_x = x + pair_drain + (STRIP_OUT - STRIP_IN) / 2
    if role == "dummy":
        strip(x + STRIP_IN, RAIL_MIDDLE + 0.3, PAIR_Y)
        strip(x + pair_drain, RAIL_MIDDLE + 0.3, PAIR_Y)
        rect("Metal1", x + STRIP_IN, PAIR_Y + PAIR_W - 0.1, x + POLY_IN + 0.1, PAIR_Y + PAIR_W + 0.46)
        continue
    via1(x + (STRIP_IN + STRIP_OUT) / 2, pair_tail_y)
    via1(drain_x, mirror_bus_y if role == "A" else out_bus_y)
    gate_y = INP_Y if role == "A" else INN_Y
    rect("Metal1", centre - 0.105, PAIR_Y + PAIR_W + 0.2, centre + 0.105, gate_y)
    via1(centre, gate_y)

rect("Metal2", pair[1] - 0.1, pair_tail_y - WIRE / 2, pair[4] + 0.4, pair_tail_y + WIRE / 2)
rect("Metal2", pair[1] + pair_drain - 0.1, mirror_bus_y - WIRE / 2, pair[4] + pair_drain + 0.26, mirror_bus_y + WIRE / 2)
rect("Metal2", pair[2] + pair_drain - 0.1, out_bus_y - WIRE / 2, RING_X2 + 0.4, out_bus_y + WIRE / 2)
pin("OUT", "Metal2", RING_X2 + 0.1, out_bus_y - WIRE / 2, RING_X2 + 0.4, out_bus_y + WIRE / 2)

inp_end = pair[4] + POLY_IN + PAIR_L / 2 + 0.145
inn_start = pair[2] + POLY_IN + PAIR_L / 2 - 0.145
rect("Metal2", 0.0, INP_Y - WIRE / 2, inp_end, INP_Y + WIRE / 2)
rect("Metal2", inn_start, INN_Y - WIRE / 2, RING_X2 + 0.4, INN_Y + WIRE / 2)
pin("INP", "Metal2", 0.0, INP_Y - WIRE / 2, 0.3, INP_Y + WIRE / 2)
pin("INN", "Metal2", RING_X2 + 0.1, INN_Y - WIRE / 2, RING_X2 + 0.4, INN_Y + WIRE / 2)

# tail to pair
rect("Metal3", CENTRE - 0.15, tail_bus_y - 0.15, CENTRE + 0.15, pair_tail_y + 0.15)
via2(CENTRE, tail_bus_y)
via2(CENTRE, pair_tail_y)

# -----------------------------------------------------------------------------
# PMOS mirror, interdigitated D A B B A D in one N-well
# -----------------------------------------------------------------------------
# A is XM3 (diode, 13.2 um), B is XM4 (output, 12 um).  Bottoms are aligned
# so that one gate line joins all four, and each A drain drops onto it.

mirror = units(MIRROR_X, MIRROR_PITCH, 6)
mirror_role = ["dummy", "A", "B", "B", "A", "dummy"]
mirror_drain = drain_edge(MIRROR_L)
gate_line = (MIRROR_Y - 0.46, MIRROR_Y - 0.2)
mirror_out_y = MIRROR_Y + 6.0
for x, role in zip(mirror, mirror_role):
    width = OUT_W if role == "B" else DIODE_W
    place("pmos", x, MIRROR_Y, w=f"{width}u", l="2u", ng="1")
    gate_contact(x, MIRROR_L, MIRROR_Y, -1)
    strip(x + STRIP_IN, MIRROR_Y + width, NTAP_TOP + 0.3)
    if role == "dummy":
        strip(x + mirror_drain, MIRROR_Y + width, NTAP_TOP + 0.3)
        rect("Metal1", x + STRIP_IN, gate_line[0], x + POLY_IN + 0.1, MIRROR_Y + 0.1)
    elif role == "A":
        strip(x + mirror_drain, gate_line[0], MIRROR_Y)
    else:
        via1(x + mirror_drain + (STRIP_OUT - STRIP_IN) / 2, mirror_out_y)

rect("Metal1", mirror[1] + POLY_IN + 0.02, gate_line[0], mirror[4] + mirror_drain + 0.16, gate_line[1])
rect("Metal2", mirror[2] + mirror_drain - 0.1, mirror_out_y - WIRE / 2, mirror[3] + mirror_drain + 0.26, mirror_out_y + WIRE / 2)

# N-well, ties and the strap that joins the bottom tie to VDD
well_x1, well_x2 = MIRROR_X - 1.55, mirror[5] + MIRROR_L + 2 * POLY_IN + 1.55
rect("NWell", well_x1, WELL_Y1, well_x2, WELL_Y2)
tie("ntap1", well_x1 + 0.55, NTAP_BOTTOM, well_x2 - 0.55, NTAP_BOTTOM + NTAP_H)
tie("ntap1", well_x1 + 0.55, NTAP_TOP, well_x2 - 0.55, NTAP_TOP + NTAP_H)
for x in (well_x1 + 0.6, well_x2 - 0.9):
    rect("Metal1", x, NTAP_BOTTOM + 0.5, x + WIRE, NTAP_TOP + 0.5)

# MIRROR and OUT down to the pair
mirror_x, out_x = CENTRE - 0.6, CENTRE + 0.6
via1(mirror_x, sum(gate_line) / 2)
via2(mirror_x, sum(gate_line) / 2)
rect("Metal3", mirror_x - 0.15, mirror_bus_y - 0.15, mirror_x + 0.15, sum(gate_line) / 2 + 0.15)
via2(mirror_x, mirror_bus_y)
rect("Metal3", out_x - 0.15, out_bus_y - 0.15, out_x + 0.15, mirror_out_y + 0.15)
via2(out_x, out_bus_y)
via2(out_x, mirror_out_y)

# -----------------------------------------------------------------------------
# Supply pins and output
# -----------------------------------------------------------------------------

pin("VSS", "Metal1", RING_X1 + 0.1, RAIL_BOTTOM + 0.1, RING_X1 + 1.0, RAIL_BOTTOM + RAIL_H - 0.1)
pin("VDD", "Metal1", well_x1 + 0.7, NTAP_TOP + 0.1, well_x1 + 1.6, NTAP_TOP + NTAP_H - 0.1)

os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(os.path.join(ROOT, "build", "gds", f"{CELL}.gds"), options)

box = top.dbbox()
print(f"{CELL} size_um = {box.width():.2f} x {box.height():.2f}")
print_figures(layout, top)
