import math
import os
import sys

kit = os.environ.get('PDK_ROOT', '/opt/pdk') + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[:0] = [kit, kit + '/pycell4klayout-api/source/python']
import pya
import sg13g2_pycell_lib

ACTIV, POLY, CONT, METAL1, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
LABEL4 = (50, 25)

# common-centroid groups with dummies
MATCHED = [('M1', 'M3', 'M5'), ('M2', 'M4', 'M6'), ('M7', 'M9'), ('M8', 'M10'), ('M31', 'M32'), ('M41', 'M42')]

# each comparator's nmos and pmos rows lie next to the latch, to keep its slow nodes short
PLAN = [
    ('n', [('M1', 'M3', 'M5'), 'tail switch']),
    ('n', [('M2', 'M4', 'M6'), 'mirror off']),
    ('n', ['ramp off', 'bias', 'switches', 'bias off']),
    ('n', [('M31', 'M32'), 'high comparator']),
    ('p', ['high comparator', 'latch']),
    ('n', ['latch', 'low comparator']),
    ('p', [('M41', 'M42'), 'low comparator']),
    ('p', ['switches', 'bias', 'bias off']),
    ('p', [('M7', 'M9')]),
    ('p', [('M8', 'M10'), 'mirror off']),
]
ROW_WIDTH = 80.0
TRACK_PITCH = 0.7
STUB_PITCH = 0.6
SEGMENT_MAX = 30.0
RAIL = {'n': 'vss', 'p': 'vdd'}


def um(text):
    return float(str(text).rstrip('u'))


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        shapes = self.top.shapes(self.layout.layer(*layer))
        shapes.insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL4)).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, 'SG13_dev', {k: str(v) for k, v in params.items()})
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))

    def shapes(self, cell, layer):
        return [s.bbox().to_dtype(self.layout.dbu) for s in cell.shapes(self.layout.layer(*layer)).each()]

    def via(self, x, y, lower, upper):
        cuts = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
        metals = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
        for level in range(lower, upper):
            self.square(cuts[level], x, y, 0.19)
        for level in range(lower, upper + 1):
            self.square(metals[level], x, y, 0.4 if level > 1 else 0.3)


class Row:
    def __init__(self, kind):
        self.kind = kind
        self.blocks = []


def size_of(drawing, kind, size):
    cell = drawing.pcell('nmos' if kind == 'n' else 'pmos', w=size['w'], l=size['l'], ng=size['ng'])
    return cell.bbox().to_dtype(drawing.layout.dbu)


def on_grid(size):
    finger = um(size['w']) / int(size['ng'])
    return abs(finger * 100 - round(finger * 100)) < 1e-6


