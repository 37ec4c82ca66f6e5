v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/kenab_bias_sch.py} -40 -680 0 0 0.3 0.3 {}
T {reference and trim legs} -40 -600 0 0 0.4 0.4 {}
T {vbn} 960 -600 0 0 0.4 0.4 {}
T {vbnc} 1240 -600 0 0 0.4 0.4 {}
T {vbpc} 1520 -600 0 0 0.4 0.4 {}
T {power down} 1860 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference cascode, four units} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M2 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 230 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {reference, four 2u units} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=M3 l=0.5u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 260 30 0 1 {name=l10 sig_type=std_logic lab=fixed}
C {lab_pin.sym} 220 0 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 260 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {fixed leg cascode} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=M4 l=2u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l13 sig_type=std_logic lab=fixed}
C {lab_pin.sym} 260 230 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l15 sig_type=std_logic lab=ref}
C {lab_pin.sym} 260 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {fixed leg, 3/4 of ibias} 200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -200 0 0 {name=M5 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -230 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 -170 0 1 {name=l18 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 460 -200 0 0 {name=l19 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 500 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {trim0 switch, wide for low drop} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l21 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 500 30 0 1 {name=l22 sig_type=std_logic lab=low0}
C {lab_pin.sym} 460 0 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 500 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {trim0 leg cascode} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l25 sig_type=std_logic lab=low0}
C {lab_pin.sym} 500 230 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 200 0 0 {name=l27 sig_type=std_logic lab=ref}
C {lab_pin.sym} 500 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {trim0 leg, 1/4 of ibias} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -200 0 0 {name=M8 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -230 0 1 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 -170 0 1 {name=l30 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 700 -200 0 0 {name=l31 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 740 -200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {trim1 switch, wide for low drop} 680 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M9 l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l33 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 740 30 0 1 {name=l34 sig_type=std_logic lab=low1}
C {lab_pin.sym} 700 0 0 0 {name=l35 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {trim1 leg cascode} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=M10 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l37 sig_type=std_logic lab=low1}
C {lab_pin.sym} 740 230 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 200 0 0 {name=l39 sig_type=std_logic lab=ref}
C {lab_pin.sym} 740 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {trim1 leg, 2/4 of ibias} 680 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -440 0 0 {name=M11 l=1u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -470 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -410 0 1 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -440 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 260 -440 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {master diode, unit of the vbp mirrors, low density for fold headroom} 200 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -440 0 0 {name=M12 l=1u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -410 0 1 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 -440 0 0 {name=l47 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 -440 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {copy of the master current} 960 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M13 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l49 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 230 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {vbn diode, unit of the vbn mirrors} 960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -440 0 0 {name=M14 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -470 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -410 0 1 {name=l54 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 1260 -440 0 0 {name=l55 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1300 -440 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {copy of m17, carries the vbpc branch current} 1240 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -240 0 0 {name=M27 l=0.5u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -270 0 1 {name=l57 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 1300 -210 0 1 {name=l58 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1260 -240 0 0 {name=l59 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1300 -240 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {copy of m18} 1240 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M15 l=0.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l61 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1300 30 0 1 {name=l62 sig_type=std_logic lab=nstack}
C {lab_pin.sym} 1260 0 0 0 {name=l63 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1300 0 0 1 {name=l64 sig_type=std_logic lab=vss}
T {cascode replica at twice the density of 40u/0.5u} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 200 0 0 {name=M16 l=2u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l65 sig_type=std_logic lab=nstack}
C {lab_pin.sym} 1300 230 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 200 0 0 {name=l67 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1300 200 0 1 {name=l68 sig_type=std_logic lab=vss}
T {triode, sets the bottom device headroom} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -440 0 0 {name=M17 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -470 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -410 0 1 {name=l70 sig_type=std_logic lab=pstack}
C {lab_pin.sym} 1540 -440 0 0 {name=l71 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1580 -440 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {triode, sets the folding source headroom} 1520 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -240 0 0 {name=M18 l=0.5u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -270 0 1 {name=l73 sig_type=std_logic lab=pstack}
C {lab_pin.sym} 1580 -210 0 1 {name=l74 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1540 -240 0 0 {name=l75 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1580 -240 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {cascode replica at 1/6.5 of 160u/0.5u} 1520 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 200 0 0 {name=M19 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l77 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1580 230 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 200 0 0 {name=l79 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 200 0 1 {name=l80 sig_type=std_logic lab=vss}
T {half of the vbn diode, follows the trim} 1520 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 200 0 0 {name=M28 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l81 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1720 230 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 200 0 0 {name=l83 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1720 200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {two reference units, the untrimmed half} 1660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -440 0 0 {name=M20 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -470 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -410 0 1 {name=l86 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1880 -440 0 0 {name=l87 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1920 -440 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {pd inverter} 1860 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 200 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l89 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1920 230 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 200 0 0 {name=l91 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1920 200 0 1 {name=l92 sig_type=std_logic lab=vss}
T {pd inverter} 1860 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -440 0 0 {name=M22 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -470 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 -410 0 1 {name=l94 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 -440 0 0 {name=l95 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2160 -440 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {vbp to vdd} 2100 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -440 0 0 {name=M23 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 -470 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 -410 0 1 {name=l98 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2360 -440 0 0 {name=l99 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2400 -440 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {vbpc to vdd} 2340 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 200 0 0 {name=M24 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 170 0 1 {name=l101 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2160 230 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 200 0 0 {name=l103 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2160 200 0 1 {name=l104 sig_type=std_logic lab=vss}
T {sinks the 10 uA reference} 2100 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 200 0 0 {name=M25 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 170 0 1 {name=l105 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2400 230 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 200 0 0 {name=l107 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2400 200 0 1 {name=l108 sig_type=std_logic lab=vss}
T {vbn to vss} 2340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 200 0 0 {name=M26 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 170 0 1 {name=l109 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2640 230 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 200 0 0 {name=l111 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2640 200 0 1 {name=l112 sig_type=std_logic lab=vss}
T {vbnc to vss} 2580 250 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p113 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p114 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p115 lab=ibias}
C {ipin.sym} -400 -280 0 0 {name=p116 lab=pd}
C {ipin.sym} -400 -240 0 0 {name=p117 lab=trim1}
C {ipin.sym} -400 -200 0 0 {name=p118 lab=trim0}
C {opin.sym} -400 -160 0 0 {name=p119 lab=vbn}
C {opin.sym} -400 -120 0 0 {name=p120 lab=vbnc}
C {opin.sym} -400 -80 0 0 {name=p121 lab=vbp}
C {opin.sym} -400 -40 0 0 {name=p122 lab=vbpc}
C {opin.sym} -400 0 0 0 {name=p123 lab=pdb}
