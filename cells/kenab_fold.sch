v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/kenab_fold_sch.py} -150 -700 0 0 0.3 0.3 {}
N 200 -560 1140 -560 {}
C {lab_pin.sym} 200 -560 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -500 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 200 -500 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 200 -560 200 -530 {}
T {11 units of the vbp diode, 110 uA, wide for a low vdsat} 90 -510 0 1 0.25 0.25 {}
N 200 -470 200 -420 {}
N 200 -420 200 -370 {}
N 200 -420 340 -420 {}
C {lab_wire.sym} 270 -420 0 0 {name=l4 sig_type=std_logic lab=fold_m}
C {lab_pin.sym} 160 -340 0 0 {name=l5 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 200 -340 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {short l for the fold-node pole, wide for headroom under gate_p} 90 -350 0 1 0.25 0.25 {}
N 200 -310 200 -280 {}
C {lab_pin.sym} 200 -280 0 0 {name=l7 sig_type=std_logic lab=mirror_p}
N 200 -200 200 -170 {}
C {lab_pin.sym} 200 -200 0 0 {name=l8 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 160 -140 0 0 {name=l9 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 200 -140 0 1 {name=l10 sig_type=std_logic lab=vss}
T {cascode, 65 uA, wide for a low vdsat over the mirror} 90 -150 0 1 0.25 0.25 {}
N 200 -110 200 -70 {}
N 200 -70 200 -30 {}
C {lab_wire.sym} 200 -70 0 0 {name=l11 sig_type=std_logic lab=bot_m}
C {lab_pin.sym} 200 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {40 um2, l of 1u lowers gm/id to 10 for offset} 90 -10 0 1 0.25 0.25 {}
N 200 30 200 80 {}
C {lab_pin.sym} 1180 -500 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1140 -500 0 0 {name=l14 sig_type=std_logic lab=vdd}
N 1140 -560 1140 -530 {}
T {twin of the mirror branch} 1260 -510 0 0 0.25 0.25 {}
N 1140 -470 1140 -420 {}
N 1140 -420 1140 -370 {}
N 1140 -420 1000 -420 {}
C {lab_wire.sym} 1070 -420 0 0 {name=l15 sig_type=std_logic lab=fold_o}
C {lab_pin.sym} 1180 -340 0 1 {name=l16 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1140 -340 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {twin of the mirror branch} 1260 -350 0 0 0.25 0.25 {}
N 1140 -310 1140 -280 {}
C {lab_pin.sym} 1140 -280 0 1 {name=l18 sig_type=std_logic lab=gate_p}
N 1140 -200 1140 -170 {}
C {lab_pin.sym} 1140 -200 0 1 {name=l19 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1180 -140 0 1 {name=l20 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1140 -140 0 0 {name=l21 sig_type=std_logic lab=vss}
T {twin of the mirror branch} 1260 -150 0 0 0.25 0.25 {}
N 1140 -110 1140 -70 {}
N 1140 -70 1140 -30 {}
C {lab_wire.sym} 1140 -70 0 0 {name=l22 sig_type=std_logic lab=bot_o}
C {lab_pin.sym} 1140 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {twin of the mirror branch} 1260 -10 0 0 0.25 0.25 {}
N 1140 30 1140 80 {}
N 200 80 1140 80 {}
C {lab_pin.sym} 200 80 0 0 {name=l24 sig_type=std_logic lab=vss}
N 240 0 300 0 {}
N 300 0 1100 0 {}
N 200 -200 300 -200 {}
N 300 -200 300 0 {}
C {lab_pin.sym} 340 -300 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -330 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -300 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -270 0 1 {name=l28 sig_type=std_logic lab=mirror_p}
T {body effect keeps it off at rest, min l catches mirror_p early, 8u holds it against its wiring} 440 -340 0 0 0.25 0.25 {}
C {lab_pin.sym} 500 -260 0 0 {name=l29 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 -260 0 1 {name=l30 sig_type=std_logic lab=vss}
T {matched to inp} 440 -270 0 1 0.25 0.25 {}
C {lab_pin.sym} 780 -260 0 1 {name=l31 sig_type=std_logic lab=inp}
C {lab_pin.sym} 740 -260 0 0 {name=l32 sig_type=std_logic lab=vss}
T {gm/id near 16 at 45 uA, 64 um2 for offset} 840 -270 0 0 0.25 0.25 {}
N 540 -290 540 -420 {}
N 540 -420 340 -420 {}
N 740 -290 740 -420 {}
N 740 -420 1000 -420 {}
N 540 -230 540 -200 {}
N 740 -230 740 -200 {}
N 540 -200 640 -200 {}
N 640 -200 740 -200 {}
N 640 -200 640 -160 {}
C {lab_wire.sym} 580 -200 0 0 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 -130 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 -130 0 1 {name=l35 sig_type=std_logic lab=vss}
N 640 -100 640 -70 {}
C {lab_pin.sym} 640 -70 0 1 {name=l36 sig_type=std_logic lab=vss}
T {9 units of the vbn diode, 90 uA tail} 730 -140 0 0 0.25 0.25 {}
C {iopin.sym} 1620 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} 1620 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} 1620 -420 0 0 {name=p3 lab=vbn}
C {ipin.sym} 1620 -380 0 0 {name=p4 lab=vbnc}
C {ipin.sym} 1620 -340 0 0 {name=p5 lab=vbp}
C {ipin.sym} 1620 -300 0 0 {name=p6 lab=vbpc}
C {ipin.sym} 1620 -260 0 0 {name=p7 lab=inp}
C {ipin.sym} 1620 -220 0 0 {name=p8 lab=inn}
C {opin.sym} 1620 -180 0 0 {name=p9 lab=gate_p}
C {opin.sym} 1620 -140 0 0 {name=p10 lab=gate_n}
C {opin.sym} 1620 -100 0 0 {name=p11 lab=mirror_p}
C {opin.sym} 1620 -60 0 0 {name=p12 lab=mirror_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -130 0 0 {name=tail
l=2u
w=36u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -260 0 1 {name=inp
l=0.8u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -260 0 0 {name=inn
l=0.8u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -500 0 0 {name=src_m
l=1u
w=330u
ng=30
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -500 0 1 {name=src_o
l=1u
w=330u
ng=30
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -340 0 0 {name=cas_m
l=0.5u
w=160u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -340 0 1 {name=cas_o
l=0.5u
w=160u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -140 0 0 {name=ncas_m
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -140 0 1 {name=ncas_o
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 0 0 1 {name=bot_m
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=bot_o
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -300 0 0 {name=clamp
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
