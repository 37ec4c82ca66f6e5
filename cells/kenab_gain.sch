v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tap switches} -40 -120 0 0 0.4 0.4 {}
T {gain2 inverter} 660 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mna l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tap_a}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=sum}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=gain2b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {tap_a switch, 4 um at least l for least capacitance on the tap and sum, its resistance is outside the gain} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=Mpa l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=sum}
C {lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=tap_a}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=gain2}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {tap_a switch, pmos half in parallel for a lower on-resistance at mid-supply and 3.0 V} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=Mnb l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 sig_type=std_logic lab=tap_b}
C {lab_pin.sym} 20 270 0 1 {name=l10 sig_type=std_logic lab=sum}
C {lab_pin.sym} -20 240 0 0 {name=l11 sig_type=std_logic lab=gain2}
C {lab_pin.sym} 20 240 0 1 {name=l12 sig_type=std_logic lab=vss}
T {tap_b switch, as tap_a} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 240 0 0 {name=Mpb l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l13 sig_type=std_logic lab=sum}
C {lab_pin.sym} 320 270 0 1 {name=l14 sig_type=std_logic lab=tap_b}
C {lab_pin.sym} 280 240 0 0 {name=l15 sig_type=std_logic lab=gain2b}
C {lab_pin.sym} 320 240 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {tap_b switch, as tap_a} 260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 240 0 0 {name=Minvn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 210 0 1 {name=l17 sig_type=std_logic lab=gain2b}
C {lab_pin.sym} 720 270 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 240 0 0 {name=l19 sig_type=std_logic lab=gain2}
C {lab_pin.sym} 720 240 0 1 {name=l20 sig_type=std_logic lab=vss}
T {gain2 inverter, least size, it drives only the static switch gates} 660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=Minvp l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l22 sig_type=std_logic lab=gain2b}
C {lab_pin.sym} 680 0 0 0 {name=l23 sig_type=std_logic lab=gain2}
C {lab_pin.sym} 720 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {gain2 inverter, pmos twice the nmos width} 660 50 0 0 0.2 0.2 {}
C {iopin.sym} -400 -40 0 0 {name=p25 lab=tap_a}
C {iopin.sym} -400 0 0 0 {name=p26 lab=tap_b}
C {iopin.sym} -400 40 0 0 {name=p27 lab=sum}
C {ipin.sym} -400 80 0 0 {name=p28 lab=gain2}
C {iopin.sym} -400 120 0 0 {name=p29 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p30 lab=vss}
