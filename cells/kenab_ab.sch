v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pmos chain} 60 -600 0 0 0.4 0.4 {}
T {nmos chain} 60 120 0 0 0.4 0.4 {}
T {floating pair} 760 -420 0 0 0.4 0.4 {}
T {replica} 760 40 0 0 0.4 0.4 {}
T {output pair and clamps} 1560 -420 0 0 0.4 0.4 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 -480 0 0 {name=Mcp1 l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -510 0 1 {name=p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -480 0 0 {name=p2 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 120 -480 0 1 {name=p3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -450 0 1 {name=p4 sig_type=std_logic lab=cp1}
T {copies the output pmos, sets its quiescent current; 8 um fingers, as in the whole loop} 300 -490 0 0 0.2 0.2 {}
N 120 -450 120 -390 {lab=cp1}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 -360 0 0 {name=Mcp2 l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -390 0 1 {name=p5 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 80 -360 0 0 {name=p6 sig_type=std_logic lab=abp}
C {lab_pin.sym} 120 -360 0 1 {name=p7 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 120 -330 0 1 {name=p8 sig_type=std_logic lab=abp}
T {same fingers as the floating pmos, at about 29 uA} 300 -370 0 0 0.2 0.2 {}
N 120 -330 120 -270 {lab=abp}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 -240 0 0 {name=Mcps l=2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=p9 sig_type=std_logic lab=abp}
C {lab_pin.sym} 80 -240 0 0 {name=p10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 -240 0 1 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -210 0 1 {name=p12 sig_type=std_logic lab=vss}
T {2.9 units of vbn, about 29 uA chain, trimmed for 895 uA at rest} 300 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 240 0 0 {name=Mcns l=1u w=76.7u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=p13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 240 0 0 {name=p14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 240 0 1 {name=p15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 270 0 1 {name=p16 sig_type=std_logic lab=abn}
T {2.6 units of vbp, about 26 uA chain, trimmed for 895 uA at rest} 300 230 0 0 0.2 0.2 {}
N 120 270 120 330 {lab=abn}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 360 0 0 {name=Mcn2 l=0.45u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=p17 sig_type=std_logic lab=abn}
C {lab_pin.sym} 80 360 0 0 {name=p18 sig_type=std_logic lab=abn}
C {lab_pin.sym} 120 360 0 1 {name=p19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 390 0 1 {name=p20 sig_type=std_logic lab=cn1}
T {same fingers as the floating nmos, at about 26 uA} 300 350 0 0 0.2 0.2 {}
N 120 390 120 450 {lab=cn1}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 480 0 0 {name=Mcn1 l=0.45u w=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=p21 sig_type=std_logic lab=cn1}
C {lab_pin.sym} 80 480 0 0 {name=p22 sig_type=std_logic lab=cn1}
C {lab_pin.sym} 120 480 0 1 {name=p23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 510 0 1 {name=p24 sig_type=std_logic lab=vss}
T {copies the output nmos, sets its quiescent current; one 7.5 um finger, as in the whole loop} 300 470 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=Mabp l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=p25 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 780 -300 0 0 {name=p26 sig_type=std_logic lab=abp}
C {lab_pin.sym} 820 -300 0 1 {name=p27 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 820 -270 0 1 {name=p28 sig_type=std_logic lab=gate_n}
T {floating pair, half the 65 uA branch
bulk on source matches the chain} 1000 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 800 -150 0 0 {name=Mabn l=0.45u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=p29 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 780 -150 0 0 {name=p30 sig_type=std_logic lab=abn}
C {lab_pin.sym} 820 -150 0 1 {name=p31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -120 0 1 {name=p32 sig_type=std_logic lab=gate_n}
T {floating pair, half the 65 uA branch} 1000 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 150 0 0 {name=Mrpp l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=p33 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 780 150 0 0 {name=p34 sig_type=std_logic lab=abp}
C {lab_pin.sym} 820 150 0 1 {name=p35 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 820 180 0 1 {name=p36 sig_type=std_logic lab=mirror_n}
T {replica of the floating pmos in the mirror branch} 1000 140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=Mrpn l=0.45u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=p37 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 780 300 0 0 {name=p38 sig_type=std_logic lab=abn}
C {lab_pin.sym} 820 300 0 1 {name=p39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 330 0 1 {name=p40 sig_type=std_logic lab=mirror_n}
T {replica of the floating nmos} 1000 290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=Mclp l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=p41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=p42 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1620 -300 0 1 {name=p43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -270 0 1 {name=p44 sig_type=std_logic lab=gate_p}
T {power-down clamp, output pmos off} 1800 -310 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 0 {name=Moutp l=0.4u w=240u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=p45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -100 0 0 {name=p46 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1620 -100 0 1 {name=p47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -70 0 1 {name=p48 sig_type=std_logic lab=out}
T {minimum l, w/l 600 holds vsd,sat under 0.3 V at 700 uA and lifts gate_p for the fold; 30 fingers of 8 um} 1800 -110 0 0 0.2 0.2 {}
N 1620 -70 1620 70 {lab=out}

C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=Moutn l=0.45u w=135u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=p49 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 100 0 0 {name=p50 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1620 100 0 1 {name=p51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 130 0 1 {name=p52 sig_type=std_logic lab=vss}
T {minimum l, 600 uA at 2 uA a square; 18 fingers of 7.5 um} 1800 90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=Mcln l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=p53 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1580 300 0 0 {name=p54 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 300 0 1 {name=p55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 330 0 1 {name=p56 sig_type=std_logic lab=vss}
T {power-down clamp, output nmos off} 1800 290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 620 -480 0 0 {name=Mclabp l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -510 0 1 {name=p63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -480 0 0 {name=p64 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 640 -480 0 1 {name=p65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -450 0 1 {name=p66 sig_type=std_logic lab=abp}
T {power-down clamp, floating pmos off} 680 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 480 0 0 {name=Mclabn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 450 0 1 {name=p67 sig_type=std_logic lab=abn}
C {lab_pin.sym} 600 480 0 0 {name=p68 sig_type=std_logic lab=pd}
C {lab_pin.sym} 640 480 0 1 {name=p69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 510 0 1 {name=p70 sig_type=std_logic lab=vss}
T {power-down clamp, floating nmos off} 680 520 0 0 0.2 0.2 {}
C {iopin.sym} 2900 -200 0 0 {name=p63 lab=vdd}
C {iopin.sym} 2900 -160 0 0 {name=p64 lab=vss}
C {iopin.sym} 2900 -120 0 0 {name=p65 lab=gate_p}
C {iopin.sym} 2900 -80 0 0 {name=p66 lab=gate_n}
C {iopin.sym} 2900 -40 0 0 {name=p67 lab=mirror_p}
C {iopin.sym} 2900 0 0 0 {name=p68 lab=mirror_n}
C {opin.sym} 2900 40 0 0 {name=p69 lab=out}
C {ipin.sym} 2900 80 0 0 {name=p70 lab=vbn}
C {ipin.sym} 2900 120 0 0 {name=p71 lab=vbp}
C {ipin.sym} 2900 160 0 0 {name=p72 lab=pd}
C {ipin.sym} 2900 200 0 0 {name=p73 lab=pdb}
