# =============================================================================
# hamvari_cascode.py   Isolated cascodes, level shift and its sink
# =============================================================================

import os
import sys

import klayout.db as db

sys.path.append(os.path.dirname(os.path.abspath(__file__)))

from figures import print_figures  # noqa: E402
from kit import LAYERS, ROOT  # noqa: E402

CELL = "hamvari_cascode"

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

LAYERS = dict(LAYERS)
LAYERS.update({
    "Via3":          (49, 0),
    "Metal4":        (50, 0),
    "Metal4.pin":    (50, 2),
    "Via4":          (66, 0),
    "Metal5":        (67, 0),
    "TopVia1":       (125, 0),
    "TopMetal1":     (126, 0),
    "TopMetal1.pin": (126, 2),
})
# The kit's KLayout LVS reads net names only from the text purpose (25).
for name in ("Metal1", "Metal2", "Metal3", "Metal4", "TopMetal1"):
    LAYERS[name + ".text"] = (LAYERS[name][0], 25)

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS   = ["Via1", "Via2", "Via3", "Via4"]

# -----------------------------------------------------------------------------
# Rules of the drawing (um)
# -----------------------------------------------------------------------------

VIA       = 0.19
WIRE      = 0.30
PAD       = (0.30, 0.50)     # metal under a via, long enough for Mn.d
TOP_VIA   = 0.42
TOP_PAD   = 1.64
ISLAND    = 0.62             # Metal5 under TopVia1

# -----------------------------------------------------------------------------
# Cascode tile, in um from the isolated p-well's lower left corner
# -----------------------------------------------------------------------------

FINGERS    = 4
CASCODE    = {"w": "50u", "l": "0.2u", "ng": str(FINGERS)}
ACTIVE     = 2.62            # PCell Activ, 4 fingers across
FINGER     = 12.5
GATE_PITCH = 0.58
RING       = 1.05            # isolbox n-well ring

# Every Activ in the isolated well keeps 0.59 um from its edge, because
# nmosi.b asks 1.24 um of nBuLay around it and the PCell's nBuLay reaches
# only 0.65 um past the well.
MARGIN     = 0.59
TIE_H      = 0.36
DEVICE_Y   = MARGIN + TIE_H + 0.03 + 0.30     # pSD.j from the tie's pSD to the gates
DEVICE_TOP = DEVICE_Y + FINGER
WELL_X     = MARGIN + ACTIVE + MARGIN
WELL_Y     = DEVICE_TOP + MARGIN
BOX_L      = WELL_X + 2 * RING
BOX_W      = WELL_Y + 2 * RING

GATE_X     = MARGIN + 0.44                    # first finger, gate riser
DRAIN_X    = MARGIN + 0.15 + (FINGERS - 1) * GATE_PITCH   # last drain strip, drain riser
EXIT_X     = GATE_X                           # tie down to D1 or D2
DRAIN_BUS  = DEVICE_TOP - 0.40
RING_X     = -0.54                            # ring contact, left side
RING_Y     = WELL_Y / 2

# -----------------------------------------------------------------------------
# Floorplan (um)
# -----------------------------------------------------------------------------
# The bottom band holds the VSS rail, CD1, MC1, the sink with G and MC2.  A
# channel above it carries VCN, VCP, IN, OUT and the DNW2 feed.  The resistor
# column and CLS sit above the channel.  The wells' nBuLay must keep 3.2 um
# apart (NBL.c), and the sink between them sets the gap.

RAIL_Y     = (0.20, 0.80)
TILE_Y     = RAIL_Y[1] + 0.50 + RING          # well origin
GAP        = 7.20                             # ring to ring
PITCH      = BOX_L + GAP

SLOT_X0    = 0.40
SLOT_PITCH = 1.40
SLOTS      = 17
CLS_SIDE   = 43.20                            # Metal5 plate
CLS_X      = SLOT_X0 + (SLOTS - 1) * SLOT_PITCH + 0.70 + 1.20
RIGHT      = CLS_X + CLS_SIDE

