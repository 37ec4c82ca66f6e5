kenab drive: 2 Vpp at 200 kHz into 10 pF, gain -1

.include ../cells/kenab.spice
.param vdd=3.3
.param trim1_code=0 trim0_code=1
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias_meter 10u
vref ibias_meter ibias 0
vcm vcm_source 0 {vdd/2}
rcm vcm_source vcm 1k
* the 1 kohm source and rin divide, so the source swings 1.1 V for 1 V at the output
vin in_source 0 sin({vdd/2} 1.1 200k)
rin in_source in 1k
vpd pd_source 0 0
rpd pd_source pd 1k
vtrim1 trim1_source 0 {trim1_code*vdd}
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 {trim0_code*vdd}
rtrim0 trim0_source trim0 1k

xdut vdd vss in out vcm ibias pd trim1 trim0 kenab
cload out 0 10p

.control
set num_threads=1
* two settling periods, then five periods for the dft
tran 2n 35u 10u
linearize
wrdata drive.txt v(out) v(in)
meas tran out_max max v(out)
meas tran out_min min v(out)
let supply = -i(vdd)
meas tran idd_avg avg supply
let idd_drive_ua = idd_avg*1e6
print idd_drive_ua
.endc

.end
