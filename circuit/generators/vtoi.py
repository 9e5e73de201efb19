import sys

P = dict(
    wf=0.3, lu=25.0,          # dac/output finger width and length (um)
    nout=256,                  # output pmos fingers (64 units)
    rl=207.4, rw=0.5,           # rppd length, width (um)
    wsf=0.15, lsw=0.13,         # switch finger width, length
    wbias=4.0, lbias=2.0,      # bias diode
    wtail=2.6,                 # tail, 0.65 of the bias current
    win=20.0, lin=4.0,         # input pair
    wld=2.0, lld=4.0,          # load mirror
    wdump=1.0, ldump=2.0,      # dump diode
    swbody='vdd',
)
out = sys.argv[1]

def um(x):
    s = ('%.4f' % x).rstrip('0').rstrip('.')
    return s + 'u'

objs = []
lab = [0]
def label(x, y, net, flip):
    lab[0] += 1
    objs.append('C {lab_pin.sym} %d %d 0 %d {name=p%d lab=%s}' % (x, y, flip, lab[0], net))

def text(s, x, y):
    objs.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (s, x, y))

def mos(kind, name, x, y, d, g, s, b, w, l, ng, why):
    objs.append('C {sg13g2_pr/sg13_lv_%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=sg13_lv_%s spiceprefix=X}'
                % (kind, x, y, name, um(l), um(w), ng, kind))
    if kind == 'nmos':
        label(x + 20, y - 30, d, 1); label(x + 20, y + 30, s, 1)
    else:
        label(x + 20, y - 30, s, 1); label(x + 20, y + 30, d, 1)
    label(x - 20, y, g, 0)
    label(x + 20, y, b, 1)
    text(why, x - 60, y + 50)

def res(name, x, y, p, m, w, l, why):
    objs.append('C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%s l=%s model=rppd body=vss spiceprefix=X b=0 m=1}'
                % (x, y, name, um(w), um(l)))
    label(x, y - 30, p, 1); label(x, y + 30, m, 1)
    text(why, x - 60, y + 50)

# ports, in interface order
ports = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'vslope'), ('ipin', 'fb'), ('iopin', 'vr'),
         ('ipin', 'ibias'), ('ipin', 'trim4'), ('ipin', 'trim3'), ('ipin', 'trim2'), ('ipin', 'trim1'),
         ('ipin', 'trim0'), ('opin', 'itrim')]
for i, (sym, net) in enumerate(ports):
    lab[0] += 1
    objs.append('C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}' % (sym, -400 + 40 * i, lab[0], net))

wf, lu = P['wf'], P['lu']
sb = P['swbody']

# amplifier
text('amplifier', 0, -520)
mos('nmos', 'M1', 0, -200, 'ibias', 'ibias', 'vss', 'vss', P['wbias'], P['lbias'], 1, '1 uA diode\nweak inversion')
mos('nmos', 'M2', 200, -200, 'tail', 'ibias', 'vss', 'vss', P['wtail'], P['lbias'], 1, 'tail 0.65 uA\nsets loop bandwidth')
mos('nmos', 'M3', 400, -200, 'mirror', 'fb', 'tail', 'vss', P['win'], P['lin'], 1, 'input, weak inversion\narea for offset')
mos('nmos', 'M4', 600, -200, 'gate', 'vslope', 'tail', 'vss', P['win'], P['lin'], 1, 'input, weak inversion\narea for offset')
mos('pmos', 'M5', 400, -400, 'mirror', 'mirror', 'vdd', 'vdd', P['wld'], P['lld'], 1, 'load, mirror pole\nwell above crossover')
mos('pmos', 'M6', 600, -400, 'gate', 'mirror', 'vdd', 'vdd', P['wld'], P['lld'], 1, 'load, mirror pole\nwell above crossover')

# output stage
text('output stage', 800, -520)
nout = P['nout']
mos('pmos', 'M7', 800, -400, 'vr', 'gate', 'vdd', 'vdd', nout * wf, lu, nout, '%d units\nsame finger as dac' % (nout // 4))
res('R1', 800, -200, 'vr', 'vss', P['rw'], P['rl'], 'vslope / R\nlength sets itrim')

# dac legs
text('dac legs', 0, -20)
text('written by circuit/generators/vtoi.py', -400, -520)
mos('pmos', 'M10', 0, 100, 'leg', 'gate', 'vdd', 'vdd', 185 * wf, lu, 185, 'fixed leg, 46.25 units\narea for matching')
mos('pmos', 'M11', 0, 300, 'itrim', 'vss', 'leg', sb, 185 * P['wsf'], P['lsw'], 185, 'always on\nsame drop as steering')
bits = [(4, 64), (3, 32), (2, 16), (1, 8), (0, 4)]
x = 200
n = 20
for bit, ng in bits:
    node = 'leg%d' % bit
    mos('pmos', 'M%d' % n, x, 100, node, 'gate', 'vdd', 'vdd', ng * wf, lu, ng, '%d unit%s\narea for matching' % (ng // 4, 's' * (ng > 4)))
    mos('pmos', 'M%d' % (n + 1), x, 300, 'itrim', 'trimb%d' % bit, node, sb, ng * P['wsf'], P['lsw'], ng, 'steer to itrim\nnarrow for leakage')
    mos('pmos', 'M%d' % (n + 2), x, 500, 'dump', 'trim%d' % bit, node, sb, ng * P['wsf'], P['lsw'], ng, 'steer to dump\nnarrow for leakage')
    mos('nmos', 'M%d' % (n + 3), x, 700, 'trimb%d' % bit, 'trim%d' % bit, 'vss', 'vss', 0.3, 0.13, 1, 'complement\nstatic, minimum size')
    mos('pmos', 'M%d' % (n + 4), x, 900, 'trimb%d' % bit, 'trim%d' % bit, 'vdd', 'vdd', 0.6, 0.13, 1, 'complement\nstatic, minimum size')
    x += 200
    n += 10
mos('nmos', 'M12', x, 100, 'dump', 'dump', 'vss', 'vss', P['wdump'], P['ldump'], 1, 'dump diode\nnear itrim level')

with open(out, 'w') as f:
    f.write('v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n')
    f.write('\n'.join(objs) + '\n')
