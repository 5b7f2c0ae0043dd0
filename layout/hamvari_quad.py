# =============================================================================
# hamvari_quad.py   Common-centroid mirror quad M1 and M2
# =============================================================================

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import print_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "hamvari_quad"

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)

# -----------------------------------------------------------------------------
# Unit and floorplan (um)
# -----------------------------------------------------------------------------

FINGER_PITCH = 0.51           # source/drain strip pitch of the PCell
UNIT_PITCH   = 8 * FINGER_PITCH
UNIT_WIDTH   = 2.5            # finger width, also the row height
UNITS        = 6              # dummy, four pair units, dummy
ROW_LENGTH   = UNITS * UNIT_PITCH + 0.30
BOTTOM_Y     = 0.0
TOP_Y        = 3.16           # leaves a 0.30 um gate strap between the rows
STRAP_Y      = (2.68, 2.98)
STRAP_MID    = 2.83
RING_GAP     = 0.5
RING_WIDTH   = 0.5

# Rows A B B A over B A A B, dummies at the ends (A = M1, B = M2)
PATTERN = {TOP_Y: "DABBAD", BOTTOM_Y: "DBAABD"}
DRAIN   = {"A": "D1", "B": "D2"}

# Metal2 tracks over each row, as heights above the row's lower active edge.
# The quad is symmetric under a half turn that swaps A and B, so the D1 and
# D2 tracks, straps and crossings are each other's image and load equally.
# VSS runs between the drains to keep their coupling small.
TRACKS = {
    TOP_Y:    {"D1": 0.55, "VSS": 1.25, "D2": 1.95},
    BOTTOM_Y: {"D1": 0.55, "VSS": 1.25, "D2": 1.95},
}
TRACK_WIDTH = 0.24

CENTRE_X = ROW_LENGTH / 2
STRAP_X  = {"D1": (UNIT_PITCH + 0.30) / 2, "D2": ROW_LENGTH - (UNIT_PITCH + 0.30) / 2}

# The PCells need KLayout's application (klayout -zz) and KLAYOUT_PATH.
# Under klayout, sys.exit with a message returns 0, so raise instead.
if db.Library.library_by_name("SG13_dev") is None:
    raise RuntimeError("no SG13_dev library: run under klayout -zz with KLAYOUT_PATH set")

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(CELL)


def dbu(value):
    return round(value / layout.dbu)


def rect(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))


def square(layer, x, y, side):
    rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def strip_x(strip):
    return strip * FINGER_PITCH + 0.15


def finger_x(finger):
    return finger * FINGER_PITCH + 0.405


def place(cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dbu(x), dbu(y))))


