kenab loop gain, phase margin, unity-gain frequency and noise, at gain -1 or -2 by gain2_code

.include fixture.spice
.param vdd=3.3
.param trim1_code=0 trim0_code=1
.param gain2_code=0
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}

* tian double injection at each output level, loop_tian in fixture.spice
xlow_v vdd out_low_v loop_tian level=0.5 vprobe_ac=1
xlow_i vdd out_low_i loop_tian level=0.5 inject_ac=1
xmid_v vdd out_mid_v loop_tian level={vdd/2} vprobe_ac=1
xmid_i vdd out_mid_i loop_tian level={vdd/2} inject_ac=1
xhigh_v vdd out_high_v loop_tian level={vdd-0.5} vprobe_ac=1
xhigh_i vdd out_high_i loop_tian level={vdd-0.5} inject_ac=1

* closed loop at mid-supply for the noise at the in pin, driven from its 1 kohm source
xmid_c vdd out_mid_c loop_tian level={vdd/2} source_ac=1

* open loop: 1 GH holds the DC loop, ac enters inn through 1 F
.subckt loop_open vdd out drive level=1.65
xcopy vdd inn sum out loop_copy level={level}
lbreak inn sum 1e9
cbreak inn drive 1
.ends loop_open

vac drive 0 dc 0 ac 1
xlow_o vdd out_low_o drive loop_open level=0.5
xmid_o vdd out_mid_o drive loop_open level={vdd/2}
xhigh_o vdd out_high_o drive loop_open level={vdd-0.5}

* at ss, -40 C, 3.0 V with bcs passives gmin and source stepping fail on all nine copies, and the
* transient op that ngspice falls back to never settles the 1 GH break, so the levels are given as hints
.nodeset v(out_low_v)=0.5 v(out_low_i)=0.5 v(out_low_o)=0.5
.nodeset v(out_mid_v)={vdd/2} v(out_mid_i)={vdd/2} v(out_mid_o)={vdd/2}
.nodeset v(out_high_v)={vdd-0.5} v(out_high_i)={vdd-0.5} v(out_high_o)={vdd-0.5}
.nodeset v(xlow_v.sum)={vdd/2} v(xlow_i.sum)={vdd/2} v(xlow_o.sum)={vdd/2}
.nodeset v(xmid_v.sum)={vdd/2} v(xmid_i.sum)={vdd/2} v(xmid_o.sum)={vdd/2}
.nodeset v(xhigh_v.sum)={vdd/2} v(xhigh_i.sum)={vdd/2} v(xhigh_o.sum)={vdd/2}
.nodeset v(out_mid_c)={vdd/2} v(xmid_c.sum)={vdd/2}

.control
set num_threads=1
* a record left by an earlier run must not stand in for this one
shell rm -f loop_open.txt

* the input levels assume ideal resistors, so one correction step puts each output on its level
op
let supply = v(vdd)
let low_target = 0.5
let mid_target = supply/2
let high_target = supply - 0.5
foreach group low mid high
  foreach kind v i o
    let level = v(x{$group}_{$kind}.xcopy.in_source) + (v(out_{$group}_{$kind}) - {$group}_target)*source_scale
    alter v.x{$group}_{$kind}.xcopy.vin dc = $&level
  end
end
let level = v(xmid_c.xcopy.in_source) + (v(out_mid_c) - mid_target)*source_scale
alter v.xmid_c.xcopy.vin dc = $&level

op
* a copy off its level has no true operating point, so no figure is printed
* the targets are set again, because each op starts a plot of its own
let supply = v(vdd)
let low_target = 0.5
let mid_target = supply/2
let high_target = supply - 0.5
let level_error = 0
foreach group low mid high
  foreach kind v i o
    let level_error = level_error + (abs(v(out_{$group}_{$kind}) - {$group}_target) gt 0.005)
  end
end
let level_error = level_error + (abs(v(out_mid_c) - mid_target) gt 0.005)
if level_error > 0
  echo "loop: an output missed its level by more than 5 mV, so no figure is printed"
else

let out_low_v = v(out_low_v)
let out_mid_v = v(out_mid_v)
let out_high_v = v(out_high_v)
let out_low_o = v(out_low_o)
let out_high_o = v(out_high_o)
print out_low_v out_mid_v out_high_v out_low_o out_high_o


