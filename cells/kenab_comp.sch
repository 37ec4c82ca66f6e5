v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1
w=1u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {rz near 2.5 kohm, its zero held low for margin at slow devices with fast passives} 230 -10 0 0 0.2 0.2 {}
N 100 30 100 70 {lab=zp}
C {lab_pin.sym} 100 30 0 1 {name=p9 sig_type=std_logic lab=zp}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=C1
model=cap_cmim
w=25.04u
l=25.04u
m=1
spiceprefix=X}
T {0.94 pF from 627 um2 plus side wall, 1.05 times the first cut,
small for settling and bandwidth while rz holds the margin
bottom plate (minus) on out, where its substrate
parasitic is driven and does not load the gate} 230 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -30 0 0 {name=p1 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 100 130 0 0 {name=p2 sig_type=std_logic lab=out}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R2
w=1u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {rz near 2.5 kohm, its zero held low for margin at slow devices with fast passives} 830 -10 0 0 0.2 0.2 {}
N 700 30 700 70 {lab=zn}
C {lab_pin.sym} 700 30 0 1 {name=p10 sig_type=std_logic lab=zn}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=C2
model=cap_cmim
w=25.04u
l=25.04u
m=1
spiceprefix=X}
T {0.94 pF from 627 um2 plus side wall, 1.05 times the first cut,
small for settling and bandwidth while rz holds the margin
bottom plate (minus) on out, where its substrate
parasitic is driven and does not load the gate} 830 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -30 0 0 {name=p3 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 700 130 0 0 {name=p4 sig_type=std_logic lab=out}
C {iopin.sym} 1300 -40 0 0 {name=p5 lab=out}
C {iopin.sym} 1300 0 0 0 {name=p6 lab=gate_p}
C {iopin.sym} 1300 40 0 0 {name=p7 lab=gate_n}
C {iopin.sym} 1300 80 0 0 {name=p8 lab=vss}