def units(devices, count, index):
    # two units per device in each row, the order turned by one device per row and mirrored about the middle
    parts = 2 * count
    unit = []
    for name in devices:
        _, _, size = DEVICES[name]
        ng = int(size.get('ng', 1))
        unit.append((name, dict(w=f'{um(size["w"]) / parts:g}u', l=size['l'], ng=ng // parts if ng % parts == 0 else ng)))
    turn = index % len(unit)
    order = unit[turn:] + unit[:turn]
    order = order + order[::-1]
    dummy = (None, order[0][1])
    return [dummy] + order + [dummy]


def width_of(drawing, kind, block):
    return sum(max(size_of(drawing, kind, size).width(), 2.0) + 1.0 for _, size in block)


def matched(drawing, kind, devices):
    best = None
    for count in range(1, 5):
        group = [units(devices, count, index) for index in range(count)]
        if not all(on_grid(size) for block in group for _, size in block):
            continue
        width = width_of(drawing, kind, group[0])
        if width <= ROW_WIDTH:
            return group
        if best is None or width < best[0]:
            best = (width, group)
    assert best, f'{devices} cannot be split into units on the 10 nm grid'
    return best[1]


def mos(drawing, kind, size, nets, x, y):
    gate, source, drain = nets
    x, y = snap(x), snap(y)
    cell = drawing.pcell('nmos' if kind == 'n' else 'pmos', w=size['w'], l=size['l'], ng=size['ng'])
    drawing.place(cell, x, y)
    finger = um(size['w']) / int(size['ng'])
    # the pcell draws no contacts on a finger that is off the 10 nm grid, and goes on
    assert on_grid(size), f'finger of {finger} um is off the 10 nm grid'
    strips = sorted({round((b.left + b.right) / 2, 3) for b in drawing.shapes(cell, METAL1) if b.bottom == 0})
    polys = sorted(drawing.shapes(cell, POLY), key=lambda b: b.left)
    gx, sx, dx = x + 0.3, x + 0.3 + STUB_PITCH, x + 0.3 + 2 * STUB_PITCH

    # gate bar over the fingers
    top = y + finger
    left, right = x + polys[0].left, x + polys[-1].right
    if right - left < 0.3:
        middle = (left + right) / 2
        left, right = middle - 0.15, middle + 0.15
    for poly in polys:
        drawing.box(POLY, x + poly.left, top, x + poly.right, top + 0.26)
    drawing.box(POLY, left, top + 0.26, right, top + 0.56)
    count = int((right - left - 0.3) / 0.36) + 1
    start = (left + right) / 2 - (count - 1) * 0.18
    for i in range(count):
        drawing.square(CONT, start + i * 0.36, top + 0.41, 0.16)
    drawing.box(METAL1, min(left, gx - 0.2), top + 0.21, max(right, gx + 0.2), top + 0.61)
    drawing.via(gx, top + 0.41, 1, 3)

    # source and drain straps below the active
    for parity, level, px in ((0, -0.8, sx), (1, -1.5, dx)):
        xs = [x + s for i, s in enumerate(strips) if i % 2 == parity]
        for s in xs:
            drawing.box(METAL1, s - 0.08, y + level - 0.2, s + 0.08, y + 0.05)
            drawing.box(METAL1, s - 0.15, y + level - 0.2, s + 0.15, y + level + 0.2)
            drawing.square(VIA1, s, y + level, 0.19)
        drawing.box(METAL2, min(xs + [px]) - 0.2, y + level - 0.2, max(xs + [px]) + 0.2, y + level + 0.2)
        drawing.via(px, y + level, 2, 3)
    pins = [(gate, gx, top + 0.41), (source, sx, y - 0.8), (drain, dx, y - 1.5)]
    bbox = cell.bbox().to_dtype(drawing.layout.dbu)
    return pins, max(x + bbox.right, dx + 0.2), top + 0.61


def resistor(drawing, size, nets, x, y):
    # series segments joined at alternate ends keep a 200 um resistor within one row
    w, length = um(size['w']), um(size['l'])
    x, y = snap(x), snap(y)
    count = max(1, math.ceil(length / SEGMENT_MAX - 1e-9))
    piece = snap(length / count)
    cell = drawing.pcell('rppd', w=f'{w:g}u', l=f'{piece:g}u', b=0)
    pitch = w + 1.6
    for i in range(count):
        drawing.place(cell, x + i * pitch, y)
    for i in range(count - 1):
        level = y + piece + 0.28 if i % 2 == 0 else y - 0.28
        drawing.box(METAL1, x + i * pitch + 0.02, level - 0.15, x + (i + 1) * pitch + w - 0.02, level + 0.15)
    drawing.via(x + w / 2, y - 0.28, 1, 3)
    ends = [(nets['P'], x + w / 2, y - 0.28)]
    far = x + (count - 1) * pitch
    if count % 2 == 0:
        drawing.via(far + w / 2, y - 0.28, 1, 3)
        ends.append((nets['M'], far + w / 2, y - 0.28))
    else:
        # the stub from the upper end runs down beside the segment, clear of the lower end's
        drawing.via(far + w / 2, y + piece + 0.28, 1, 2)
        drawing.box(METAL2, far + w / 2 - 0.2, y + piece + 0.08, far + w + 0.7, y + piece + 0.48)
        drawing.via(far + w + 0.5, y + piece + 0.28, 2, 3)
        ends.append((nets['M'], far + w + 0.5, y + piece + 0.28))
    return ends, far + w + 0.9, y + piece + 0.48


def capacitor(drawing, size, nets, x, y):
    w, length = um(size['w']), um(size['l'])
    x, y = snap(x), snap(y)
    cell = drawing.pcell('cmim', w=f'{w:g}u', l=f'{length:g}u')
    drawing.place(cell, x, y)
    top, bottom = nets['c0'], nets['c1']
    tap = x + 3.0
    drawing.box(TOPMETAL1, tap - 0.82, y - 4.0, tap + 0.82, y + 1.0)
    drawing.square(TOPVIA1, tap, y - 3.0, 0.42)
    drawing.square(METAL5, tap, y - 3.0, 0.8)
    drawing.via(tap, y - 3.0, 3, 5)
    plate = x + 8.0
    drawing.via(plate, y + 1.0, 3, 5)
    return [(top, tap, y - 3.0), (bottom, plate, y + 1.0)], x + w + 0.6, y + length + 0.6


# the row groups of the plan, each in its order along the row; every device of the netlist must be in one
# the power-down switches sit beside a device on the same net or close rows that already hold their nets, and the
# tail switch goes to the first row, because every fF on the vh comparator's out2 slows the carrier by about 0.04%
# (0.016% on vtri) and each new track in a row lengthens the stubs of every device in it
GROUP_NAMES = {
    'sources': 'M1 M2 M3 M4 M5 M6 M7 M8 M9 M10',
    'switches': 'M11 M12 M13 M14 R3 C1',
    'ramp off': 'M15',
    'bias': 'M20 M21 M22 M25 R2 M26',
    'high comparator': 'M30 M31 M32 M33 M18 M34 M19 M35 M39 M27 M36 M29 MN37 MP37 MN38 MP38',
    'low comparator': 'M40 M41 M42 M43 M44 M45 M49 M46 MN47 MP47 MN48 MP48',
    'latch': 'MN50A MN50B MN50C MP50A MP50B MP50C MN51A MN51B MP51A MP51B MN52 MP52 MN53 MP53',
    'mirror off': 'M16 M17 M28',
    'bias off': 'M23 M24',
    'tail switch': 'M30B',
}
PINS = {'sg13_lv_nmos': ('n', 'D G S B'), 'sg13_lv_pmos': ('p', 'D G S B'), 'rppd': ('r', 'P M body'),
        'cap_cmim': ('c', 'c0 c1')}


def read_netlist(path):
    ports, devices = [], []
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith('*'):
            continue
        if words[0] == '.subckt':
            ports = words[2:]
            continue
        if not words[0].startswith('X'):
            continue
        values = dict(word.split('=', 1) for word in words if '=' in word)
        nodes = [word for word in words[1:] if '=' not in word]
        model = nodes.pop()
        kind, names = PINS[model]
        nets = dict(zip(names.split(), nodes))
        nets.pop('body', None)
        size = {key: values[key] for key in ('w', 'l', 'ng') if key in values}
        if 'ng' in size:
            size['ng'] = int(size['ng'])
        devices.append((kind, words[0][1:], nets, size))
    return ports, devices


def grouped(devices):
    by_name = {device[1]: device for device in devices}
    listed = [name for names in GROUP_NAMES.values() for name in names.split()]
    loose = set(by_name) - set(listed)
    assert not loose, f'devices in no group of the plan: {sorted(loose)}'
    return [(group, [by_name[name] for name in names.split() if name in by_name]) for group, names in GROUP_NAMES.items()]


NETLIST = sys.argv[1] if len(sys.argv) > 1 else 'build/trigen.spice'
PORTS, NETLIST_DEVICES = read_netlist(NETLIST)
GROUPS = grouped(NETLIST_DEVICES)
DEVICES = {name: (kind, nets, size) for kind, name, nets, size in NETLIST_DEVICES}


def rows(drawing):
    taken = {name for group in MATCHED for name in group}
    placed = []
    for kind, parts in PLAN:
        row = Row(kind)
        for part in parts:
            if isinstance(part, tuple):
                *below, last = matched(drawing, kind, part)
                for block in below:
                    extra = Row(kind)
                    extra.blocks.append(block)
                    placed.append(extra)
                row.blocks.append(last)
                continue
            devices = dict(GROUPS)[part]
            row.blocks += [[(name, size)] for k, name, _, size in devices if k == kind and name not in taken]
        placed.append(row)
    drawn = [name for row in placed for block in row.blocks for name, _ in block if name]
    expected = [name for name, (kind, _, _) in DEVICES.items() if kind in 'np']
    assert sorted(set(drawn)) == sorted(expected), f'devices not placed: {set(expected) - set(drawn)}'
    return placed


def nets_of(kind, name):
    if name is None:
        return (RAIL[kind],) * 3
    nets = DEVICES[name][1]
    assert nets['B'] == RAIL[kind], f'{name} has its body on {nets["B"]}, not on the row\'s well or substrate tie'
    return nets['G'], nets['S'], nets['D']


def draw_row(drawing, row, base, left):
    pins = []
    tracks = {}
    base = snap(base)
    if row.kind in 'np':
        names = [name for block in row.blocks for name, _ in block]
        nets = [RAIL[row.kind]] + [n for name in names for n in nets_of(row.kind, name)]
    else:
        nets = [net for _, _, net_map, _ in row.blocks for net in net_map.values()]
    for net in nets:
        tracks.setdefault(net, base + 0.5 + len(tracks) * TRACK_PITCH)
    channel_top = base + 0.5 + (len(tracks) - 1) * TRACK_PITCH + 0.15

    if row.kind in 'np':
        y = channel_top + 0.5 + 1.7
        x = left + 1.5
        top = y
        for block in row.blocks:
            for name, size in block:
                bbox = size_of(drawing, row.kind, size)
                x -= bbox.left
                found, right, height = mos(drawing, row.kind, size, nets_of(row.kind, name), x, y)
                pins += found
                top = max(top, height)
                x = right + 1.0
        right = snap(x)
        tie = 'ptap1' if row.kind == 'n' else 'ntap1'
        cell = drawing.pcell(tie, w=f'{snap(right - left):g}u', l='1u')
        drawing.place(cell, left, base)
        upper = top + 1.0
        drawing.place(cell, left, upper)
        drawing.box(METAL1, left + 0.1, base + 0.5, left + 0.5, upper + 0.5)
        drawing.via(left + 0.3, base + 0.5, 1, 3)
        pins.append((RAIL[row.kind], left + 0.3, base + 0.5))
        if row.kind == 'p':
            drawing.box(NWELL, left - 0.5, base - 0.3, right + 0.5, upper + 1.3)
        return pins, tracks, upper + 1.0, right

    x = left + 1.0
    top = channel_top
    for kind, name, net_map, size in row.blocks:
        if kind == 'r':
            found, right, height = resistor(drawing, size, net_map, x, channel_top + 1.0)
        else:
            found, right, height = capacitor(drawing, size, net_map, x, channel_top + 5.0)
        pins += found
        top = max(top, height)
        x = right + 1.5
    return pins, tracks, top, x


def columns(spans):
    # a metal5 column for each net in two or more channels, as near the middle of its pins as is free
    reach = {}
    for (net, ty), xs in spans.items():
        low, high, pins = reach.get(net, (ty, ty, []))
        reach[net] = (min(low, ty), max(high, ty), pins + xs)
    taken = []
    column = {}
    for net, (low, high, xs) in sorted(reach.items(), key=lambda item: item[1][0] - item[1][1]):
        if low == high:
            continue
        middle = snap(sorted(xs)[len(xs) // 2])
        for step in range(400):
            x = middle + (step + 1) // 2 * TRACK_PITCH * (1 if step % 2 else -1)
            if all(abs(x - other) >= TRACK_PITCH or high < bottom - 1.0 or low > top + 1.0 for other, bottom, top in taken):
                break
        else:
            raise RuntimeError(f'no free column for {net}')
        column[net] = x
        taken.append((x, low, high))
    return column, reach


def route(drawing, placed):
    spans = {}
    for pins, tracks, _ in placed:
        for net, x, y in pins:
            ty = tracks[net]
            drawing.box(METAL3, x - 0.15, min(y, ty) - 0.2, x + 0.15, max(y, ty) + 0.2)
            drawing.square(VIA3, x, ty, 0.19)
            spans.setdefault((net, ty), []).append(x)
    column, reach = columns(spans)
    for (net, ty), xs in spans.items():
        ends = xs + [column[net]] if net in column else xs
        low, high = min(ends), max(ends)
        if high - low < 1.0:
            high = low + 1.0
        drawing.box(METAL4, low - 0.2, ty - 0.15, high + 0.2, ty + 0.15)
        if net in column:
            drawing.square(VIA4, column[net], ty, 0.19)
    for net, x in column.items():
        low, high, _ = reach[net]
        drawing.box(METAL5, x - 0.15, low - 0.2, x + 0.15, high + 0.2)
    ports = set(PORTS)
    labelled = set()
    for (net, ty), xs in sorted(spans.items(), key=lambda item: item[0][1]):
        if net in ports and net not in labelled:
            drawing.label(net, min(xs), ty)
            labelled.add(net)
    assert labelled == ports, f'ports with no metal: {ports - labelled}'


def build(path):
    drawing = Drawing('trigen')
    passive = [device for device in NETLIST_DEVICES if device[0] in 'rc']
    resistors = Row('r')
    resistors.blocks = [block for block in passive if block[0] == 'r']
    capacitors = Row('c')
    capacitors.blocks = [block for block in passive if block[0] == 'c']

    placed = []
    base = 0.0
    for row in [resistors] + rows(drawing) + [capacitors]:
        pins, tracks, top, _ = draw_row(drawing, row, base, 0.0)
        placed.append((pins, tracks, top))
        base = top + 2.5
    route(drawing, placed)
    os.makedirs(os.path.dirname(path) or '.', exist_ok=True)
    drawing.layout.write(path)


if __name__ == '__main__':
    build(sys.argv[2] if len(sys.argv) > 2 else 'build/layout/trigen.gds')
