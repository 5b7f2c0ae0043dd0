# =============================================================================
# png.py   Layout picture of a drawn cell for the documents
# =============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIDTH_PX = 800

# -----------------------------------------------------------------------------
# Palette
# -----------------------------------------------------------------------------

# name, layer, colour, fill pattern (0 solid, 1 hollow, 5 and 9 light
# hatches); listed bottom up, since KLayout paints its last entry on top
PALETTE = (
    ("NWell",      (31, 0),  0xC8B400, 1),
    ("pSD",        (14, 0),  0xE377C2, 1),
    ("Activ",      (1, 0),   0x2CA02C, 0),
    ("PolyRes",    (128, 0), 0x8C564B, 1),
    ("GatPoly",    (5, 0),   0xD62728, 0),
    ("Cont",       (6, 0),   0x000000, 1),
    ("Metal1",     (8, 0),   0x1F77B4, 5),
    ("MIM",        (36, 0),  0x9467BD, 1),
    ("Via1",       (19, 0),  0x000000, 1),
    ("Metal2",     (10, 0),  0xFF7F0E, 9),
    ("Via2",       (29, 0),  0x000000, 1),
    ("Metal3",     (30, 0),  0x17BECF, 0),
    ("Via3",       (49, 0),  0x000000, 1),
    ("Metal4",     (50, 0),  0x7F7F7F, 5),
    ("Via4",       (66, 0),  0x000000, 1),
    ("Metal5",     (67, 0),  0xBCBD22, 9),
    ("TopMetal1",  (126, 0), 0x9467BD, 1),
    ("TopMetal2",  (134, 0), 0x8C564B, 1),
    ("Metal1 pin", (8, 2),   0x000000, 1),
    ("Metal2 pin", (10, 2),  0x000000, 1),
    ("Metal3 pin", (30, 2),  0x000000, 1),
    ("Metal4 pin", (50, 2),  0x000000, 1),
    ("Metal5 pin", (67, 2),  0x000000, 1),
)

def main():
    if len(sys.argv) != 2:
        sys.exit("usage: png.py CELL")
    cell = sys.argv[1]
    gds = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    png = os.path.join(ROOT, "doc", f"layout_{cell}.png")
    if not os.path.isfile(gds):
        sys.exit(f"png.py: {gds} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.4")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top.name != cell:
        sys.exit(f"png.py: the top cell of {gds} is {top.name}, not {cell}")

    # Only the palette's layers
    view.clear_layers()
    for name, (layer, datatype), colour, pattern in PALETTE:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # A margin of 3% keeps the port labels on the cell edge in the picture
    box = top.dbbox()
    margin = 0.03 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    view.zoom_box(box)
    height = max(100, round(WIDTH_PX * box.height() / max(box.width(), 1e-3)))
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image_with_options(png, WIDTH_PX, min(height, 2 * WIDTH_PX), 0, 0, 0, db.DBox(), False)
    print(f"{png}: {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    main()
