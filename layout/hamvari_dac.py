# =============================================================================
# hamvari_dac.py   Layout of the DAC unit array and resistor pair
# =============================================================================
# Floorplan, in um from the lower left unit's active corner:
#   10 columns of 8.5 um by 6 rows; the outer ring holds dummies, the inner
#   8 x 4 the units
#   rows 1 and 3 are mirrored in y, so rows 1-2 and 3-4 each face one Metal2
#   channel, and each pair of back-to-back rows shares one ntap rail
#   each unit's P and N switches sit between the unit and its channel
#   Metal3 trunks right of the array join both channels and carry the ports
#   RP and RN lie below the array in 24 rppd slots: dummy, P N P N ..., dummy

import os
import sys

import klayout.db as db

sys.path.append(os.path.dirname(os.path.abspath(__file__)))

from figures import print_figures  # noqa: E402
from kit import LAYERS, ROOT  # noqa: E402

CELL = "hamvari_dac"

# -----------------------------------------------------------------------------
# Floorplan (um)
# -----------------------------------------------------------------------------

UNIT      = {"w": "40u", "l": "0.5u", "ng": "8"}
SWITCH    = {"w": "2u", "l": "0.13u", "ng": "1"}
SEGMENT   = {"w": "1u", "l": "5u", "b": "0"}

UNIT_H    = 5.0           # active height of the unit PCell
STRIP     = 0.88          # source/drain strip pitch
TILE      = 8.5
COLUMNS   = 10
RIGHT     = COLUMNS * TILE
RAIL_GAP  = 2.6           # active to active across an ntap rail
FACE_GAP  = 16.0          # origin to origin of two rows across a channel
WIRE      = 0.29
PITCH     = 0.56          # channel line pitch
CHANNEL   = 4.25          # first channel line above a mirrored row's origin

# switch origins in a tile, normal rows and mirrored rows; the two sets keep
# the drops of facing rows on separate x
SWITCH_X  = {False: (1.0, 2.6), True: (4.2, 5.8)}
SWITCH_Y  = -3.2

# channel lines bottom up; VCN and VCP sit in the middle between the quiet
# PG and VSS, so that the output drops of both facing rows have the same
# length and no control line runs beside them
LINES = ["DT4", "DB4", "DT3", "DB3", "DT2", "PG", "VCN", "VCP", "VSS",
         "DB2", "DT1", "DB1", "DT0", "DB0"]
TRUNK_X   = RIGHT + 3.5
TRUNK_PITCH = 0.6

# rows bottom up: origin y, mirrored
ROWS = []
y = 0.0
for row in range(6):
    mirrored = row % 2 == 1
    if row:
        y += FACE_GAP if not mirrored else 2 * UNIT_H + RAIL_GAP
    ROWS.append((y, mirrored))

# Common centroid, core rows bottom up: every bit is point-symmetric about
# the array centre except bit 0, which pairs with the spare (S) across it.
CORE = ["44433444",
        "43201234",
        "4321S234",
        "44433444"]

