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
# Level shift and sink, as in the schematic
# -----------------------------------------------------------------------------

RLS_SEGMENTS = 11            # rppd w = 0.5 um, IN to G in series
RLS_LENGTH   = 34.0          # um
SINK_UNITS   = 2             # nmos w = 2 um, l = 2 um
SINK_HALF    = False         # one more at w = 1 um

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
# The bottom band holds the VSS rail, the deep n-well feeds XPW1 and XPW2,
# CD1, MC1, the sink with G and MC2.  A channel above it carries VCN, VCP,
# IN, OUT and the DNW2 feed.  The resistor column and CLS sit above the
# channel.  The wells' nBuLay must keep 3.2 um apart (NBL.c), and the sink
# between them sets the gap.

RAIL_Y     = (0.20, 0.80)
TILE_Y     = RAIL_Y[1] + 0.50 + RING          # well origin
GAP        = 7.20                             # ring to ring
PITCH      = BOX_L + GAP

SLOT_X0    = 0.40
SLOT_PITCH = 1.40
CLS_SIDE   = 43.20                            # Metal5 plate
CLS_X      = SLOT_X0 + (RLS_SEGMENTS - 1) * SLOT_PITCH + 0.70 + 1.20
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

SINK       = 2.68                             # PCell Activ of a sink unit
GAP_LEFT   = TILE_X1 + WELL_X + RING
GAP_MID    = GAP_LEFT + GAP / 2
SINK_Y     = 1.50
SINK_PITCH = 3.20                             # row to row, two units a row

# The feeds sit left of CD1, mirrored about their joined sources, with
# XPW2's drain on the outer left and XPW1's on the right towards MC1.
FEED       = {"w": "1u", "l": "5u", "ng": "1"}
FEED_L     = 5.0
FEED_SHIFT = 0.35                             # axis to a source's Activ, for pSD.b
FEED_SPAN  = FEED_SHIFT + 5.68                # axis to a drain's Activ
FEED_AXIS  = CD1_X - 1.50 - 0.60 - FEED_SPAN
FEED_Y     = RAIL_Y[1] + 1.20
FEED_DRAIN = FEED_SHIFT + 5.53                # axis to a drain strip
# The ntap1 PCell draws its own nBuLay, 0.24 um round the Activ, so the tie
# is 1 um tall for NBL.a and keeps 0.8 um from the drains for NBL.f.
FEED_TIE_Y = FEED_Y + 1.0 + 0.80
FEED_TIE_H = 1.00
FEED_WELL  = (FEED_AXIS - FEED_SPAN - 0.60, RAIL_Y[1] + 0.50,
              FEED_AXIS + FEED_SPAN + 0.60, FEED_TIE_Y + FEED_TIE_H + 0.40)

# Resistor column from the left: RLS with the highest number at slot 0 down
# to RLS1 next to CLS, whose top is IN.  Neighbours are joined at the bottom
# and the top in turn from the IN end, and G is the free end of slot 0.
COLUMN_TOP = COLUMN_Y + RLS_LENGTH + 0.28     # Metal1 head centres
COLUMN_BOT = COLUMN_Y - 0.28
LAST       = RLS_SEGMENTS - 1
LINKS      = [(slot, slot + 1, "bottom" if (LAST - slot) % 2 else "top") for slot in range(LAST)]
G_END      = "bottom" if LAST % 2 == 0 else "top"

# fit of the counts
SINK_ROWS  = (SINK_UNITS + SINK_HALF + 1) // 2
if FEED_WELL[0] < 0.0 or COLUMN_TOP + 0.5 > TOP or SINK_Y + SINK_ROWS * SINK_PITCH > TILE_TOP:
    raise RuntimeError("the feeds, the resistor column or the sink no longer fit the floorplan")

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


def gate_contact(x, length, edge, side, inset=0.02):
    """Poly head with one row of contacts beyond the channel end at edge,
    its Metal1 inset from the poly ends."""
    x1, x2 = x + 0.34, x + 0.34 + length
    count = int((length - 0.14 + 0.18 + 1e-6) / 0.34)
    start = x1 + (length - count * 0.16 - (count - 1) * 0.18) / 2
    near, far = edge + side * 0.25, edge + side * 0.41
    rect("GatPoly", x1, edge, x2, edge + side * 0.48)
    for i in range(count):
        cx = start + i * 0.34
        rect("Cont", cx, min(near, far), cx + 0.16, max(near, far))
    rect("Metal1", x1 + inset, edge + side * 0.2, x2 - inset, edge + side * 0.46)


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
# Sink, two units a row mirrored about G
# -----------------------------------------------------------------------------
# A half unit keeps its top in line with the full ones so that the gate
# heads of a row meet.  The heads' Metal1 stops 0.18 um short of the source
# strips, which run on down to the rail past the rows below.

sink = [2.0] * SINK_UNITS + [1.0] * SINK_HALF
sink_left = GAP_MID - 0.27 - SINK
sink_right = GAP_MID + 0.27 + SINK
vbn_x = sink_left + 0.34 + 1.0

