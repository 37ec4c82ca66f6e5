kenab drive: 2 Vpp at 200 kHz into 10 pF, gain -1 or -2 by gain2_code, other frequencies by the parameter freq

.include fixture.spice
.param vdd=3.3
.param trim1_code=0 trim0_code=1
.param gain2_code=0
.param pd_hold=0
.param freq=200k
.csparam freq={freq}
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref vdd ibias_meter 10u
vcm vcm_source 0 {vdd/2}
* the source swings source_scale for 1 V at the output
vin in_source 0 sin({vdd/2} {source_scale} {freq})
vpd pd_source 0 {pd_hold*vdd}
vtrim1 trim1_source 0 {trim1_code*vdd}
vtrim0 trim0_source 0 {trim0_code*vdd}
vgain2 gain2_source 0 {gain2_code*vdd}

xdut vdd ibias_meter vcm_source in_source pd_source trim1_source trim0_source gain2_source in sum sum out kenab_fixture

.control
set num_threads=1
* a record left by an earlier run must not stand in for this one
shell rm -f drive.txt

* two settling periods, then five periods for the dft, 2500 points a period
let step_time = 1/(2500*freq)
let stop_time = 7/freq
let start_time = 2/freq
tran $&step_time $&stop_time $&start_time
linearize
meas tran out_max max v(out)
meas tran out_min min v(out)
let supply = -i(vdd)
meas tran idd_avg avg supply
let idd_drive_ua = idd_avg*1e6
print idd_drive_ua

* the thd measurement finds no record where the driver is dead or railed
meas tran out_mean avg v(out)
meas tran vcm_mean avg v(vcm_source)
meas tran in_mean avg v(in_source)
let ideal_mean = vcm_mean - (in_mean - vcm_mean)/source_scale
let alive = (abs(out_mean - ideal_mean) lt 0.02) * (idd_avg gt 200e-6)
if alive = 1
  wrdata drive.txt v(out) v(in)
else
  echo "drive: the output missed its mean level or the supply current stayed low, so no record is written"
end
.endc

.end
