kenab wake: start-up from a supply ramp, then a power-down pulse

.include fixture.spice
.param vdd=3.3
.param gain2_code=0
.param pd_hold=0
.param away=0.5
.options method=gear reltol=1e-4

* supply, reference, vcm and input ramp together from zero in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd ibias_meter pwl(0 0 1u 10u)
vcm vcm_source 0 pwl(0 0 1u {vdd/2})
vin in_source 0 pwl(0 0 1u {vdd/2 - away*source_scale})
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 pwl(0 0 1u {vdd})
vgain2 gain2_source 0 {gain2_code*vdd}
* pd pulse from 22 us to 27 us; pd_hold=1 keeps the driver powered down throughout
vpd pd_source 0 pwl(0 {pd_hold*vdd} 22u {pd_hold*vdd} 22.01u {vdd} 27u {vdd} 27.01u {pd_hold*vdd})

xdut vdd ibias_meter vcm_source in_source pd_source trim1_source trim0_source gain2_source in sum sum out kenab_fixture

.control
set num_threads=1
tran 1n 48u 0 5n
let supply = -i(vdd)
meas tran vcm_end avg v(vcm_source) from=21u to=22u
meas tran in_end avg v(in_source) from=21u to=22u
let ideal = vcm_end - (in_end - vcm_end)/source_scale

meas tran end_start avg v(out) from=21u to=22u
meas tran idd_start avg supply from=21u to=22u
meas tran end_wake avg v(out) from=47u to=48u
meas tran idd_wake avg supply from=47u to=48u
let rail = v(vdd)
let level_90 = 0.9*rail[length(rail) - 1]
meas tran supply_90 when v(vdd)=$&level_90 rise=1

* settled means within 1 mV of its end, 20 mV of the ideal level, with the amplifier drawing current
let ok_start = (abs(end_start - ideal) lt 0.02) * (idd_start gt 200e-6)
let ok_wake = (abs(end_wake - ideal) lt 0.02) * (idd_wake gt 200e-6)
if ok_start = 0
  echo "wake: no start-up, the output missed its end level or the supply current stayed low"
end
if ok_wake = 0
  echo "wake: no wake-up after the pd pulse"
end
let error_start = abs(v(out) - end_start) + 1 - ok_start
let error_wake = abs(v(out) - end_wake) + 1 - ok_wake
meas tran last_start when error_start=1m cross=last from=0 to=22u
meas tran last_wake when error_wake=1m cross=last from=27u to=48u
let startup_us = (last_start - supply_90)*1e6
let wake_us = (last_wake - 27.005u)*1e6
print startup_us wake_us
.endc

.end
