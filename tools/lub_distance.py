#!/usr/bin/env python3
# ============================================================================
# lub_distance.py   Worst N+ to substrate tie distance, rule LU.b
# ============================================================================
#
# Rule LU.b of the SG13G2 Layout Rules (section 7.2, Latch-up) holds every
# point of N+ Activ in PWell within 20 um of a pSD-PWell tie. The kit's
# KLayout deck only flags N+ areas that miss a grown tie region entirely, so
# the distance is measured here instead.

import argparse
import os
import sys

# OpenBLAS starts a busy thread per core when numpy loads. The script does no
# linear algebra, so it is held to one thread to leave the cores to others.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import klayout.db as db
import numpy

LIMIT = 20.0
GRID  = 0.05
TILE  = 2.0

# Layers as the kit deck reads them (layer, datatype)
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

EXIT_VIOLATION = 1
EXIT_ERROR     = 2


def stop(message):
    print(f"lub_distance: {message}", file=sys.stderr)
    sys.exit(EXIT_ERROR)


# ----------------------------------------------------------------------------
# Layout and layers
# ----------------------------------------------------------------------------

def open_cell(path, name):
    if not os.path.isfile(path):
        stop(f"{path}: not found or not a file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        stop(f"{path}: not a readable layout ({str(error).strip()})")

    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            stop(f"{path}: no cell {name}")
        return layout, cell
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        stop(f"{path}: {len(tops)} top cells, name the one to check")
    return layout, layout.cell(tops[0])


def flat(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# The derivations copy the deck's common ones and its LU.b table:
#   pwell    = CHIP.not(pwell_block).not(nwell_drw).not(digisub_gap)
#   nactiv   = activ_drw.not(psd_drw.join(nsd_block))
#   ptap     = activ_drw.and(psd_drw).and(pwell)
#   nact_fet = nactiv.and(pwell)
def derive(layout, cell):
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    digisub = flat(layout, cell, DIGISUB)

    nanometre = max(1, round(0.001 / layout.dbu))
    digisub_gap = digisub - digisub.sized(-nanometre)
    chip = db.Region(cell.bbox())
    pwell = (chip - flat(layout, cell, PWELL_BLOCK)
             - flat(layout, cell, NWELL) - digisub_gap)

    nactiv = activ - (psd + flat(layout, cell, NSD_BLOCK))
    ties = activ & psd & pwell
    return nactiv & pwell, ties


# ----------------------------------------------------------------------------
# Samples and tie edges
# ----------------------------------------------------------------------------

def spread(counts):
    # Index of each output element within its own group
    starts = numpy.cumsum(counts) - counts
    return numpy.arange(counts.sum()) - numpy.repeat(starts, counts)


# The N+ is sampled on a 0.05 um grid clipped to each trapezoid of the
# region, with both ends of every row, so every vertex is a sample. Each
# sample's distance to the nearest tie edge is exact, and no sample lies
# inside a tie because N+ and ties never overlap. The result never exceeds
# the true maximum, and on Manhattan and 45-degree shapes it falls short of
# it by at most 0.036 um (half the diagonal of a grid cell).
def samples(region, dbu):
    shapes = []
    for trapezoid in region.decompose_trapezoids_to_region().each():
        points = [(p.x * dbu, p.y * dbu) for p in trapezoid.each_point_hull()]
        bottom = min(y for x, y in points)
        top = max(y for x, y in points)
        low = [x for x, y in points if y == bottom]
        high = [x for x, y in points if y == top]
        shapes.append((bottom, top, min(low), max(low), min(high), max(high)))
    bottom, top, low_left, low_right, high_left, high_right = numpy.array(shapes).T

    # rows, evenly spaced and at most one grid step apart
    height = top - bottom
    row_counts = numpy.ceil(height / GRID - 1e-9).astype(int) + 1
    owner = numpy.repeat(numpy.arange(len(shapes)), row_counts)
    fraction = spread(row_counts) / numpy.repeat(row_counts - 1, row_counts)
    rows = bottom[owner] + height[owner] * fraction
    left = low_left[owner] + (high_left[owner] - low_left[owner]) * fraction
    right = low_right[owner] + (high_right[owner] - low_right[owner]) * fraction

    # grid points inside each row, then both row ends
    first = numpy.ceil(left / GRID)
    last = numpy.floor(right / GRID)
    counts = numpy.maximum(last - first + 1, 0).astype(int)
    inner = (numpy.repeat(first, counts) + spread(counts)) * GRID
    x = numpy.concatenate([inner, left, right])
    y = numpy.concatenate([numpy.repeat(rows, counts), rows, rows])
    return x, y


def tie_edges(ties, dbu):
    edges = numpy.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y)
                         for e in ties.edges().each() if not e.is_degenerate()],
                        dtype=float) * dbu
    start = edges[:, 0:2]
    step = edges[:, 2:4] - start
    return start, step, (step ** 2).sum(axis=1)


