v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 120 -80 140 -80 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 120 40 140 40 {}
L 4 120 80 140 80 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=ibias dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=pd dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=trim1 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=trim0 dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=vbn dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=vbnc dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=vbp dir=out}
B 5 137.5 37.5 142.5 42.5 {name=vbpc dir=out}
B 5 137.5 77.5 142.5 82.5 {name=pdb dir=out}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
T {ibias} -115 -67 0 0 0.2 0.2 {}
T {pd} -115 -27 0 0 0.2 0.2 {}
T {trim1} -115 13 0 0 0.2 0.2 {}
T {trim0} -115 53 0 0 0.2 0.2 {}
T {vbn} 115 -87 0 1 0.2 0.2 {}
T {vbnc} 115 -47 0 1 0.2 0.2 {}
T {vbp} 115 -7 0 1 0.2 0.2 {}
T {vbpc} 115 33 0 1 0.2 0.2 {}
T {pdb} 115 73 0 1 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 125 -120 0 0 0.2 0.2 {}
