#!/usr/bin/env python3
# types out cells/kenab_fold.sym: python3 cells/kenab_fold_sym.py > cells/kenab_fold.sym
pins = [  # name, dir, side, y (or x for top/bottom)
    ("vdd", "inout", "top", 0), ("vss", "inout", "bottom", 0),
    ("vbn", "in", "left", 100), ("vbnc", "in", "left", 60), ("vbp", "in", "left", -20),
    ("vbpc", "in", "left", 20), ("inp", "in", "left", -100), ("inn", "in", "left", -60),
    ("gate_p", "out", "right", -60), ("gate_n", "out", "right", -20),
    ("mirror_p", "out", "right", 20), ("mirror_n", "out", "right", 60),
]
W, H = 120, 140
o = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}',
     'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
     'V {}', 'S {}', 'E {}',
     f'L 4 {-W} {-H} {W} {-H} {{}}', f'L 4 {-W} {H} {W} {H} {{}}',
     f'L 4 {-W} {-H} {-W} {H} {{}}', f'L 4 {W} {-H} {W} {H} {{}}']
for name, d, side, v in pins:
    if side == "top":
        o += [f'L 4 {v} {-H - 20} {v} {-H} {{}}',
              f'B 5 {v - 2.5} {-H - 22.5} {v + 2.5} {-H - 17.5} {{name={name} dir={d}}}',
              f'T {{{name}}} {v + 5} {-H + 5} 0 0 0.2 0.2 {{}}']
    elif side == "bottom":
        o += [f'L 4 {v} {H} {v} {H + 20} {{}}',
              f'B 5 {v - 2.5} {H + 17.5} {v + 2.5} {H + 22.5} {{name={name} dir={d}}}',
              f'T {{{name}}} {v + 5} {H - 25} 0 0 0.2 0.2 {{}}']
    elif side == "left":
        o += [f'L 4 {-W - 20} {v} {-W} {v} {{}}',
              f'B 5 {-W - 22.5} {v - 2.5} {-W - 17.5} {v + 2.5} {{name={name} dir={d}}}',
              f'T {{{name}}} {-W + 5} {v - 7} 0 0 0.2 0.2 {{}}']
    else:
        o += [f'L 4 {W} {v} {W + 20} {v} {{}}',
              f'B 5 {W + 17.5} {v - 2.5} {W + 22.5} {v + 2.5} {{name={name} dir={d}}}',
              f'T {{{name}}} {W - 5} {v - 7} 0 1 0.2 0.2 {{}}']
o += ['T {@symname} -55 -20 0 0 0.3 0.3 {}', f'T {{@name}} {W + 5} {-H - 20} 0 0 0.2 0.2 {{}}',
      'T {folded cascode} -50 10 0 0 0.2 0.2 {}',
      'T {typed out by cells/kenab_fold_sym.py} -110 115 0 0 0.15 0.15 {hide=instance}']
print("\n".join(o))