def label(layer, text, x, y, width, height):
    pin = (layer[0], 2)
    rect(pin, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    top.shapes(layout.layer(*pin)).insert(db.Text(text, dbu(x), dbu(y)))


# -----------------------------------------------------------------------------
# Units
# -----------------------------------------------------------------------------

# Neighbouring units share their end source strip, so each row is one
# diffusion with a uniform gate pitch.
unit = layout.create_cell("nmos", "SG13_dev", {"w": "20u", "l": "0.13u", "ng": "8"})
for row_y in PATTERN:
    for column in range(UNITS):
        place(unit, column * UNIT_PITCH, row_y)

# -----------------------------------------------------------------------------
# Gates
# -----------------------------------------------------------------------------

# The fingers of both rows meet in one poly strap, so G is a single bar
first_gate, last_gate = 8, 8 * (UNITS - 1) - 1
rect(GATPOLY, finger_x(first_gate) - 0.15, STRAP_Y[0], finger_x(last_gate) + 0.15, STRAP_Y[1])
for finger in range(first_gate, last_gate + 1):
    square(CONT, finger_x(finger), STRAP_MID, 0.16)
rect(METAL1, finger_x(first_gate) - 0.13, STRAP_MID - 0.105, finger_x(last_gate) + 0.13, STRAP_MID + 0.105)

# G riser to the top edge
square(VIA1, CENTRE_X, STRAP_MID, 0.19)
rect(METAL2, CENTRE_X - 0.25, STRAP_Y[0], CENTRE_X + 0.25, STRAP_Y[1])
square(VIA2, CENTRE_X, STRAP_MID, 0.19)

# -----------------------------------------------------------------------------
# Dummies
# -----------------------------------------------------------------------------

# Dummy gates, drains and sources of both rows join one Metal1 block that
# runs into the ring. The finger next to the pair gets no contact, to keep
# the block clear of the G bar.
ring_left, ring_right = -RING_GAP - RING_WIDTH, ROW_LENGTH + RING_GAP + RING_WIDTH
for fingers, contacted, block in ((range(0, 8), range(0, 7), (ring_left, strip_x(7) + 0.08)),
                                  (range(40, 48), range(41, 48), (strip_x(41) - 0.08, ring_right))):
    left = min(finger_x(fingers[0]) - 0.065, finger_x(contacted[0]) - 0.15)
    right = max(finger_x(fingers[-1]) + 0.065, finger_x(contacted[-1]) + 0.15)
    rect(GATPOLY, left, STRAP_Y[0], right, STRAP_Y[1])
    for finger in contacted:
        square(CONT, finger_x(finger), STRAP_MID, 0.16)
    rect(METAL1, block[0], BOTTOM_Y + UNIT_WIDTH, block[1], TOP_Y)

# -----------------------------------------------------------------------------
# Drain and source tracks
# -----------------------------------------------------------------------------

for row_y, pattern in PATTERN.items():
    reach = {net: [] for net in TRACKS[row_y]}
    for strip in range(8 * UNITS + 1):
        if strip % 2 == 0:
            net = "VSS"
        elif pattern[strip // 8] in DRAIN:
            net = DRAIN[pattern[strip // 8]]
        else:
            continue
        y = row_y + TRACKS[row_y][net]
        rect(METAL1, strip_x(strip) - 0.105, y - 0.145, strip_x(strip) + 0.105, y + 0.145)
        square(VIA1, strip_x(strip), y, 0.19)
        reach[net].append(strip_x(strip))
    for net in ("D1", "D2"):
        square(VIA2, STRAP_X[net], row_y + TRACKS[row_y][net], 0.19)
        reach[net].append(STRAP_X[net])
    for net, xs in reach.items():
        y = row_y + TRACKS[row_y][net]
        rect(METAL2, min(xs) - 0.2, y - TRACK_WIDTH / 2, max(xs) + 0.2, y + TRACK_WIDTH / 2)

# -----------------------------------------------------------------------------
# Substrate ring
# -----------------------------------------------------------------------------

ring_bottom = BOTTOM_Y - RING_GAP - RING_WIDTH
ring_top = TOP_Y + UNIT_WIDTH + RING_GAP + RING_WIDTH
width = ring_right - ring_left
height = ring_top - ring_bottom - 2 * RING_WIDTH
for x, y, w, l in ((ring_left, ring_bottom, width, RING_WIDTH),
                   (ring_left, ring_top - RING_WIDTH, width, RING_WIDTH),
                   (ring_left, ring_bottom + RING_WIDTH, RING_WIDTH, height),
                   (ring_right - RING_WIDTH, ring_bottom + RING_WIDTH, RING_WIDTH, height)):
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{w:.2f}u", "l": f"{l:.2f}u"})
    place(tap, x, y)
    rect(METAL1, x, y, x + w, y + l)

# -----------------------------------------------------------------------------
# Straps and ports
# -----------------------------------------------------------------------------

edge_bottom, edge_top = ring_bottom - 0.03, ring_top + 0.03
for net, x in STRAP_X.items():
    rect(METAL3, x - 0.15, edge_bottom, x + 0.15, edge_top)
    label(METAL3, net, x, edge_top - 0.2, 0.3, 0.4)
rect(METAL3, CENTRE_X - 0.15, STRAP_MID - 0.2, CENTRE_X + 0.15, edge_top)
label(METAL3, "G", CENTRE_X, edge_top - 0.2, 0.3, 0.4)
label(METAL1, "VSS", CENTRE_X, ring_bottom + RING_WIDTH / 2, 0.4, 0.4)

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
layout.write(os.path.join(ROOT, "build", "gds", f"{CELL}.gds"))
box = top.dbbox()
print(f"{CELL} size_um = {box.width():.2f} x {box.height():.2f}")
print_figures(layout, top)
