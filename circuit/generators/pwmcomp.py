import sys
from schematic import n, p, write

devices = [
    ('bias', [
        n('M1', 'ibias', 'ibias', 'vss', '2u', '1u', 2, 'bias diode, 1 uA, long for matching'),
        n('M2', 'bias_p', 'ibias', 'vss', '2u', '1u', 2, 'copy of diode, feeds pmos bias'),
        p('M3', 'bias_p', 'bias_p', 'vdd', '4u', '1u', 2, 'pmos bias diode'),
        n('M4', 'tail_n', 'ibias', 'vss', '16u', '1u', 8, 'tail 8 uA, wide for low vdsat'),
        p('M5', 'tail_p', 'bias_p', 'vdd', '26u', '1u', 8, 'tail 8 uA, wide for low vdsat'),
    ]),
    ('input pairs', [
        n('M6', 'nplus', 'vctrl', 'tail_n', '16u', '0.5u', 4, 'weak inversion, area for offset'),
        n('M7', 'nminus', 'vtri', 'tail_n', '16u', '0.5u', 4, 'matched to M6'),
        p('M8', 'pminus', 'vctrl', 'tail_p', '16u', '0.5u', 4, 'weak inversion, low vsg near vl at slow'),
        p('M9', 'pplus', 'vtri', 'tail_p', '16u', '0.5u', 4, 'matched to M8'),
    ]),
    ('diode loads', [
        p('M10', 'nplus', 'nplus', 'vdd', '4u', '0.5u', 1, 'w/l 8, low vsg keeps M6 saturated at 0.75 V and ss 1.08 V'),
        p('M11', 'nminus', 'nminus', 'vdd', '4u', '0.5u', 1, 'matched to M10'),
        n('M12', 'pminus', 'pminus', 'vss', '2u', '2u', 1, 'area for matching, keeps pair saturated'),
        n('M13', 'pplus', 'pplus', 'vss', '2u', '2u', 1, 'matched to M12'),
    ]),
    ('summing', [
        p('M14', 'sum', 'nplus', 'vdd', '4u', '0.5u', 1, '1:1 with M10'),
        p('M15', 'nfold', 'nminus', 'vdd', '4u', '0.5u', 1, '1:1 with M11'),
        n('M16', 'nfold', 'nfold', 'vss', '2u', '2u', 1, 'turns nminus current down'),
        n('M17', 'sum', 'nfold', 'vss', '2u', '2u', 1, '1:1 with M16'),
        n('M18', 'sum', 'pminus', 'vss', '2u', '2u', 1, '1:1 with M12'),
        n('M19', 'pfold', 'pplus', 'vss', '2u', '2u', 1, '1:1 with M13'),
        p('M20', 'pfold', 'pfold', 'vdd', '2u', '1u', 1, 'turns pplus current up'),
        p('M21', 'sum', 'pfold', 'vdd', '2u', '1u', 1, '1:1 with M20, l=1u for gain'),
    ]),
    ('buffer', [
        n('M22', 'buffer', 'sum', 'vss', '1u', '0.13u', 1, 'trip near sum balance'),
        p('M23', 'buffer', 'sum', 'vdd', '0.5u', '0.13u', 1, 'weak pmos sets trip'),
        n('M24', 'pwm', 'buffer', 'vss', '1.5u', '0.13u', 1, 'drives inv_1 and wire'),
        p('M25', 'pwm', 'buffer', 'vdd', '3u', '0.13u', 1, 'twice M24 for equal edges'),
    ]),
]
ports = [('io', 'vdd'), ('io', 'vss'), ('i', 'vctrl'), ('i', 'vtri'), ('i', 'ibias'), ('o', 'pwm')]

write(devices, ports, sys.argv[1])