TILE_X2    = RIGHT - 1.0 - RING - WELL_X
TILE_X1    = TILE_X2 - PITCH
TILES      = (TILE_X1, TILE_X2)
REACH      = RIGHT - (TILE_X2 + DRAIN_X)      # drain riser to IN's via or OUT's pin

TILE_TOP   = TILE_Y + WELL_Y + RING
DRAIN_VIA  = TILE_TOP + 0.20
VC_Y       = TILE_TOP + 0.85
IO_Y       = TILE_TOP + 1.45
DNW_Y      = TILE_TOP + 2.15
CLS_Y      = TILE_TOP + 3.00
COLUMN_Y   = CLS_Y + 1.00
TOP        = CLS_Y + CLS_SIDE

EXIT_Y     = TILE_Y - RING - 0.30             # D exits turn to Metal3
CD1_SIDE   = 11.70                            # Metal5 plate
CD1_X      = TILE_X1 - RING - 2.20 - CD1_SIDE
CD1_Y      = RAIL_Y[1]
CD1_TAP_X  = CD1_X + CD1_SIDE + 0.67
CD1_TAP_Y  = CD1_Y + 2.50

SINK       = 2.68                             # PCell Activ of MLS1 and MLS2
GAP_LEFT   = TILE_X1 + WELL_X + RING
GAP_MID    = GAP_LEFT + GAP / 2
SINK_Y     = 1.50
SINK_TOP   = SINK_Y + 2.0

# Resistor column from the left: RW1C, RW1B, RW1A, RW2A, RW2B, RW2C, then
# RLS11 down to RLS1 next to CLS.  Slot pairs below are joined at that end.
TOP_LINKS    = [(0, 1), (2, 3), (4, 5)] + [(k, k + 1) for k in range(6, 16, 2)]
BOTTOM_LINKS = [(1, 2), (3, 4)] + [(k, k + 1) for k in range(7, 16, 2)]

if db.Library.library_by_name("SG13_dev") is None:
    raise RuntimeError("no SG13_dev library: run under klayout -zz with KLAYOUT_PATH set")

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell(CELL)
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    box = db.DBox(round(min(x1, x2), 3), round(min(y1, y2), 3), round(max(x1, x2), 3), round(max(y1, y2), 3))
    top.shapes(layer[name]).insert(box)


