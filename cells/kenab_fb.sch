v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/kenab_fb_sch.py} 60 -220 0 0 0.3 0.3 {}
T {one chain of equal units, so both gains are ratios of unit counts (6/6 and 8/4) and track over corners} 60 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1
w=2u
l=12.625u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 100 30 0 1 {name=l2 sig_type=std_logic lab=n1}
T {1.667 kohm unit, l set for 20 kohm in twelve} 160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 80 0 0 {name=R2
w=2u
l=12.625u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 50 0 1 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 100 110 0 1 {name=l4 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 100 160 0 0 {name=R3
w=2u
l=12.625u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 130 0 1 {name=l5 sig_type=std_logic lab=n2}
C {lab_pin.sym} 100 190 0 1 {name=l6 sig_type=std_logic lab=n3}
C {sg13g2_pr/rppd.sym} 100 240 0 0 {name=R4
w=2u
l=12.625u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 210 0 1 {name=l7 sig_type=std_logic lab=n3}
C {lab_pin.sym} 100 270 0 1 {name=l8 sig_type=std_logic lab=tap_b}
C {sg13g2_pr/rppd.sym} 100 320 0 0 {name=R5
w=2u
l=12.625u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 290 0 1 {name=l9 sig_type=std_logic lab=tap_b}
C {lab_pin.sym} 100 350 0 1 {name=l10 sig_type=std_logic lab=n5}
C {sg13g2_pr/rppd.sym} 100 400 0 0 {name=R6
w=2u
l=12.625u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 370 0 1 {name=l11 sig_type=std_logic lab=n5}
C {lab_pin.sym} 100 430 0 1 {name=l12 sig_type=std_logic lab=tap_a}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R7
w=2u
l=12.625u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -30 0 1 {name=l13 sig_type=std_logic lab=tap_a}
C {lab_pin.sym} 400 30 0 1 {name=l14 sig_type=std_logic lab=n7}
C {sg13g2_pr/rppd.sym} 400 80 0 0 {name=R8
w=2u
l=12.625u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 50 0 1 {name=l15 sig_type=std_logic lab=n7}
C {lab_pin.sym} 400 110 0 1 {name=l16 sig_type=std_logic lab=n8}
C {sg13g2_pr/rppd.sym} 400 160 0 0 {name=R9
w=2u
l=12.625u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 130 0 1 {name=l17 sig_type=std_logic lab=n8}
C {lab_pin.sym} 400 190 0 1 {name=l18 sig_type=std_logic lab=n9}
C {sg13g2_pr/rppd.sym} 400 240 0 0 {name=R10
w=2u
l=12.625u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 210 0 1 {name=l19 sig_type=std_logic lab=n9}
C {lab_pin.sym} 400 270 0 1 {name=l20 sig_type=std_logic lab=n10}
C {sg13g2_pr/rppd.sym} 400 320 0 0 {name=R11
w=2u
l=12.625u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 290 0 1 {name=l21 sig_type=std_logic lab=n10}
C {lab_pin.sym} 400 350 0 1 {name=l22 sig_type=std_logic lab=n11}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R12
w=2u
l=12.625u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 370 0 1 {name=l23 sig_type=std_logic lab=n11}
C {lab_pin.sym} 400 430 0 1 {name=l24 sig_type=std_logic lab=out}
C {iopin.sym} 900 -40 0 0 {name=p1 lab=in}
C {iopin.sym} 900 0 0 0 {name=p2 lab=tap_a}
C {iopin.sym} 900 40 0 0 {name=p3 lab=tap_b}
C {iopin.sym} 900 80 0 0 {name=p4 lab=out}
C {iopin.sym} 900 120 0 0 {name=p5 lab=vss}
