#!/usr/bin/env python3
# types out cells/kenab_fb.sch: python3 cells/kenab_fb_sch.py > cells/kenab_fb.sch

# twelve equal units from in to out; tap_b four units from in, tap_a six units from out
nets = ['in', 'n1', 'n2', 'n3', 'tap_b', 'n5', 'tap_a', 'n7', 'n8', 'n9', 'n10', 'n11', 'out']

out = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
out.append('T {typed out by cells/kenab_fb_sch.py} 60 -220 0 0 0.3 0.3 {}')
out.append('T {one chain of equal units, so both gains are ratios of unit counts (6/6 and 8/4) and track over corners} 60 -160 0 0 0.25 0.25 {}')
label = 0
for index in range(12):
    x = 100 + 300 * (index // 6)
    y = 80 * (index % 6)
    top, bottom = nets[index], nets[index + 1]
    out.append('C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=R%d\nw=2u\nl=12.625u\nmodel=rppd\nbody=vss\nspiceprefix=X\nb=0\nm=1\n}'
               % (x, y, index + 1))
    for pin_y, net in ((y - 30, top), (y + 30, bottom)):
        label += 1
        out.append('C {lab_pin.sym} %d %d 0 1 {name=l%d sig_type=std_logic lab=%s}' % (x, pin_y, label, net))
    if index == 0:
        out.append('T {1.667 kohm unit, l set for 20 kohm in twelve} %d %d 0 0 0.2 0.2 {}' % (x + 60, y - 10))
for index, lab in enumerate(['in', 'tap_a', 'tap_b', 'out', 'vss']):
    out.append('C {iopin.sym} 900 %d 0 0 {name=p%d lab=%s}' % (-40 + 40 * index, index + 1, lab))
print('\n'.join(out))
