kenab_ab open-loop third harmonic at 112 uA peak load current

.include leaves.spice

.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 95
.param vsup=3.0
.options method=gear reltol=1e-5

vdd vdd 0 {vsup}
iref vdd ibias 10u
xbias vdd 0 ibias 0 0 vdd vbn vbnc vbp vbpc pdb kenab_bias
xab vdd 0 gate_p gate_n mirror_p mirror_n out vbn vbp 0 pdb kenab_ab

* the folded branches, as ideal 65 uA sources
ibranch_p vdd gate_p 65u
ibranch_n gate_n 0 65u
imirror_p vdd mirror_p 65u
* the mirror's diode node
vmirror_n mirror_n 0 0.8

* the signal current enters both gates, as the fold and the mirror deliver it. It starts at
* its peak so that the high-impedance gate nodes integrate no net charge in the first period.
isignal_p 0 gate_p dc 0 ac 1 sin(0 1n 200k)
isignal_n 0 gate_n dc 0 ac 1 sin(0 1n 200k)

* a proportional servo holds the output at mid-supply. At 2 uA/V its loop gain is about 0.17 at
* 600 kHz (250 kohm / 3 of transimpedance), so it lowers the third harmonic by about 1.5 dB.
.param servo=2u
gservo_p 0 gate_p out vcm {servo}
gservo_n 0 gate_n out vcm {servo}
vcm vcm 0 {vsup/2}

* rf with sum at virtual ground; 8.93 kohm is the bcs value that gives 112 uA at 1 V
rload out vcm 8.93k
cload out 0 10p

.control
set num_threads=1
op
ac lin 1 200k 200k
let transimpedance = abs(v(out))
let drive = 1/transimpedance
alter @isignal_p[sin] = [ 0 $&drive 200k 0 0 90 ]
alter @isignal_n[sin] = [ 0 $&drive 200k 0 0 90 ]
tran 2n 60u 35u
linearize
wrdata ab_hd3.txt v(out)
meas tran out_max max v(out)
meas tran out_min min v(out)
meas tran iout_peak max i(vcm)
.endc

.end
