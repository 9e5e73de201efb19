import sys
from schematic import n, p, write

P = dict(
    wn='56u', ln='32u', ngn=8, wnc='20u', lnc='4u', ngnc=4,
    wp='96u', lp='12u', ngp=8, wpc='40u', lpc='2u', ngpc=8, wpr='16u', ngpr=4,
    rl='200u', rw='0.5u', rlead='1.65u', cw='59u',
    wtail_h='16u', ngtail_h=4, win_h='16u', lin_h='2u', ngin_h=4,
    wload_h='12u', lload_h='3u', wsink_h='8u', lsink_h='2u',
    wtail_l='36u', ngtail_l=3, win_l='32u', lin_l='1u', ngin_l=8,
    wload_l='6u', lload_l='6u', wgain_l='2u', lgain_l='1u',
)


def inv(prefix, a, y, wn='0.5u', wp='1u', l='0.13u', note='logic inverter'):
    return [n(f'MN{prefix}', y, a, 'vss', wn, l, note=note), p(f'MP{prefix}', y, a, 'vdd', wp, l, note=note)]


name_of = {'50': 'set', '51': 'reset'}


def nand(prefix, a, b, y, wn='1u', wp='1u', l='0.13u', note='latch gate'):
    mid = f'{name_of[prefix]}_stack'
    return [n(f'MN{prefix}A', y, a, mid, wn, l, note=note), n(f'MN{prefix}B', mid, b, 'vss', wn, l, note=note),
            p(f'MP{prefix}A', y, a, 'vdd', wp, l, note=note), p(f'MP{prefix}B', y, b, 'vdd', wp, l, note=note)]


wn, ln, ngn = P['wn'], P['ln'], P['ngn']
wnc, lnc, ngnc = P['wnc'], P['lnc'], P['ngnc']
wp, lp, ngp = P['wp'], P['lp'], P['ngp']
wpc, lpc, ngpc = P['wpc'], P['lpc'], P['ngpc']

sources = [
    n('M1', 'mirror_n', 'mirror_n', 'vss', wn, ln, ngn, 'itrim diode, 1792 um2 for 0.1% matching'),
    n('M2', 'itrim', 'itrim', 'mirror_n', wnc, lnc, ngnc, 'stacked diode; its gate biases every cascode, so each source sits at the vgs of M1; 20/4 um for vgs above its vdsat when hot'),
    n('M3', 'source_n1', 'mirror_n', 'vss', wn, ln, ngn, 'discharge source, matched to diode'),
    n('M4', 'discharge', 'itrim', 'source_n1', wnc, lnc, ngnc, 'discharge cascode'),
    n('M5', 'source_n2', 'mirror_n', 'vss', wn, ln, ngn, 'feeds pmos mirror, matched to diode'),
    n('M6', 'mirror_p', 'itrim', 'source_n2', wnc, lnc, ngnc, 'feed cascode'),
    p('M7', 'source_p0', 'mirror_p', 'vdd', wp, lp, ngp, 'pmos diode, w/l 8 in strong inversion, 1152 um2 for matching'),
    p('M8', 'mirror_p', 'cascode_p', 'source_p0', wpc, lpc, ngpc, 'pmos diode cascode'),
    p('M9', 'source_p1', 'mirror_p', 'vdd', wp, lp, ngp, 'charge source, matched to pmos diode'),
    p('M10', 'charge', 'cascode_p', 'source_p1', wpc, lpc, ngpc, 'charge cascode'),
]
switches = [
    p('M11', 'vtri_lead', 'charge_off', 'charge', '2u', '0.13u', 1, 'charge switch, short for low injection'),
    p('M12', 'vss', 'charging', 'charge', '2u', '0.13u', 1, 'charge dump'),
    n('M13', 'vtri_lead', 'charge_off', 'discharge', '2u', '0.13u', 1, 'discharge switch'),
    n('M14', 'vdd', 'charging', 'discharge', '2u', '0.13u', 1, 'discharge dump'),
    ('r', 'R3', {'P': 'vtri_lead', 'M': 'vtri'}, dict(w='2u', l=P['rlead']), 'lead of R3*C1, cuts comparator delay'),
    ('c', 'C1', {'c0': 'vtri', 'c1': 'vss'}, dict(w=P['cw'], l=P['cw']), 'ramp capacitor, 5.3 pF beside the comparator gates'),
]
# bias from ibias and cascode bias
bias = [
    n('M20', 'ibias', 'ibias', 'vss', '2u', '2u', 1, 'ibias diode, 1 uA, 4 um2: its match sets the comparator delays'),
    n('M21', 'bias_p', 'ibias', 'vss', '2u', '2u', 1, 'feeds pmos bias diode, length of M20'),
    p('M22', 'bias_p', 'bias_p', 'vdd', '4u', '2u', 1, 'pmos bias diode, 1 uA, 8 um2: its match sets the vl comparator delay'),
    n('M25', 'cascode_p', 'ibias', 'vss', '4u', '2u', 2, 'pmos cascode bias sink, 2 uA'),
    ('r', 'R2', {'P': 'cascode_p_drop', 'M': 'cascode_p'}, dict(w=P['rw'], l=P['rl']), 'sets source vds near 0.2 V'),
    p('M26', 'cascode_p_drop', 'cascode_p_drop', 'vdd', P['wpr'], lpc, P['ngpr'], 'replica of pmos cascode'),
]