ac dec 40 1 2g

let gain_low = v(out_low_o)/v(xlow_o.inn)
let gain_mid = v(out_mid_o)/v(xmid_o.inn)
let gain_high = v(out_high_o)/v(xhigh_o.inn)
let gain_low_mag = db(gain_low)
let gain_mid_mag = db(gain_mid)
let gain_high_mag = db(gain_high)
wrdata loop_open.txt gain_low gain_mid gain_high
meas ac gain_low_db find gain_low_mag at=1
meas ac gain_mid_db find gain_mid_mag at=1
meas ac gain_high_db find gain_high_mag at=1
meas ac ugf when gain_mid_mag=0
let ugf_mhz = ugf/1e6
print ugf_mhz

* tian: tv from voltage injection, ti from current injection
let tv_low = -v(xlow_v.sum)/v(xlow_v.inn)
let ti_low = i(v.xlow_i.vprobe)/(1 - i(v.xlow_i.vprobe))
let loop_low = (tv_low*ti_low - 1)/(tv_low + ti_low + 2)
let tv_mid = -v(xmid_v.sum)/v(xmid_v.inn)
let ti_mid = i(v.xmid_i.vprobe)/(1 - i(v.xmid_i.vprobe))
let loop_mid = (tv_mid*ti_mid - 1)/(tv_mid + ti_mid + 2)
let tv_high = -v(xhigh_v.sum)/v(xhigh_v.inn)
let ti_high = i(v.xhigh_i.vprobe)/(1 - i(v.xhigh_i.vprobe))
let loop_high = (tv_high*ti_high - 1)/(tv_high + ti_high + 2)

let loop_low_mag = db(loop_low)
let loop_mid_mag = db(loop_mid)
let loop_high_mag = db(loop_high)
let loop_low_phase = 180/pi*cph(loop_low)
let loop_mid_phase = 180/pi*cph(loop_mid)
let loop_high_phase = 180/pi*cph(loop_high)
meas ac crossover_low when loop_low_mag=0
meas ac crossover_mid when loop_mid_mag=0
meas ac crossover_high when loop_high_mag=0
meas ac phase_low find loop_low_phase when loop_low_mag=0
meas ac phase_mid find loop_mid_phase when loop_mid_mag=0
meas ac phase_high find loop_high_phase when loop_high_mag=0
let pm_low_deg = 180 + phase_low
let pm_mid_deg = 180 + phase_mid
let pm_high_deg = 180 + phase_high
let crossover_mid_mhz = crossover_mid/1e6
print pm_low_deg pm_mid_deg pm_high_deg crossover_mid_mhz

* the 1 gh break against tian at mid-supply
let broken_mid = -gain_mid*v(xmid_o.sum)/v(out_mid_o)
let broken_mid_mag = db(broken_mid)
let broken_mid_phase = 180/pi*cph(broken_mid)
meas ac crossover_broken when broken_mid_mag=0
meas ac phase_broken find broken_mid_phase when broken_mid_mag=0
let pm_broken_mid_deg = 180 + phase_broken
print pm_broken_mid_deg

noise v(out_mid_o) vac lin 1 100k 100k
let noise_nv = inoise_spectrum*1e9
print noise_nv

* the driver's noise at its in pin: the closed loop's output noise over the gain from the in pin,
* which holds rin, rf, the tap switch and the amplifier through its noise gain, and the fixture's
* 1 kohm resistors in series with in and vcm. The share of those two is printed beside it.
ac lin 1 100k 100k
let gain_in_pin = abs(v(out_mid_c)/v(xmid_c.xcopy.in))
set closed_plot = $curplot
noise v(out_mid_c) v.xmid_c.xcopy.vin lin 1 100k 100k 1
let source_share = onoise_r.xmid_c.xcopy.xdut.rin
let vcm_share = onoise_r.xmid_c.xcopy.xdut.rcm
let fixture_share = sqrt(source_share*source_share + vcm_share*vcm_share)
let noise_in_nv = onoise_spectrum/{$closed_plot}.gain_in_pin*1e9
let noise_in_fixture_nv = fixture_share/{$closed_plot}.gain_in_pin*1e9
print noise_in_nv noise_in_fixture_nv
end
.endc

.end
