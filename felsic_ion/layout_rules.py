"""Latch-up tie distance (LU.b) and wide-metal spacing of IHP SG13G2 layouts.

    python3 -m felsic_ion.layout_rules [--cell NAME] GDS [GDS ...]

Each layout's top cell (or --cell) gets these figures, with lengths in um:

| figure | meaning |
| --- | --- |
| CELL_lub_max_um | largest distance from any point of an N+ area outside a well to the nearest substrate tie, 0 with no such area (limit 20) |
| CELL_lub_nplus_areas, CELL_lub_ties | how many N+ areas outside a well and how many ties there are |
| CELL_wide_lines_LAYER | how many lines of the layer are wider than its lowest tier's width |
| CELL_wide_space_margin_um_LAYER | smallest space beside a wide line minus the space that its tier requires (limit 0) |

The margin looks only at spaces below the required space plus WINDOW_UM. A layer with no wide line,
or no space that close to one, prints WINDOW_UM, and its count of wide lines tells the two apart.
A pair that meets two tiers is held to the larger space.

The N+ area is Activ under neither pSD nor nSD:block, as in the kit's deck (nSD is drawn as the
complement of pSD). Outside a well means outside NWell and PWell:block. A substrate tie is p+ Activ
(Activ under pSD) outside a well with a Cont in it. The distance is Euclidean. Its largest value is
found by bisection on the radius of a disc (a 128-gon inside the circle, so it reads at most 0.03%
high) by which the ties are grown until they cover every N+ area. Note that the kit's deck flags
only areas with no part at all within 20 um.

A wide line is the part of the metal that is wider than the tier's width. It is found by shrinking
the metal by half that width and growing it back, as the kit's deck does, so a line of exactly that
width is not wide. The space is the distance from an edge of the metal to a parallel edge of a wide
line that faces it with no metal between (KLayout's shielded separation check, projection metrics,
whole edges). The run is the length over which the two edges overlap when projected onto each other.
A tier applies where the run is longer than the tier's run, as the deck's projection limit of run
plus 1 dbu has it. Edges at 45 degrees have their own rules (M1.i, Mn.i) and are not judged here.

| layer | wider than | run over | space |
| --- | --- | --- | --- |
| Metal1 | 0.3 | 1 | 0.22 (M1.e) |
| Metal2 to Metal5 | 0.39 | 1 | 0.24 (Mn.e) |
| Metal1 to Metal5 | 10 | 10 | 0.6 (M1.f, Mn.f) |
| TopMetal2 | 5 | 50 | 5 (TM2.bR) |

A file that can't be read, a missing or ambiguous top cell, a cell with no Activ or no Metal1, and N+
areas outside a well with no tie at all each print a message and give exit status 1, with no figures
for that layout.
"""

import argparse
import math
import re
import sys

import klayout.db as db

# GDS layer and datatype, as in the kit's sg13g2.lyp and layers_def.drc
ACTIV, CONT, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (7, 21), (14, 0), (31, 0), (46, 21)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal5": (67, 0), "topmetal2": (134, 0)}

# width above, run above and space in um, lowest tier first
MN_TIERS = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]
TIERS = {"metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
         "metal2": MN_TIERS, "metal3": MN_TIERS, "metal4": MN_TIERS, "metal5": MN_TIERS,
         "topmetal2": [(5.0, 50.0, 5.0)]}
WINDOW_UM = 1.0
DISC_POINTS = 128


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    """(layout, top cell) of a GDS file."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: can't read it as a layout: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def region(layout, cell, layer):
    """Merged, flattened shapes of one GDS layer/datatype in the cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius):
    """Regular polygon inscribed in the circle of this radius (dbu), centred on the origin."""
    step = 2 * math.pi / DISC_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISC_POINTS)])


def lub(layout, cell):
    """(largest distance in um from N+ outside a well to a tie, N+ area count, tie count)."""
    activ, psd = region(layout, cell, ACTIV), region(layout, cell, PSD)
    outside = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    nplus = activ - psd - region(layout, cell, NSD_BLOCK) - outside
    ties = ((activ & psd) - outside).merged().overlapping(region(layout, cell, CONT))
    areas, tie_count = nplus.count(), ties.count()
    if areas == 0:
        return 0.0, 0, tie_count
    if tie_count == 0:
        raise LayoutError(f"{cell.name}: {areas} N+ areas outside a well and no substrate tie")

    def covered(radius):
        return (nplus - ties.minkowski_sum(disc(radius))).is_empty()

    # DOUBLE, THEN BISECT
    # Small discs first, since a disc as large as the cell makes the sums slow.
    low, high = 0, round(1 / layout.dbu)
    while not covered(high):
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high * layout.dbu, areas, tie_count


def run_length(first, second):
    """Overlap of two parallel edges projected onto each other, in dbu; None if not parallel."""
    if first.d().vprod(second.d()) != 0:
        return None
    dx, dy = second.dx(), second.dy()
    a = sorted(p.x * dx + p.y * dy for p in (first.p1, first.p2))
    b = sorted(p.x * dx + p.y * dy for p in (second.p1, second.p2))
    return (min(a[1], b[1]) - max(a[0], b[0])) / second.length()


def wide_spaces(layout, cell, layer, tiers):
    """(wide line count, smallest space - required in um, capped at WINDOW_UM) on one layer."""
    dbu = layout.dbu
    metal = region(layout, cell, METALS[layer])
    margin, counts = WINDOW_UM, []
    for width, run, space in tiers:
        half = round(width / dbu) // 2
        wide = metal.sized(-half).sized(half).merged()
        counts.append(wide.count())
        window = round((space + WINDOW_UM) / dbu)
        pairs = metal.separation_check(wide, window, True, db.Region.Projection)
        for pair in pairs.each():
            overlap = run_length(pair.first, pair.second)
            if overlap is not None and overlap > round(run / dbu) + 0.5:
                margin = min(margin, pair.distance() * dbu - space)
    return counts[0], margin


def measure(path, cell_name=None):
    """(cell name, [(figure name, value)]) for one layout."""
    layout, cell = load(path, cell_name)
    if region(layout, cell, ACTIV).is_empty() or region(layout, cell, METALS["metal1"]).is_empty():
        raise LayoutError(f"{path}: cell {cell.name} has no Activ ({ACTIV[0]}/{ACTIV[1]}) or no "
                          f"Metal1 ({METALS['metal1'][0]}/{METALS['metal1'][1]})")
    name = re.sub(r"\W", "_", cell.name)
    distance, areas, tie_count = lub(layout, cell)
    figures = [(f"{name}_lub_max_um", distance), (f"{name}_lub_nplus_areas", areas),
               (f"{name}_lub_ties", tie_count)]
    for layer, tiers in TIERS.items():
        count, margin = wide_spaces(layout, cell, layer, tiers)
        figures += [(f"{name}_wide_lines_{layer}", count),
                    (f"{name}_wide_space_margin_um_{layer}", margin)]
    return name, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="the cell to measure (default: the single top cell)")
    args = parser.parse_args(argv)
    status, seen = 0, set()
    for path in args.gds:
        try:
            name, figures = measure(path, args.cell)
            if name in seen:
                raise LayoutError(f"{path}: a second layout of cell {name}")
        except LayoutError as error:
            print(f"layout_rules: {error}", file=sys.stderr)
            status = 1
            continue
        seen.add(name)
        for figure, value in figures:
            print(f"{figure} = {value}" if isinstance(value, int) else f"{figure} = {value:.4f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