# comparator at vh, nmos input; diode loads mirrored to out2 keep every swing but out2's off the supply
high = [
    n('M30', 'high_tail', 'ibias', 'vss', P['wtail_h'], '2u', P['ngtail_h'], 'tail 8 uA, sets comparator delay, length of M20'),
    n('M31', 'high_diode', 'vtri_lead', 'high_tail', P['win_h'], P['lin_h'], P['ngin_h'], 'input pair, 32 um2 for 1 mV offset; 16 um wide, as M32'),
    n('M32', 'high_out1', 'vh', 'high_tail', P['win_h'], P['lin_h'], P['ngin_h'], 'input pair, 32 um2 for 1 mV offset; 16 um wide, since its gate-drain capacitance kicks vh with the output swing'),
    p('M33', 'high_diode', 'high_diode', 'vdd', P['wload_h'], P['lload_h'], 1, 'diode load, w/l 4 fits slow and cold, 36 um2 for matching'),
    p('M34', 'high_out1', 'high_out1', 'vdd', P['wload_h'], P['lload_h'], 1, 'diode load, as M33'),
    p('M35', 'high_out2', 'high_out1', 'vdd', P['wload_h'], P['lload_h'], 1, 'pulls out2 up with the vh side current, as M34'),
    p('M39', 'high_sink', 'high_diode', 'vdd', P['wload_h'], P['lload_h'], 1, 'copies the vtri side current, as M33'),
    n('M27', 'high_sink', 'high_sink', 'vss', P['wsink_h'], P['lsink_h'], 1, 'sink diode, 16 um2'),
    n('M36', 'high_out2', 'high_sink', 'vss', P['wsink_h'], P['lsink_h'], 1, 'pulls out2 down with the vtri side current, as M27'),
] + inv('37', 'high_out2', 'high_buffer', wn='0.3u', wp='2u', note='trips high, early on falling input') + inv('38', 'high_buffer', 'high_n', wn='1u', wp='0.3u', note='trips low, early on rising input')

# comparator at vl, pmos input
low = [
    p('M40', 'low_tail', 'bias_p', 'vdd', P['wtail_l'], '2u', P['ngtail_l'], 'tail 9 uA, length of M22'),
    p('M41', 'low_out1', 'vtri_lead', 'low_tail', P['win_l'], P['lin_l'], P['ngin_l'], 'input pair, 32 um2 for 0.6 mV offset; vl holds 9.6 pF against the kickback'),
    p('M42', 'low_diode', 'vl', 'low_tail', P['win_l'], P['lin_l'], P['ngin_l'], 'input pair, 32 um2 for 0.6 mV offset; vl holds 9.6 pF against the kickback'),
    n('M43', 'low_diode', 'low_diode', 'vss', P['wload_l'], P['lload_l'], 1, 'mirror load, long for low gm, 36 um2 for matching'),
    n('M44', 'low_out1', 'low_diode', 'vss', P['wload_l'], P['lload_l'], 1, 'mirror load, long for low gm, 36 um2 for matching'),
    n('M45', 'low_out2', 'low_out1', 'vss', P['wgain_l'], P['lgain_l'], 1, 'gain stage, w/l twice the load, short for light out1'),
    p('M46', 'low_out2', 'bias_p', 'vdd', P['wtail_l'], '2u', P['ngtail_l'], 'gain stage source 9 uA, length of M22'),
] + inv('47', 'low_out2', 'low_buffer', wn='0.3u', wp='2u', note='trips high, early on falling input') + inv('48', 'low_buffer', 'low_n', wn='1u', wp='0.3u', note='trips low, early on rising input')

logic = nand('50', 'low_n', 'latch_b', 'charging') + nand('51', 'charging', 'high_n', 'latch_b') \
    + inv('52', 'charging', 'charge_off', wn='1u', wp='2u', note='switch driver') \
    + inv('53', 'charge_off', 'clk', wn='1u', wp='2u', note='clk buffer')

ports = [('io', 'vdd'), ('io', 'vss'), ('i', 'itrim'), ('i', 'ibias'), ('i', 'vh'), ('i', 'vl'), ('o', 'vtri'), ('o', 'clk')]
groups = [('sources', sources), ('switches', switches), ('bias', bias), ('high comparator', high),
          ('low comparator', low), ('latch', logic)]

if __name__ == '__main__':
    write(groups, ports, sys.argv[1])
