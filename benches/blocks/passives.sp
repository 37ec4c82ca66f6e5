kenab passives: feedback network and miller compensation

.include leaves.spice

.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

.param vcm=1.5
.csparam vcm={vcm}

* gain -1 feedback network, sum held at the common mode
xfb in sum out 0 kenab_fb
vin in 0 dc {vcm+0.1}
vsum sum 0 dc {vcm}
vout out 0 dc {vcm-0.1}

* rf alone, rin shorted and sum on vss
xrf 0 0 rf_top 0 kenab_fb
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

* rin and rf at 0.1 V across each
op
let rin = 0.1/(-i(vin))
let rf = 0.1/i(vout)
let ratio = rf/rin
print rin rf ratio
set small_plot = $curplot

* rf at 1 V and 2.5 V across it
let rf_1v = 1/(-i(vrf))
print rf_1v
alter vrf dc = 2.5
op
let rf_2v5 = 2.5/(-i(vrf))
let rf_vc_ppm_per_v = 1e6*(rf_2v5/{$small_plot}.rf_1v - 1)/1.5
print rf_2v5 rf_vc_ppm_per_v

* ratio at 1 V across each, in and out moved apart symmetrically
let vin_high = vcm + 1
let vout_low = vcm - 1
alter vin dc = $&vin_high
alter vout dc = $&vout_low
op
let ratio_1v = i(vin)/(-i(vout))
let ratio_vc_ppm_per_v = 1e6*(ratio_1v/{$small_plot}.ratio - 1)/0.9
print ratio_1v ratio_vc_ppm_per_v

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