def square(name, x, y, side):
    rect(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def place(device, x, y, mirrored=False, **params):
    cell = layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in params.items()})
    trans = db.DTrans(db.DTrans.M90 if mirrored else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def pad(metal, x, y, vertical=True):
    across, along = PAD if vertical else PAD[::-1]
    rect(metal, x - across / 2, y - along / 2, x + across / 2, y + along / 2)


def stack(x, y, low, high):
    """Vias from metal index low up to high at one point, with pads."""
    for level in range(low, high):
        square(VIAS[level], x, y, VIA)
        pad(METALS[level], x, y)
        pad(METALS[level + 1], x, y)


def top_via(x, y):
    """Metal5 island, TopVia1 and a TopMetal1 pad."""
    square("Metal5", x, y, ISLAND)
    square("TopVia1", x, y, TOP_VIA)
    square("TopMetal1", x, y, TOP_PAD)


def hline(metal, x1, x2, y, width=WIRE):
    rect(metal, x1, y - width / 2, x2, y + width / 2)


def vline(metal, x, y1, y2, width=WIRE):
    rect(metal, x - width / 2, y1, x + width / 2, y2)


def pin(name, metal, x1, y1, x2, y2):
    rect(metal + ".pin", x1, y1, x2, y2)
    text = db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
    top.shapes(layer[metal + ".pin"]).insert(text)
    top.shapes(layer[metal + ".text"]).insert(text)


def gate_contact(x, length, edge, side):
    """Poly head with one row of contacts beyond the channel end at edge."""
    x1, x2 = x + 0.34, x + 0.34 + length
    count = int((length - 0.14 + 0.18 + 1e-6) / 0.34)
    start = x1 + (length - count * 0.16 - (count - 1) * 0.18) / 2
    near, far = edge + side * 0.25, edge + side * 0.41
    rect("GatPoly", x1, edge, x2, edge + side * 0.48)
    for i in range(count):
        cx = start + i * 0.34
        rect("Cont", cx, min(near, far), cx + 0.16, max(near, far))
    rect("Metal1", x1 + 0.02, edge + side * 0.2, x2 - 0.02, edge + side * 0.46)


# -----------------------------------------------------------------------------
# Cascode tiles
# -----------------------------------------------------------------------------
# MC1 and MC2 are drawn by one function at two translations, so that device,
# well, tie and every wire inside and just outside the ring are the same.


def tile(x0, y0):
    def box(name, x1, y1, x2, y2):
        rect(name, x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    place("isolbox", x0, y0, l=f"{BOX_L:.2f}u", w=f"{BOX_W:.2f}u", cont_ring="O")
    place("nmos", x0 + MARGIN, y0 + DEVICE_Y, **CASCODE)

    # tie, also the source bus
    place("ptap1", x0 + MARGIN, y0 + MARGIN, w=f"{WELL_X - 2 * MARGIN:.2f}u", l=f"{TIE_H:.2f}u")
    box("Metal1", MARGIN + 0.03, MARGIN + 0.03, WELL_X - MARGIN - 0.03, MARGIN + TIE_H - 0.03)
    for strip in range(0, FINGERS + 1, 2):
        left = MARGIN + 0.07 + strip * GATE_PITCH
        box("Metal1", left, MARGIN + 0.1, left + 0.16, DEVICE_Y + 0.1)

    # gate bar over all fingers
    last = GATE_X + (FINGERS - 1) * GATE_PITCH
    box("GatPoly", GATE_X - 0.15, DEVICE_TOP + 0.18, last + 0.15, DEVICE_TOP + 0.48)
    for finger in range(FINGERS):
        cx = GATE_X + finger * GATE_PITCH
        box("Cont", cx - 0.08, DEVICE_TOP + 0.25, cx + 0.08, DEVICE_TOP + 0.41)
    box("Metal1", GATE_X - 0.20, DEVICE_TOP + 0.20, last + 0.20, DEVICE_TOP + 0.46)

    # drains onto a Metal2 bus, riser at the last strip
    for strip in range(1, FINGERS + 1, 2):
        cx = MARGIN + 0.15 + strip * GATE_PITCH
        box("Metal1", cx - 0.105, DRAIN_BUS - 0.145, cx + 0.105, DRAIN_BUS + 0.145)
        square("Via1", x0 + cx, y0 + DRAIN_BUS, VIA)
    box("Metal2", MARGIN + 0.15 + GATE_PITCH - 0.145, DRAIN_BUS - 0.145, DRAIN_X + 0.145, DRAIN_BUS + 0.145)
    vline("Metal2", x0 + DRAIN_X, y0 + DRAIN_BUS - 0.145, DRAIN_VIA + 0.145, 0.29)
    stack(x0 + DRAIN_X, DRAIN_VIA, 1, 2)
    vline("Metal3", x0 + DRAIN_X, DRAIN_VIA, IO_Y + WIRE / 2)

    # gate riser
    square("Via1", x0 + GATE_X, y0 + DEVICE_TOP + 0.33, VIA)
    vline("Metal2", x0 + GATE_X, y0 + DEVICE_TOP + 0.185, VC_Y + WIRE / 2, 0.29)

    # source and tie down to the D port
    square("Via1", x0 + EXIT_X, y0 + MARGIN + TIE_H / 2, VIA)
    vline("Metal2", x0 + EXIT_X, EXIT_Y - 0.145, y0 + MARGIN + TIE_H / 2 + 0.145, 0.29)
    stack(x0 + EXIT_X, EXIT_Y, 1, 2)
    vline("Metal3", x0 + EXIT_X, 0.0, EXIT_Y)

    # ring contact, up to Metal4
    stack(x0 + RING_X, y0 + RING_Y, 0, 3)


for x in TILES:
    tile(x, TILE_Y)

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

mc1, mc2 = TILES
hline("Metal2", 0.0, mc1 + GATE_X + 0.145, VC_Y)
hline("Metal2", mc2 + GATE_X - 0.145, RIGHT, VC_Y)
pin("VCN", "Metal2", 0.0, VC_Y - WIRE / 2, 0.4, VC_Y + WIRE / 2)
pin("VCP", "Metal2", RIGHT - 0.4, VC_Y - WIRE / 2, RIGHT, VC_Y + WIRE / 2)

# IN and OUT leave their drain risers the same way, over the same length
in_x = mc1 + DRAIN_X + REACH
hline("Metal3", mc1 + DRAIN_X - WIRE / 2, in_x, IO_Y)
hline("Metal3", mc2 + DRAIN_X - WIRE / 2, RIGHT, IO_Y)
pin("OUT", "Metal3", RIGHT - 0.4, IO_Y - WIRE / 2, RIGHT, IO_Y + WIRE / 2)
stack(in_x, IO_Y, 2, 4)
top_via(in_x, IO_Y)
rect("TopMetal1", in_x - TOP_PAD / 2, IO_Y, in_x + TOP_PAD / 2, CLS_Y + 1.5)

# -----------------------------------------------------------------------------
# Sink MLS1 and MLS2, mirrored about G
# -----------------------------------------------------------------------------

sink_left = GAP_MID - 0.27 - SINK
sink_right = GAP_MID + 0.27 + SINK
place("nmos", sink_left, SINK_Y, w="2u", l="2u", ng="1")
place("nmos", sink_right, SINK_Y, mirrored=True, w="2u", l="2u", ng="1")
gate_contact(sink_left, 2.0, SINK_TOP, +1)
gate_contact(sink_right - SINK, 2.0, SINK_TOP, +1)

# sources to the rail, drains to G
for x in (sink_left + 0.07, sink_right - 0.23):
    rect("Metal1", x, RAIL_Y[1] - 0.1, x + 0.16, SINK_Y + 0.1)
rect("Metal1", sink_left + 2.45, SINK_Y + 0.855, sink_right - 2.45, SINK_Y + 1.145)
stack(GAP_MID, SINK_Y + 1.0, 0, 2)

# VBN bar over both heads, out to the bottom edge
vbn_x = GAP_LEFT + 0.35
rect("Metal1", vbn_x - 0.145, SINK_TOP + 0.20, sink_right - 0.36, SINK_TOP + 0.46)
square("Via1", vbn_x, SINK_TOP + 0.33, VIA)
vline("Metal2", vbn_x, 0.0, SINK_TOP + 0.475, 0.29)
pin("VBN", "Metal2", vbn_x - 0.145, 0.0, vbn_x + 0.145, 0.4)

# G from the CLS plate down through the gap to the sink and the bottom edge
vline("Metal5", GAP_MID, IO_Y - 0.25, CLS_Y + 0.6, 0.5)
stack(GAP_MID, IO_Y, 2, 4)
vline("Metal3", GAP_MID, 0.0, IO_Y)
pin("G", "Metal3", GAP_MID - WIRE / 2, 0.0, GAP_MID + WIRE / 2, 0.4)

# -----------------------------------------------------------------------------
# D1 and D2
# -----------------------------------------------------------------------------

for name, x in (("D1", mc1), ("D2", mc2)):
    pin(name, "Metal3", x + EXIT_X - WIRE / 2, 0.0, x + EXIT_X + WIRE / 2, 0.4)

# CD1, top plate on D1 through a TopMetal1 tab on its right side
place("cmim", CD1_X + 0.6, CD1_Y + 0.6, w="10.5u", l="10.5u")
stack(CD1_TAP_X, CD1_TAP_Y, 2, 4)
top_via(CD1_TAP_X, CD1_TAP_Y)
rect("TopMetal1", CD1_X + CD1_SIDE - 1.2, CD1_TAP_Y - TOP_PAD / 2, CD1_TAP_X, CD1_TAP_Y + TOP_PAD / 2)
vline("Metal3", CD1_TAP_X, EXIT_Y - WIRE / 2, CD1_TAP_Y)
hline("Metal3", CD1_TAP_X - WIRE / 2, mc1 + EXIT_X + WIRE / 2, EXIT_Y)

# bottom plate to the rail
stack(CD1_X + 0.3, CD1_Y + 0.3, 0, 4)
rect("Metal1", CD1_X + 0.15, RAIL_Y[1] - 0.1, CD1_X + 0.45, CD1_Y + 0.3)

# -----------------------------------------------------------------------------
# VSS rail
# -----------------------------------------------------------------------------

rail_x1, rail_x2 = CD1_X, RIGHT - 0.4
place("ptap1", rail_x1, RAIL_Y[0], w=f"{rail_x2 - rail_x1:.2f}u", l=f"{RAIL_Y[1] - RAIL_Y[0]:.2f}u")
rect("Metal1", rail_x1 + 0.03, RAIL_Y[0] + 0.03, rail_x2 - 0.03, RAIL_Y[1] - 0.03)
pin("VSS", "Metal1", rail_x1 + 0.1, RAIL_Y[0] + 0.1, rail_x1 + 1.0, RAIL_Y[1] - 0.1)

# -----------------------------------------------------------------------------
# CLS
# -----------------------------------------------------------------------------

place("cmim", CLS_X + 0.6, CLS_Y + 0.6, w="42u", l="42u")

# IN on the top edge, over the top plate
in_pin_x = CLS_X + CLS_SIDE / 2
rect("TopMetal1", in_pin_x - 1.0, CLS_Y + 41.0, in_pin_x + 1.0, TOP)
pin("IN", "TopMetal1", in_pin_x - 1.0, TOP - 0.5, in_pin_x + 1.0, TOP)

# -----------------------------------------------------------------------------
# Resistor column
# -----------------------------------------------------------------------------


def slot_x(slot):
    return SLOT_X0 + slot * SLOT_PITCH


def head(slot, end):
    """Centre of the Metal1 head at the top or bottom of a segment."""
    return slot_x(slot) + 0.25, COLUMN_Y + (34.28 if end == "top" else -0.28)


for slot in range(SLOTS):
    place("rppd", slot_x(slot), COLUMN_Y, w="0.5u", l="34u", b="0")
for links, end in ((TOP_LINKS, "top"), (BOTTOM_LINKS, "bottom")):
    for a, b in links:
        _, y = head(a, end)
        rect("Metal1", slot_x(a) + 0.02, y - 0.15, slot_x(b) + 0.48, y + 0.15)

# IN at the top of RLS1, through a TopMetal1 tab from CLS
x, y = head(16, "top")
stack(x, y, 0, 4)
top_via(x, y)
rect("TopMetal1", x, y - TOP_PAD / 2, CLS_X + 1.5, y + TOP_PAD / 2)

# G at the bottom of RLS11, on Metal5 into the CLS plate
x, y = head(6, "bottom")
stack(x, y, 0, 4)
hline("Metal5", x - 0.15, CLS_X + 0.6, y)

# VDD at the tops of RW1A and RW2A, out to the left edge
x, y = head(2, "top")
stack(x, y, 0, 1)
hline("Metal2", 0.0, x + 0.15, y)
pin("VDD", "Metal2", 0.0, y - WIRE / 2, 0.4, y + WIRE / 2)

# Deep n-well feeds from the bottoms of RW1C and RW2C to the rings.  DNW1
# runs under CD1 rather than in the channel, because side by side the two
# feeds coupled 6 fF.
for slot, tile_x, y_track, name in ((0, mc1, TILE_Y + RING_Y, "DNW1"), (5, mc2, DNW_Y, "DNW2")):
    x, y = head(slot, "bottom")
    stack(x, y, 0, 3)
    vline("Metal4", x, y_track - WIRE / 2, y + 0.25)
    ring_x, ring_y = tile_x + RING_X, TILE_Y + RING_Y
    vline("Metal4", ring_x, ring_y - 0.25, y_track + WIRE / 2)
    hline("Metal4", x - WIRE / 2, ring_x + WIRE / 2, y_track)
    pin(name, "Metal4", x + 1.0, y_track - WIRE / 2, x + 1.4, y_track + WIRE / 2)

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(os.path.join(ROOT, "build", "gds", f"{CELL}.gds"), options)

box = top.dbbox()
print(f"{CELL} size_um = {box.width():.2f} x {box.height():.2f}")
print(f"{CELL} isolbox l = {BOX_L:.2f}u w = {BOX_W:.2f}u")
print_figures(layout, top)