def feet(px, py, edges):
    # Nearest point of each edge to each point, and its squared distance
    start, step, length2 = edges
    t = ((px - start[:, 0]) * step[:, 0] + (py - start[:, 1]) * step[:, 1]) / length2
    t = numpy.clip(t, 0.0, 1.0)
    foot_x = start[:, 0] + t * step[:, 0]
    foot_y = start[:, 1] + t * step[:, 1]
    return foot_x, foot_y, (px - foot_x) ** 2 + (py - foot_y) ** 2


def nearest(x, y, edges):
    distance = numpy.empty(len(x))
    near_x = numpy.empty(len(x))
    near_y = numpy.empty(len(x))
    chunk = max(1, 2_000_000 // len(edges[2]))
    for first in range(0, len(x), chunk):
        span = slice(first, first + chunk)
        foot_x, foot_y, squared = feet(x[span, None], y[span, None], edges)
        pick = numpy.argmin(squared, axis=1)
        index = numpy.arange(len(pick))
        distance[span] = numpy.sqrt(squared[index, pick])
        near_x[span] = foot_x[index, pick]
        near_y[span] = foot_y[index, pick]
    return distance, near_x, near_y


# ----------------------------------------------------------------------------
# Worst sample
# ----------------------------------------------------------------------------

# Samples are grouped in 2 um tiles and the tiles searched by falling bound.
# The distance moves no faster than the point, so no sample of a tile is
# farther than its centre's distance plus the tile radius. The search stops
# at the first tile whose bound cannot beat the worst sample found, and the
# result equals that of checking every sample.
def worst(x, y, edges):
    tile_x = numpy.floor(x / TILE).astype(numpy.int64)
    tile_y = numpy.floor(y / TILE).astype(numpy.int64)
    key = (tile_x - tile_x.min()) * (tile_y.max() - tile_y.min() + 1) + (tile_y - tile_y.min())
    order = numpy.argsort(key, kind="stable")
    x, y, key = x[order], y[order], key[order]
    starts = numpy.flatnonzero(numpy.r_[True, key[1:] != key[:-1]])
    ends = numpy.r_[starts[1:], len(key)]

    low_x = numpy.minimum.reduceat(x, starts)
    high_x = numpy.maximum.reduceat(x, starts)
    low_y = numpy.minimum.reduceat(y, starts)
    high_y = numpy.maximum.reduceat(y, starts)
    centre_x = (low_x + high_x) / 2
    centre_y = (low_y + high_y) / 2
    radius = numpy.hypot(high_x - low_x, high_y - low_y) / 2
    centre_distance = nearest(centre_x, centre_y, edges)[0]
    bound = centre_distance + radius

    start, step, length2 = edges
    best = (-1.0, 0.0, 0.0, 0.0, 0.0)
    for tile in numpy.argsort(-bound, kind="stable"):
        if bound[tile] <= best[0]:
            break

        # only edges that can be nearest to some sample of the tile
        reach = centre_distance[tile] + 2 * radius[tile]
        keep = feet(centre_x[tile], centre_y[tile], edges)[2] <= reach ** 2 + 1e-9
        near = (start[keep], step[keep], length2[keep])

        span = slice(starts[tile], ends[tile])
        distance, near_x, near_y = nearest(x[span], y[span], near)
        pick = numpy.argmax(distance)
        if distance[pick] > best[0]:
            best = (distance[pick], x[span][pick], y[span][pick], near_x[pick], near_y[pick])
    return best


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Worst N+ to substrate tie distance (LU.b).")
    parser.add_argument("layout", help="GDS or OASIS file")
    parser.add_argument("cell", nargs="?", help="cell to check (default: the only top cell)")
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest distance allowed, um")
    arguments = parser.parse_args()

    layout, cell = open_cell(arguments.layout, arguments.cell)
    name = cell.name
    nplus, ties = derive(layout, cell)
    if nplus.is_empty():
        stop(f"{name}: no N+ Activ outside NWell, nothing to measure")
    if ties.is_empty():
        stop(f"{name}: N+ Activ outside NWell but no substrate tie")

    x, y = samples(nplus, layout.dbu)
    distance, at_x, at_y, tie_x, tie_y = worst(x, y, tie_edges(ties, layout.dbu))
    print(f"lub.max_distance_um = {distance:.3f} at ({at_x:.3f}, {at_y:.3f}) um,"
          f" nearest tie at ({tie_x:.3f}, {tie_y:.3f}) um")

    if distance > arguments.limit:
        print(f"lub_distance: {name}: LU.b violated, {distance:.3f} um above {arguments.limit:.3f} um",
              file=sys.stderr)
        return EXIT_VIOLATION
    return 0


if __name__ == "__main__":
    sys.exit(main())
