kenab passives: feedback network and miller compensation

.include leaves.spice

.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

.param vcm=1.5
.csparam vcm={vcm}

* gain -1, tap_a held at the common mode, in and out 0.1 V either side
xfb1 in1 tap1 float1 out1 0 kenab_fb
vin1 in1 0 dc {vcm+0.1}
vtap1 tap1 0 dc {vcm}
vout1 out1 0 dc {vcm-0.1}

* gain -2, tap_b held, in 0.05 V above and out 0.1 V below
xfb2 in2 float2 tap2 out2 0 kenab_fb
vin2 in2 0 dc {vcm+0.05}
vtap2 tap2 0 dc {vcm}
vout2 out2 0 dc {vcm-0.1}

* rf of gain -1 alone, in and tap_a on vss
xrf 0 0 float3 rf_top 0 kenab_fb
vrf rf_top 0 dc 1

* one compensation half driven in each copy, current taken at out so the
* resistor's own capacitance to vss is left out of cm
xcomp_p out_p gate_p quiet_n 0 kenab_comp
vout_p out_p 0 dc {vcm}
vgate_p gate_p 0 dc {vcm} ac 1
vquiet_n quiet_n 0 dc {vcm}
xcomp_n out_n quiet_p gate_n 0 kenab_comp
vout_n out_n 0 dc {vcm}
vgate_n gate_n 0 dc {vcm} ac 1
vquiet_p quiet_p 0 dc {vcm}

.control
set num_threads=1
set numdgt=7

* rin and rf of each gain, 0.1 V across rf
op
let rin_gain1 = 0.1/(-i(vin1))
let rf_gain1 = 0.1/i(vout1)
let ratio_gain1 = rf_gain1/rin_gain1
let rin_gain2 = 0.05/(-i(vin2))
let rf_gain2 = 0.1/i(vout2)
let ratio_gain2 = rf_gain2/rin_gain2
print rin_gain1 rf_gain1 ratio_gain1 rin_gain2 rf_gain2 ratio_gain2
set small_plot = $curplot

* rf at 1 V and 2.5 V across it
let rf_1v = 1/(-i(vrf))
print rf_1v
alter vrf dc = 2.5
op
let rf_2v5 = 2.5/(-i(vrf))
let rf_vc_ppm_per_v = 1e6*(rf_2v5/{$small_plot}.rf_1v - 1)/1.5
print rf_2v5 rf_vc_ppm_per_v

* ratio with out 1 V below the tap and in 1 V over the gain above it
let in1_high = vcm + 1
let in2_high = vcm + 0.5
let out_low = vcm - 1
alter vin1 dc = $&in1_high
alter vout1 dc = $&out_low
alter vin2 dc = $&in2_high
alter vout2 dc = $&out_low
op
let ratio_1v_gain1 = i(vin1)/(-i(vout1))
let ratio_1v_gain2 = 2*i(vin2)/(-i(vout2))
let ratio_vc_gain1_ppm_per_v = 1e6*(ratio_1v_gain1/{$small_plot}.ratio_gain1 - 1)/0.9
let ratio_vc_gain2_ppm_per_v = 1e6*(ratio_1v_gain2/{$small_plot}.ratio_gain2 - 1)/0.9
print ratio_1v_gain1 ratio_vc_gain1_ppm_per_v ratio_1v_gain2 ratio_vc_gain2_ppm_per_v

* cm from the reactance at 10 kHz
ac lin 1 10k 10k
let cm_p = real(-1/(2*pi*frequency*imag(1/i(vout_p))))
let cm_n = real(-1/(2*pi*frequency*imag(1/i(vout_n))))
print cm_p cm_n

* rz from the resistance at 100 MHz
ac lin 1 100meg 100meg
let rz_p = real(1/i(vout_p))
let rz_n = real(1/i(vout_n))
print rz_p rz_n
.endc

.end
