#!/usr/bin/env python3
# types out cells/kenab_bias.sch: python3 cells/kenab_bias_sch.py > cells/kenab_bias.sch

def dev(name, kind, x, y, d, g, s, w, l, ng, note, b=None):
    if b is None:
        b = 'vss' if kind == 'n' else 'vdd'
    return (name, kind, x, y, d, g, s, b, w, l, ng, note)

devs = [
 # reference and trim legs, cascoded so the legs copy the reference at its own drain voltage
 dev('M1', 'n', 0, 0, 'ibias', 'ibias', 'ref', '8u', '0.5u', 4, 'reference cascode, four units'),
 dev('M2', 'n', 0, 200, 'ref', 'ref', 'vss', '8u', '2u', 4, 'reference, four 2u units'),
 dev('M3', 'n', 240, 0, 'vbp', 'ibias', 'fixed', '6u', '0.5u', 3, 'fixed leg cascode'),
 dev('M4', 'n', 240, 200, 'fixed', 'ref', 'vss', '6u', '2u', 3, 'fixed leg, 3/4 of ibias'),
 dev('M5', 'n', 480, -200, 'vbp', 'trim0', 'leg0', '10u', '0.5u', 2, 'trim0 switch, wide for low drop'),
 dev('M6', 'n', 480, 0, 'leg0', 'ibias', 'low0', '2u', '0.5u', 1, 'trim0 leg cascode'),
 dev('M7', 'n', 480, 200, 'low0', 'ref', 'vss', '2u', '2u', 1, 'trim0 leg, 1/4 of ibias'),
 dev('M8', 'n', 720, -200, 'vbp', 'trim1', 'leg1', '10u', '0.5u', 2, 'trim1 switch, wide for low drop'),
 dev('M9', 'n', 720, 0, 'leg1', 'ibias', 'low1', '4u', '0.5u', 2, 'trim1 leg cascode'),
 dev('M10', 'n', 720, 200, 'low1', 'ref', 'vss', '4u', '2u', 2, 'trim1 leg, 2/4 of ibias'),
 dev('M11', 'p', 240, -440, 'vbp', 'vbp', 'vdd', '30u', '1u', 6, 'master diode, unit of the vbp mirrors, low density for fold headroom'),
 # vbn
 dev('M12', 'p', 1000, -440, 'vbn', 'vbp', 'vdd', '30u', '1u', 6, 'copy of the master current'),
 dev('M13', 'n', 1000, 200, 'vbn', 'vbn', 'vss', '4u', '2u', 1, 'vbn diode, unit of the vbn mirrors'),
 # vbnc, from a copy of the vbpc branch
 dev('M14', 'p', 1280, -440, 'ncopy', 'vbpc', 'vdd', '4u', '1u', 1, 'copy of m17, carries the vbpc branch current'),
 dev('M27', 'p', 1280, -240, 'vbnc', 'vbpc', 'ncopy', '24u', '0.5u', 4, 'copy of m18'),
 dev('M15', 'n', 1280, 0, 'vbnc', 'vbnc', 'nstack', '3u', '0.5u', 1, 'cascode replica at twice the density of 40u/0.5u'),
 dev('M16', 'n', 1280, 200, 'nstack', 'vbnc', 'vss', '1.8u', '2u', 1, 'triode, sets the bottom device headroom'),
 # vbpc
 # half of this branch is untrimmed, so vbnc and vbpc follow the trim code about half as far as on
 # the master current alone, which keeps the cascode headroom at codes 00 and 11
 dev('M17', 'p', 1560, -440, 'pstack', 'vbpc', 'vdd', '4u', '1u', 1, 'triode, sets the folding source headroom'),
 dev('M18', 'p', 1560, -240, 'vbpc', 'vbpc', 'pstack', '24u', '0.5u', 4, 'cascode replica at 1/6.5 of 160u/0.5u'),
 dev('M19', 'n', 1560, 200, 'vbpc', 'vbn', 'vss', '2u', '2u', 1, 'half of the vbn diode, follows the trim'),
 dev('M28', 'n', 1700, 200, 'vbpc', 'ref', 'vss', '4u', '2u', 2, 'two reference units, the untrimmed half'),
 # power down
 dev('M20', 'p', 1900, -440, 'pdb', 'pd', 'vdd', '2u', '0.5u', 1, 'pd inverter'),
 dev('M21', 'n', 1900, 200, 'pdb', 'pd', 'vss', '1u', '0.5u', 1, 'pd inverter'),
 dev('M22', 'p', 2140, -440, 'vbp', 'pdb', 'vdd', '2u', '0.5u', 1, 'vbp to vdd'),
 dev('M23', 'p', 2380, -440, 'vbpc', 'pdb', 'vdd', '2u', '0.5u', 1, 'vbpc to vdd'),
 dev('M24', 'n', 2140, 200, 'ibias', 'pd', 'vss', '2u', '0.5u', 1, 'sinks the 10 uA reference'),
 dev('M25', 'n', 2380, 200, 'vbn', 'pd', 'vss', '1u', '0.5u', 1, 'vbn to vss'),
 dev('M26', 'n', 2620, 200, 'vbnc', 'pd', 'vss', '1u', '0.5u', 1, 'vbnc to vss'),
]

out = []
out.append('v {xschem version=3.4.8RC file_version=1.3}')
out += ['G {}', 'K {}', 'V {}', 'S {}', 'E {}']
out.append('T {typed out by cells/kenab_bias_sch.py} -40 -680 0 0 0.3 0.3 {}')
titles = [('reference and trim legs', -40, -600), ('vbn', 960, -600), ('vbnc', 1240, -600),
          ('vbpc', 1520, -600), ('power down', 1860, -600)]
for t, x, y in titles:
    out.append('T {%s} %d %d 0 0 0.4 0.4 {}' % (t, x, y))
n = 0
def pin(x, y, lab, right):
    global n
    n += 1
    out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}' % (x, y, 1 if right else 0, n, lab))
for (name, kind, x, y, d, g, s, b, w, l, ng, note) in devs:
    sym = 'sg13_hv_nmos' if kind == 'n' else 'sg13_hv_pmos'
    out.append('C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X}' % (sym, x, y, name, l, w, ng, sym))
    if kind == 'n':
        pin(x + 20, y - 30, d, True); pin(x + 20, y + 30, s, True)
    else:
        pin(x + 20, y - 30, s, True); pin(x + 20, y + 30, d, True)
    pin(x - 20, y, g, False)
    pin(x + 20, y, b, True)
    out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x - 40, y + 50))
ports = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'ibias'), ('ipin', 'pd'), ('ipin', 'trim1'),
         ('ipin', 'trim0'), ('opin', 'vbn'), ('opin', 'vbnc'), ('opin', 'vbp'), ('opin', 'vbpc'), ('opin', 'pdb')]
for i, (sym, lab) in enumerate(ports):
    n += 1
    out.append('C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}' % (sym, -400 + 40 * i, n, lab))
print('\n'.join(out))
