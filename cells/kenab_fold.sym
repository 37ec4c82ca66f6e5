v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
L 4 0 -160 0 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
T {vdd} 5 -135 0 0 0.2 0.2 {}
L 4 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {vss} 5 115 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=vbn dir=in}
T {vbn} -115 93 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=vbnc dir=in}
T {vbnc} -115 53 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vbp dir=in}
T {vbp} -115 -27 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vbpc dir=in}
T {vbpc} -115 13 0 0 0.2 0.2 {}
L 4 -140 -100 -120 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=inp dir=in}
T {inp} -115 -107 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inn dir=in}
T {inn} -115 -67 0 0 0.2 0.2 {}
L 4 120 -60 140 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=gate_p dir=out}
T {gate_p} 115 -67 0 1 0.2 0.2 {}
L 4 120 -20 140 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=gate_n dir=out}
T {gate_n} 115 -27 0 1 0.2 0.2 {}
L 4 120 20 140 20 {}
B 5 137.5 17.5 142.5 22.5 {name=mirror_p dir=out}
T {mirror_p} 115 13 0 1 0.2 0.2 {}
L 4 120 60 140 60 {}
B 5 137.5 57.5 142.5 62.5 {name=mirror_n dir=out}
T {mirror_n} 115 53 0 1 0.2 0.2 {}
T {@symname} -55 -20 0 0 0.3 0.3 {}
T {@name} 125 -160 0 0 0.2 0.2 {}
T {folded cascode} -50 10 0 0 0.2 0.2 {}
T {typed out by cells/kenab_fold_sym.py} -110 115 0 0 0.15 0.15 {hide=instance}