# resistor block
SLOTS     = 24
SLOT_X    = RIGHT - 1.0   # slot 0, the right end; slots run to the left
SLOT_PITCH = 2.0
RES_Y     = -11.7
TRACKS    = {"near_bottom": RES_Y - 1.29, "far_bottom": RES_Y - 1.89,
             "near_top": RES_Y + 6.0, "far_top": RES_Y + 6.6}

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell(CELL)
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, x, y, mirrored=False):
    trans = db.DTrans(db.DTrans.M0 if mirrored else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def via(layer, x, y):
    below, above = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}[layer]
    rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(below, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
    rect(above, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)


def label(layer, text, x1, y1, x2, y2):
    rect(layer, x1, y1, x2, y2)
    top.shapes(index[layer]).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# -----------------------------------------------------------------------------
# Kit cells, made one at a time
# -----------------------------------------------------------------------------

unit_cell = layout.create_cell("pmos", "SG13_dev", UNIT)
switch_cell = layout.create_cell("pmos", "SG13_dev", SWITCH)
segment_cell = layout.create_cell("rppd", "SG13_dev", SEGMENT)
rail_tap = layout.create_cell("ntap1", "SG13_dev", {"w": "82u", "l": "1u"})
res_width = (SLOTS - 1) * SLOT_PITCH + 2.6
res_tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{res_width:.1f}u", "l": "1u"})

# -----------------------------------------------------------------------------
# Channels
# -----------------------------------------------------------------------------

channels = [ROWS[1][0] + CHANNEL, ROWS[3][0] + CHANNEL]
trunk = {net: TRUNK_X + TRUNK_PITCH * k for k, net in enumerate(LINES)}


def line_y(channel, net):
    return channels[channel] + PITCH * LINES.index(net)


for channel in range(2):
    for net in LINES:
        low = line_y(channel, net)
        rect("Metal2", TILE - 0.9, low, trunk[net] + WIRE / 2, low + WIRE)
        via("Via2", trunk[net], low + WIRE / 2)


def drop(x, y_from, channel, net):
    low = line_y(channel, net)
    rect("Metal1", x - WIRE / 2, min(y_from, low), x + WIRE / 2, max(y_from, low + WIRE))
    via("Via1", x, low + WIRE / 2)


# -----------------------------------------------------------------------------
# Tiles
# -----------------------------------------------------------------------------

for row, (origin_y, mirrored) in enumerate(ROWS):
    sign = -1 if mirrored else 1
    channel = (row - 1) // 2

    def box(layer, x1, y1, x2, y2):
        rect(layer, origin_x + x1, origin_y + sign * y1, origin_x + x2, origin_y + sign * y2)

    for column in range(COLUMNS):
        origin_x = column * TILE
        core = 1 <= row <= 4 and 1 <= column <= 8
        code = CORE[row - 1][column - 1] if core else "D"
        place(unit_cell, origin_x, origin_y, mirrored)

        # gate bar, gate contact, source and drain straps
        box("GatPoly", -0.75, -0.62, 7.0, -0.18)
        box("Cont", -0.6, -0.48, -0.44, -0.32)
        box("Metal1", -0.665, -0.545, -0.375, -0.255)
        for strip in range(9):
            x = 0.07 + STRIP * strip
            if strip % 2:
                box("Metal1", x, -0.3, x + 0.16, 0.1)
            else:
                box("Metal1", x, UNIT_H - 0.1, x + 0.16, UNIT_H + 0.45)
        if code == "D":
            # dummy: gate, drain and source all on the rail
            box("Metal1", -0.665, -0.56, 6.39, -0.27)
            box("Metal1", 0.07, -0.3, 0.23, 0.1)
            continue
        box("Metal1", 0.95, -0.56, 6.39, -0.27)

        bit = None if code == "S" else int(code)
        drop(origin_x - 0.52, origin_y + sign * -0.3, channel, "PG")

        # steering switches between the unit and the channel
        switch_p, switch_n = SWITCH_X[mirrored]
        pairs = [(switch_n, "VSS" if bit is None else f"DT{bit}", "VCN")]
        if bit is not None:
            pairs.append((switch_p, f"DB{bit}", "VCP"))
        for xs, gate, out in pairs:
            place(switch_cell, origin_x + xs, origin_y + sign * SWITCH_Y, mirrored)
            box("Metal1", xs + 0.07, -1.25, xs + 0.23, -0.5)
            box("GatPoly", xs - 0.03, -3.82, xs + 0.47, -3.38)
            box("Cont", xs + 0.09, -3.72, xs + 0.25, -3.56)
            box("Metal1", xs + 0.025, -3.785, xs + 0.315, -3.495)
            drop(origin_x + xs + 0.17, origin_y + sign * -3.5, channel, gate)
            drop(origin_x + xs + 0.66, origin_y + sign * -3.0, channel, out)

# -----------------------------------------------------------------------------
# Well, rails and ties
# -----------------------------------------------------------------------------

rails = []
for lower in (0, 2, 4):
    bottom = ROWS[lower][0] + UNIT_H
    rails.append(bottom)
    rect("Metal1", -2.6, bottom + 0.4, RIGHT + 0.9, bottom + RAIL_GAP - 0.4)
    place(rail_tap, 0.8, bottom + 0.8)
rect("Metal1", -2.6, rails[0] + 0.4, -1.3, rails[-1] + RAIL_GAP - 0.4)
rect("Metal1", RIGHT - 0.4, rails[0] + 0.4, RIGHT + 0.9, rails[-1] + RAIL_GAP - 0.4)
rect("NWell", -3.1, -1.3, RIGHT + 1.5, ROWS[-1][0] + 1.5)
label("Metal1.pin", "VDD", RIGHT - 0.4, rails[1] + 0.4, RIGHT + 0.9, rails[1] + RAIL_GAP - 0.4)

# -----------------------------------------------------------------------------
# Resistor pair
# -----------------------------------------------------------------------------
# Each side is a serpentine: segment k joins k+1 at the top for even k and at
# the bottom for odd k. RP links run on the near bottom and far top tracks,
# RN links on the other two, so that the two sides cross only on Metal2.


def slot_x(slot):
    return SLOT_X - SLOT_PITCH * slot


def stub(slot, end, to_y):
    x = slot_x(slot)
    head = RES_Y - 0.3 if end == "bottom" else RES_Y + 5.3
    rect("Metal1", x + 0.355, min(head, to_y), x + 0.645, max(head, to_y))


for slot in range(SLOTS):
    place(segment_cell, slot_x(slot), RES_Y)

tap_left = slot_x(SLOTS - 1) - 0.8
place(res_tap, tap_left, RES_Y - 3.4)
place(res_tap, tap_left, RES_Y + 7.6)
for slot in (0, SLOTS - 1):
    stub(slot, "bottom", RES_Y - 2.6)
    stub(slot, "top", RES_Y + 7.8)

for side, first, tracks in (("P", 1, ("near_bottom", "far_top")), ("N", 2, ("far_bottom", "near_top"))):
    for k in range(10):
        end, track = ("top", tracks[1]) if k % 2 == 0 else ("bottom", tracks[0])
        low = TRACKS[track]
        slots = (first + 2 * k, first + 2 * k + 2)
        for slot in slots:
            stub(slot, end, low if end == "top" else low + WIRE)
            via("Via1", slot_x(slot) + 0.5, low + WIRE / 2)
        rect("Metal2", slot_x(slots[1]) + 0.355, low, slot_x(slots[0]) + 0.645, low + WIRE)

    # terminal at the bottom of segment 0, out to its trunk
    net = "VC" + side
    low = TRACKS[tracks[0]]
    stub(first, "bottom", low + WIRE)
    via("Via1", slot_x(first) + 0.5, low + WIRE / 2)
    rect("Metal2", slot_x(first) + 0.355, low, trunk[net] + WIRE / 2, low + WIRE)
    via("Via2", trunk[net], low + WIRE / 2)

# VMID joins the free tops of segment 10 on both sides
vmid_left, vmid_right = slot_x(22) + 0.02, slot_x(21) + 0.98
rect("Metal1", vmid_left, RES_Y + 5.13, vmid_right, RES_Y + 5.43)
label("Metal1.pin", "VMID", vmid_left, RES_Y + 5.13, vmid_right, RES_Y + 5.43)

# substrate ties: both strips joined at the right end and out to VSS
tap_right = tap_left + res_width
rect("Metal1", tap_right - 0.5, RES_Y - 3.37, tap_right, RES_Y + 8.57)
rect("Metal1", tap_right - 0.6, RES_Y + 7.63, trunk["VSS"] + WIRE / 2, RES_Y + 8.57)
via("Via1", trunk["VSS"], RES_Y + 8.1)
via("Via2", trunk["VSS"], RES_Y + 8.1)
rect("Metal2", trunk["VSS"] - WIRE / 2, RES_Y + 7.8, trunk["VSS"] + WIRE / 2, RES_Y + 8.4)

# -----------------------------------------------------------------------------
# Trunks and ports
# -----------------------------------------------------------------------------

port_top = line_y(1, LINES[-1]) + 2.5
for net, x in trunk.items():
    bottom = line_y(0, net)
    if net == "VCP":
        bottom = TRACKS["near_bottom"]
    if net == "VCN":
        bottom = TRACKS["far_bottom"]
    if net == "VSS":
        bottom = RES_Y + 7.9
    rect("Metal3", x - WIRE / 2, bottom, x + WIRE / 2, port_top)
    label("Metal3.pin", net, x - WIRE / 2, port_top - 1.0, x + WIRE / 2, port_top)

os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
layout.write(os.path.join(ROOT, "build", "gds", f"{CELL}.gds"))
print(f"{CELL} size_um = {top.dbbox().width():.2f} x {top.dbbox().height():.2f}")
print_figures(layout, top)
