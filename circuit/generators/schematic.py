import os
import sys

# device kinds: pin offsets
PINS = {
    'n': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'p': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
    'r': {'P': (0, -30), 'M': (0, 30)},
    'c': {'c0': (0, -30), 'c1': (0, 30)},
}
SYM = {'n': 'sg13g2_pr/sg13_lv_nmos.sym', 'p': 'sg13g2_pr/sg13_lv_pmos.sym',
       'r': 'sg13g2_pr/rppd.sym', 'c': 'sg13g2_pr/cap_cmim.sym'}


def n(name, d, g, s, w, l, ng=1, note='', b='vss'):
    return ('n', name, {'D': d, 'G': g, 'S': s, 'B': b}, dict(w=w, l=l, ng=ng), note)


def p(name, d, g, s, w, l, ng=1, note='', b='vdd'):
    return ('p', name, {'S': s, 'G': g, 'D': d, 'B': b}, dict(w=w, l=l, ng=ng), note)


def attrs(kind, name, p):
    if kind == 'n':
        return f"name={name} l={p['l']} w={p['w']} ng={p.get('ng', 1)} m=1 model=sg13_lv_nmos spiceprefix=X"
    if kind == 'p':
        return f"name={name} l={p['l']} w={p['w']} ng={p.get('ng', 1)} m=1 model=sg13_lv_pmos spiceprefix=X"
    if kind == 'r':
        return f"name={name} w={p['w']} l={p['l']} model=rppd body=vss spiceprefix=X b=0 m=1"
    if kind == 'c':
        return f"name={name} model=cap_cmim w={p['w']} l={p['l']} m=1 spiceprefix=X"


def write(devices, ports, path):
    out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    out.append(f'T {{written by circuit/generators/{os.path.basename(sys.argv[0])}}} -400 -520 0 0 0.3 0.3 {{}}')
    lab = [0]

    def label(x, y, net, flip=0):
        lab[0] += 1
        out.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{lab[0]} lab={net}}}')

    y0 = 0
    for gi, (group, devs) in enumerate(devices):
        x = gi * 600
        out.append(f'T {{{group}}} {x - 40} {-260} 0 0 0.3 0.3 {{}}')
        for di, (kind, name, nets, p, note) in enumerate(devs):
            y = -100 + di * 200
            out.append(f'C {{{SYM[kind]}}} {x} {y} 0 0 {{{attrs(kind, name, p)}}}')
            for pin, net in nets.items():
                dx, dy = PINS[kind][pin]
                label(x + dx, y + dy, net, flip=1 if dx > 0 else 0)
            out.append(f'T {{{note}}} {x + 60} {y - 20} 0 0 0.2 0.2 {{}}')
    for i, (kind, net) in enumerate(ports):
        sym = {'io': 'iopin.sym', 'i': 'ipin.sym', 'o': 'opin.sym'}[kind]
        lab[0] += 1
        out.append(f'C {{{sym}}} -400 {-200 + 40 * i} 0 0 {{name=p{lab[0]} lab={net}}}')
    open(path, 'w').write('\n'.join(out) + '\n')
