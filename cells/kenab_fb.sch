v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rin and rf are the same 2 kohm unit, so the gain tracks over corners} 60 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=Rin1
w=2u
l=15.205u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {2 kohm unit, l set for 10.00 kohm in five} 230 -10 0 0 0.2 0.2 {}
N 100 30 100 50 {lab=rin1}
C {lab_pin.sym} 100 30 0 1 {name=p11 sig_type=std_logic lab=rin1}
C {sg13g2_pr/rppd.sym} 100 80 0 0 {name=Rin2
w=2u
l=15.205u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {2 kohm unit, l set for 10.00 kohm in five} 230 70 0 0 0.2 0.2 {}
N 100 110 100 130 {lab=rin2}
C {lab_pin.sym} 100 110 0 1 {name=p12 sig_type=std_logic lab=rin2}
C {sg13g2_pr/rppd.sym} 100 160 0 0 {name=Rin3
w=2u
l=15.205u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {2 kohm unit, l set for 10.00 kohm in five} 230 150 0 0 0.2 0.2 {}
N 100 190 100 210 {lab=rin3}
C {lab_pin.sym} 100 190 0 1 {name=p13 sig_type=std_logic lab=rin3}
C {sg13g2_pr/rppd.sym} 100 240 0 0 {name=Rin4
w=2u
l=15.205u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {2 kohm unit, l set for 10.00 kohm in five} 230 230 0 0 0.2 0.2 {}
N 100 270 100 290 {lab=rin4}
C {lab_pin.sym} 100 270 0 1 {name=p14 sig_type=std_logic lab=rin4}
C {sg13g2_pr/rppd.sym} 100 320 0 0 {name=Rin5
w=2u
l=15.205u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {2 kohm unit, l set for 10.00 kohm in five} 230 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -30 0 0 {name=p1 sig_type=std_logic lab=in}
C {lab_pin.sym} 100 350 0 0 {name=p2 sig_type=std_logic lab=sum}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rf1
w=2u
l=15.205u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {2 kohm unit, l set for 10.00 kohm in five} 730 -10 0 0 0.2 0.2 {}
N 600 30 600 50 {lab=rf1}
C {lab_pin.sym} 600 30 0 1 {name=p15 sig_type=std_logic lab=rf1}
C {sg13g2_pr/rppd.sym} 600 80 0 0 {name=Rf2
w=2u
l=15.205u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {2 kohm unit, l set for 10.00 kohm in five} 730 70 0 0 0.2 0.2 {}
N 600 110 600 130 {lab=rf2}
C {lab_pin.sym} 600 110 0 1 {name=p16 sig_type=std_logic lab=rf2}
C {sg13g2_pr/rppd.sym} 600 160 0 0 {name=Rf3
w=2u
l=15.205u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {2 kohm unit, l set for 10.00 kohm in five} 730 150 0 0 0.2 0.2 {}
N 600 190 600 210 {lab=rf3}
C {lab_pin.sym} 600 190 0 1 {name=p17 sig_type=std_logic lab=rf3}
C {sg13g2_pr/rppd.sym} 600 240 0 0 {name=Rf4
w=2u
l=15.205u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {2 kohm unit, l set for 10.00 kohm in five} 730 230 0 0 0.2 0.2 {}
N 600 270 600 290 {lab=rf4}
C {lab_pin.sym} 600 270 0 1 {name=p18 sig_type=std_logic lab=rf4}
C {sg13g2_pr/rppd.sym} 600 320 0 0 {name=Rf5
w=2u
l=15.205u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {2 kohm unit, l set for 10.00 kohm in five} 730 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=p3 sig_type=std_logic lab=sum}
C {lab_pin.sym} 600 350 0 0 {name=p4 sig_type=std_logic lab=out}
C {iopin.sym} 1400 -40 0 0 {name=p7 lab=in}
C {iopin.sym} 1400 0 0 0 {name=p8 lab=sum}
C {iopin.sym} 1400 40 0 0 {name=p9 lab=out}
C {iopin.sym} 1400 80 0 0 {name=p10 lab=vss}
