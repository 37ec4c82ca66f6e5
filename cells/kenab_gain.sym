v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=tap_a dir=inout}
T {tap_a} -55 -26 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=tap_b dir=inout}
T {tap_b} -55 14 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=sum dir=inout}
T {sum} 55 -6 0 1 0.15 0.15 {}
L 4 -20 -70 -20 -50 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=gain2 dir=in}
T {gain2} -35 -45 0 0 0.15 0.15 {}
L 4 20 -70 20 -50 {}
B 5 17.5 -72.5 22.5 -67.5 {name=vdd dir=inout}
T {vdd} 10 -45 0 0 0.15 0.15 {}
L 4 0 50 0 70 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {vss} -8 32 0 0 0.15 0.15 {}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 65 -70 0 0 0.2 0.2 {}
