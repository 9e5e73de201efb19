import sys

P = dict(
    wf=0.3, lu=25.0,           # dac/output finger width and length (um)
    nout=256,                  # output pmos fingers (64 units)
    rl=430.5, rw=1.0,          # rppd length, width (um); width for matching
    wsf=0.15, lsw=0.13,        # switch finger width, length
    wbias=4.0, lbias=2.0,      # bias diode, two fingers
    itail=1.5, ifold=1.0,      # tail and folding source currents (uA)
    win=40.0, lin=4.0, ngin=4,         # input pair
    wsrc=12.0, lsrc=2.0,       # pmos source finger, 0.5 uA
    wpc=8.0, lpc=2.0,          # pmos cascodes
    wsink=1.0, lsink=8.0,      # nmos mirror
    wnc=12.0, lnc=2.0,         # nmos cascodes
    wsb=2.0,                   # nmos sink finger, 0.5 uA
    wpcb=1.0, lpcb=4.0,        # pmos cascode bias diode
    wncb=1.0, lncb=16.0,       # nmos cascode bias diode
    wsh=3.75, lsh=16.0,        # mirror gate follower
    ccw=90.0, ccl=90.0,        # miller capacitor, 12 pF (um)
    rzl=200.0,                 # nulling resistor, about 51 kohm at width rw (um)
    wdump=1.0, ldump=2.0,      # dump diode
    swbody='vdd',
)
for arg in sys.argv[2:]:
    key, value = arg.split('=')
    P[key] = type(P[key])(value)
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

def cap(name, x, y, p, m, w, l, why):
    objs.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}'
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
text('written by circuit/generators/vtoi.py', -400, -920)

# bias
text('bias', -200, -920)
mos('nmos', 'M1', 0, -200, 'ibias', 'ibias', 'vss', 'vss', P['wbias'], P['lbias'], 2, '1 uA diode\nfinger of the sinks')
mos('nmos', 'M70', 0, -600, 'vbp', 'ibias', 'vss', 'vss', P['wsb'], P['lbias'], 1, '0.5 uA sink')
mos('pmos', 'M71', 0, -800, 'vbp', 'vbp', 'vdd', 'vdd', P['wsrc'], P['lsrc'], 1, 'source bias diode\ndensity of M5, M6')
mos('nmos', 'M72', -200, -600, 'vpc', 'ibias', 'vss', 'vss', P['wsb'], P['lbias'], 1, '0.5 uA sink')
mos('pmos', 'M73', -200, -800, 'vpc', 'vpc', 'vdd', 'vdd', P['wpcb'], P['lpcb'], 1, 'long diode\nsets vsd of M5, M6')
mos('pmos', 'M74', -200, -200, 'vnc', 'vbp', 'vdd', 'vdd', P['wsrc'], P['lsrc'], 1, '0.5 uA source')
mos('nmos', 'M75', -200, -400, 'vnc', 'vnc', 'vss', 'vss', P['wncb'], P['lncb'], 1, 'long diode\nsets vds of M13, M14')

# folded cascode input stage
# gate leakage of M7 and the dac legs (up to 8 nA at ff and 125 C) loads the gate line below the
# cascodes' output resistance, so the loop gain is set by the tail current
text('folded cascode', 200, -920)
ntail = round(P['itail'] / 0.5)
nfold = round(P['ifold'] / 0.5)
why = 'folding source %g uA\n%d fingers of M71' % (P['ifold'], nfold)
mos('nmos', 'M2', 200, -200, 'tail', 'ibias', 'vss', 'vss', ntail * P['wsb'], P['lbias'], ntail, 'tail %g uA\ngm sets loop gain' % P['itail'])
mos('nmos', 'M3', 400, -200, 'folda', 'fb', 'tail', 'vss', P['win'], P['lin'], P['ngin'], 'input, weak inversion\n160 um2 for offset')
mos('nmos', 'M4', 600, -200, 'foldb', 'vslope', 'tail', 'vss', P['win'], P['lin'], P['ngin'], 'input, weak inversion\n160 um2 for offset')
mos('pmos', 'M5', 400, -800, 'folda', 'vbp', 'vdd', 'vdd', nfold * P['wsrc'], P['lsrc'], nfold, why)
mos('pmos', 'M6', 600, -800, 'foldb', 'vbp', 'vdd', 'vdd', nfold * P['wsrc'], P['lsrc'], nfold, why)
mos('pmos', 'M8', 400, -600, 'mirror', 'vpc', 'folda', 'vdd', P['wpc'], P['lpc'], 1, 'cascode\nwide, low vsd')
mos('pmos', 'M9', 600, -600, 'gate', 'vpc', 'foldb', 'vdd', P['wpc'], P['lpc'], 1, 'cascode\nwide, low vsd')
mos('nmos', 'M15', 400, -400, 'mirror', 'vnc', 'sinka', 'vss', P['wnc'], P['lnc'], 1, 'cascode\nweak inversion, low vds')
mos('nmos', 'M16', 600, -400, 'gate', 'vnc', 'sinkb', 'vss', P['wnc'], P['lnc'], 1, 'cascode\nweak inversion, low vds')
mos('nmos', 'M13', 400, 0, 'sinka', 'shifted', 'vss', 'vss', P['wsink'], P['lsink'], 1, 'wide-swing mirror, narrow\nvgs leaves room for cascode')
mos('nmos', 'M14', 600, 0, 'sinkb', 'shifted', 'vss', 'vss', P['wsink'], P['lsink'], 1, 'wide-swing mirror, narrow\nvgs leaves room for cascode')

