# =============================================================================
# figures.py   Latch-up reach and wide-line space of a cell
# =============================================================================

import math

import klayout.db as db
import numpy

# -----------------------------------------------------------------------------
# SG13G2 layers
# -----------------------------------------------------------------------------

ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
CONT        = (6, 0)
METAL1      = (8, 0)

# name, layer, wide above (um), run above (um); TopMetal1 has no wide-line rule
METALS = (
    ("Metal1",    (8, 0),    0.30,  1.0),
    ("Metal2",    (10, 0),   0.39,  1.0),
    ("Metal3",    (30, 0),   0.39,  1.0),
    ("Metal4",    (50, 0),   0.39,  1.0),
    ("Metal5",    (67, 0),   0.39,  1.0),
    ("TopMetal2", (134, 0),  5.00, 50.0),
)

SAMPLE_STEP_UM  = 0.1
SPACE_SEARCH_UM = 10.0


def region(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# -----------------------------------------------------------------------------
# LU.b reach
# -----------------------------------------------------------------------------

def trapezoid_samples(trapezoid, dbu):
    points = [(p.x, p.y) for p in trapezoid.each_point()]
    bottom = min(y for _, y in points)
    top = max(y for _, y in points)
    low = [x for x, y in points if y == bottom]
    high = [x for x, y in points if y == top]
    rows = max(2, math.ceil((top - bottom) * dbu / SAMPLE_STEP_UM) + 1)
    samples = []
    for share in numpy.linspace(0.0, 1.0, rows):
        left = (min(low) + share * (min(high) - min(low))) * dbu
        right = (max(low) + share * (max(high) - max(low))) * dbu
        y = (bottom + share * (top - bottom)) * dbu
        columns = max(2, math.ceil((right - left) / SAMPLE_STEP_UM) + 1)
        samples.extend((x, y) for x in numpy.linspace(left, right, columns))
    return samples


def distance_to_segments(points, segments):
    start = segments[:, 0:2]
    direction = segments[:, 2:4] - start
    length2 = numpy.maximum((direction ** 2).sum(axis=1), 1e-12)
    nearest = numpy.empty(len(points))
    for first in range(0, len(points), 4096):
        block = points[first:first + 4096]
        offset = block[:, None, :] - start[None, :, :]
        share = numpy.clip((offset * direction[None, :, :]).sum(axis=2) / length2, 0.0, 1.0)
        gap = offset - share[:, :, None] * direction[None, :, :]
        nearest[first:first + 4096] = numpy.sqrt((gap ** 2).sum(axis=2)).min(axis=1)
    return nearest


def lu_b_reach(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    well_or_block = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    n_plus = activ - region(layout, cell, PSD) - region(layout, cell, NSD_BLOCK) - well_or_block
    p_plus = (activ & region(layout, cell, PSD)) - well_or_block
    contacted = region(layout, cell, CONT) & region(layout, cell, METAL1)
    ties = p_plus.interacting(contacted)
    if n_plus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    # N+ is sampled on a 0.1 um grid inside each trapezoid, its edges included
    samples = []
    for polygon in n_plus.each():
        for trapezoid in polygon.decompose_trapezoids():
            samples.extend(trapezoid_samples(trapezoid, dbu))
    segments = numpy.array([(edge.p1.x * dbu, edge.p1.y * dbu, edge.p2.x * dbu, edge.p2.y * dbu)
                            for edge in ties.edges().each()])
    return float(distance_to_segments(numpy.array(samples), segments).max())


# -----------------------------------------------------------------------------
# Space beside wide lines
# -----------------------------------------------------------------------------

def wide_space(layout, cell, layer, wide_um, run_um):
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    half = round(wide_um / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None

    # Built as the kit's M1.e and Mn.e checks, but unshielded: a wide edge
    # that lies on its own line's edge otherwise hides the space in front of
    # it. A wide line with no neighbour within 10 um over a long enough run
    # also reads "none".
    pairs = metal.separation_check(wide, round(SPACE_SEARCH_UM / dbu), False, db.Metrics.Projection,
                                   None, round(run_um / dbu) + 1, None, False)
    distances = [pair.distance() * dbu for pair in pairs.each() if pair.distance() > 0]
    return min(distances) if distances else None


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def formatted(value):
    if value is None:
        return "none"
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


def print_figures(layout, cell):
    print(f"{cell.name} lu_b_max_um = {formatted(lu_b_reach(layout, cell))}")
    for name, layer, wide_um, run_um in METALS:
        print(f"{cell.name} wide_space_min_um_{name} = {formatted(wide_space(layout, cell, layer, wide_um, run_um))}")