for first in range(0, len(sink), 2):
    row = sink[first:first + 2]
    row_top = SINK_Y + first // 2 * SINK_PITCH + 2.0
    for side, width in enumerate(row):
        x, source_x = (sink_left, sink_left + 0.07) if side == 0 else (sink_right, sink_right - 0.23)
        place("nmos", x, row_top - width, mirrored=side == 1, w=f"{width:g}u", l="2u", ng="1")
        gate_contact(x if side == 0 else x - SINK, 2.0, row_top, +1, inset=0.07)
        rect("Metal1", source_x, RAIL_Y[1] - 0.1, source_x + 0.16, row_top - width + 0.1)

    # drains to G
    drain_y = row_top - min(row) / 2
    drain_end = sink_right - 2.45 if len(row) == 2 else GAP_MID
    rect("Metal1", sink_left + 2.45, drain_y - 0.145, drain_end, drain_y + 0.145)
    stack(GAP_MID, drain_y, 0, 2)

    # VBN bar over the heads
    if len(row) == 2:
        rect("Metal1", sink_left + 0.41, row_top + 0.20, sink_right - 0.41, row_top + 0.46)
    square("Via1", vbn_x, row_top + 0.33, VIA)

# VBN out to the bottom edge
vline("Metal2", vbn_x, 0.0, row_top + 0.475, 0.29)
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

rail_x1, rail_x2 = FEED_WELL[0], RIGHT - 0.4
place("ptap1", rail_x1, RAIL_Y[0], w=f"{rail_x2 - rail_x1:.2f}u", l=f"{RAIL_Y[1] - RAIL_Y[0]:.2f}u")
rect("Metal1", rail_x1 + 0.03, RAIL_Y[0] + 0.03, rail_x2 - 0.03, RAIL_Y[1] - 0.03)
pin("VSS", "Metal1", rail_x1 + 0.1, RAIL_Y[0] + 0.1, rail_x1 + 1.0, RAIL_Y[1] - 0.1)

# -----------------------------------------------------------------------------
# Deep n-well feeds XPW1 and XPW2
# -----------------------------------------------------------------------------

pw2_x, pw1_x = FEED_AXIS - FEED_SHIFT, FEED_AXIS + FEED_SHIFT
place("pmos", pw2_x, FEED_Y, mirrored=True, **FEED)
place("pmos", pw1_x, FEED_Y, **FEED)
rect("NWell", *FEED_WELL)

# VDD tie above both
tie_x1, tie_x2 = FEED_AXIS - FEED_SPAN, FEED_AXIS + FEED_SPAN
place("ntap1", tie_x1, FEED_TIE_Y, w=f"{tie_x2 - tie_x1:.2f}u", l=f"{FEED_TIE_H:.2f}u")
rect("Metal1", tie_x1 + 0.03, FEED_TIE_Y + 0.03, tie_x2 - 0.03, FEED_TIE_Y + FEED_TIE_H - 0.03)

# sources joined on the axis and up to the tie
source_x = FEED_SHIFT + 0.23
rect("Metal1", FEED_AXIS - source_x, FEED_Y + 0.30, FEED_AXIS + source_x, FEED_TIE_Y + FEED_TIE_H / 2)

# gates on one bar, down to the rail
gate_contact(pw2_x - 5.68, FEED_L, FEED_Y, -1)
gate_contact(pw1_x, FEED_L, FEED_Y, -1)
rect("Metal1", pw2_x - 5.32, FEED_Y - 0.46, pw1_x + 5.32, FEED_Y - 0.20)
vline("Metal1", FEED_AXIS, RAIL_Y[1] - 0.1, FEED_Y - 0.3)

# VDD out to the left edge
vdd_x, vdd_y = tie_x1 + 0.5, FEED_TIE_Y + FEED_TIE_H / 2
square("Via1", vdd_x, vdd_y, VIA)
hline("Metal2", 0.0, vdd_x + 0.15, vdd_y)
pin("VDD", "Metal2", 0.0, vdd_y - WIRE / 2, 0.4, vdd_y + WIRE / 2)

# Drains to the rings.  DNW1 runs under CD1 rather than in the channel,
# because side by side the two feeds coupled 6 fF.
for x, tile_x, y_track, name in ((FEED_AXIS + FEED_DRAIN, mc1, TILE_Y + RING_Y, "DNW1"),
                                 (FEED_AXIS - FEED_DRAIN, mc2, DNW_Y, "DNW2")):
    y = FEED_Y + 0.5
    stack(x, y, 0, 3)
    vline("Metal4", x, y - 0.25, y_track + WIRE / 2)
    ring_x, ring_y = tile_x + RING_X, TILE_Y + RING_Y
    vline("Metal4", ring_x, ring_y - 0.25, y_track + WIRE / 2)
    hline("Metal4", x - WIRE / 2, ring_x + WIRE / 2, y_track)
    pin(name, "Metal4", x + 1.0, y_track - WIRE / 2, x + 1.4, y_track + WIRE / 2)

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
    return slot_x(slot) + 0.25, COLUMN_TOP if end == "top" else COLUMN_BOT


for slot in range(RLS_SEGMENTS):
    place("rppd", slot_x(slot), COLUMN_Y, w="0.5u", l=f"{RLS_LENGTH:g}u", b="0")
for a, b, end in LINKS:
    _, y = head(a, end)
    rect("Metal1", slot_x(a) + 0.02, y - 0.15, slot_x(b) + 0.48, y + 0.15)

# IN at the top of RLS1, through a TopMetal1 tab from CLS
x, y = head(LAST, "top")
stack(x, y, 0, 4)
top_via(x, y)
rect("TopMetal1", x, y - TOP_PAD / 2, CLS_X + 1.5, y + TOP_PAD / 2)

# G at the free end of slot 0, on Metal5 into the CLS plate.  From a top
# end the line drops 1 um to pass below IN's Metal5 island.
x, y = head(0, G_END)
stack(x, y, 0, 4)
g_y = y if G_END == "bottom" else y - 1.0
vline("Metal5", x, g_y, y)
hline("Metal5", x - 0.15, CLS_X + 0.6, g_y)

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
