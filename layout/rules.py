import math
import os
import sys

import klayout.db as db

# sg13g2 layer map (libs.tech/klayout/tech/sg13g2.map)
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)

TIE_REACH = 20.0

# rule, layer, least space, width that makes a line wide, parallel run; both width and run must be exceeded
SPACING = [
    ('M1.e', METAL1, 0.22, 0.3, 1.0),
    ('M1.f', METAL1, 0.6, 10.0, 10.0),
] + [
    (f'M{n}.{rule}', layer, space, width, run)
    for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))
    for rule, space, width, run in (('e', 0.24, 0.39, 1.0), ('f', 0.6, 10.0, 10.0))
] + [
    ('TM2.bR', TOPMETAL2, 5.0, 5.0, 50.0),
]


class Unreadable(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise Unreadable(f'{path}: no such file')
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f'{path}: not a readable layout ({str(error).splitlines()[0]})')
    tops = layout.top_cells()
    if not tops:
        raise Unreadable(f'{path}: the layout has no cell')
    return layout, tops


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius):
    # inscribed in the circle, so that a reach is never overstated
    points = [db.Point(round(radius * math.cos(2 * math.pi * i / 64)), round(radius * math.sin(2 * math.pi * i / 64))) for i in range(64)]
    return db.Polygon(points)


def latch_up(layout, cell):
    # every part of n+ active outside nwell, not just each shape, within reach of p+ active outside nwell
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    outside = activ - nwell
    nplus = outside - psd
    ties = outside & psd
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disc(TIE_REACH / layout.dbu), False))
    far = (nplus - reach.merged()).merged()
    return [f'LU.b: N+ active at {piece.bbox().to_dtype(layout.dbu)} lies more than {TIE_REACH:g} um from a substrate tie'
            for piece in far.each()]


def overlap(first, second):
    dx, dy = second.p2.x - second.p1.x, second.p2.y - second.p1.y
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ends = [((p.x - second.p1.x) * dx + (p.y - second.p1.y) * dy) / length for p in (first.p1, first.p2)]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def wide_spacing(layout, cell):
    found = []
    unit = layout.dbu
    for rule, layer, space, width, run in SPACING:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            continue
        half = round(width / 2 / unit)
        wide_edges = metal.sized(-half).sized(half).edges()
        if wide_edges.is_empty():
            continue
        least_run = round(run / unit) + 1
        pairs = metal.space_check(round(space / unit), False, db.Metrics.Projection, None, least_run)
        for pair in pairs.each():
            for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
                beside = db.Edges([near]) & wide_edges
                parallel = sum(overlap(part, far) for part in beside.each())
                if parallel > run / unit:
                    found.append(f'{rule}: space {pair.distance() * unit:.3f} um, under {space:g} um beside a line wider than '
                                 f'{width:g} um over {parallel * unit:.2f} um, at {pair.bbox().to_dtype(unit)}')
                    break
    return found


def check(path):
    layout, tops = read(path)
    found = []
    for cell in tops:
        found += latch_up(layout, cell) + wide_spacing(layout, cell)
    return found


def main(arguments):
    if len(arguments) != 1:
        print('usage: rules.py LAYOUT.gds', file=sys.stderr)
        return 2
    try:
        found = check(arguments[0])
    except Unreadable as error:
        print(f'rules: {error}', file=sys.stderr)
        return 2
    for line in found:
        print(line)
    print(f'rules: {len(found)} violations of LU.b and the wide-metal spacing rules in {arguments[0]}')
    return 1 if found else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