# the mirror's vgs alone cannot hold vds of M13 and M15 above vdsat at 125 C, so the diode side's
# cascode drain sits one follower vgs above the mirror gates
mos('nmos', 'M76', 200, 0, 'vdd', 'mirror', 'shifted', 'vss', P['wsh'], P['lsh'], 1, 'level shift, long\nshares room of M8 and M15')
mos('nmos', 'M77', -200, 0, 'shifted', 'ibias', 'vss', 'vss', P['wsb'], P['lbias'], 1, '0.5 uA sink')

# output stage
text('output stage', 800, -920)
nout = P['nout']
mos('pmos', 'M7', 800, -600, 'vr', 'gate', 'vdd', 'vdd', nout * wf, lu, nout, '%d units\nsame finger as dac' % (nout // 4))
res('R1', 800, -200, 'vr', 'vss', P['rw'], P['rl'], 'vslope / R, length sets itrim\n1 um wide: the kit spreads rppd by width')
cap('C1', 1000, -600, 'gate', 'zero', P['ccw'], P['ccl'], 'miller capacitor\nsets crossover')
res('R2', 1000, -400, 'zero', 'vr', P['rw'], P['rzl'], 'nulling resistor\nzero near crossover')

# dac legs
text('dac legs', 0, 80)
mos('pmos', 'M10', 0, 200, 'leg', 'gate', 'vdd', 'vdd', 184 * wf, lu, 184, 'fixed leg, 46 units, span up 24.2%\narea for matching')
mos('pmos', 'M11', 0, 400, 'itrim', 'vss', 'leg', sb, 184 * P['wsf'], P['lsw'], 184, 'always on\nsame drop as steering')
bits = [(4, 64), (3, 32), (2, 16), (1, 8), (0, 4)]
x = 200
n = 20
for bit, ng in bits:
    node = 'leg%d' % bit
    mos('pmos', 'M%d' % n, x, 200, node, 'gate', 'vdd', 'vdd', ng * wf, lu, ng, '%d unit%s\narea for matching' % (ng // 4, 's' * (ng > 4)))
    mos('pmos', 'M%d' % (n + 1), x, 400, 'itrim', 'trimb%d' % bit, node, sb, ng * P['wsf'], P['lsw'], ng, 'steer to itrim\nnarrow for leakage')
    mos('pmos', 'M%d' % (n + 2), x, 600, 'dump', 'trim%d' % bit, node, sb, ng * P['wsf'], P['lsw'], ng, 'steer to dump\nnarrow for leakage')
    mos('nmos', 'M%d' % (n + 3), x, 800, 'trimb%d' % bit, 'trim%d' % bit, 'vss', 'vss', 0.3, 0.13, 1, 'complement\nstatic, minimum size')
    mos('pmos', 'M%d' % (n + 4), x, 1000, 'trimb%d' % bit, 'trim%d' % bit, 'vdd', 'vdd', 0.6, 0.13, 1, 'complement\nstatic, minimum size')
    x += 200
    n += 10
mos('nmos', 'M12', x, 200, 'dump', 'dump', 'vss', 'vss', P['wdump'], P['ldump'], 1, 'dump diode\nnear itrim level')

with open(out, 'w') as f:
    f.write('v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n')
    f.write('\n'.join(objs) + '\n')
