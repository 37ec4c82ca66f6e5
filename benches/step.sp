kenab step: 1 V output step from 1.15 V to 2.15 V and back, at gain -1 or -2 by gain2_code

.include fixture.spice
.param vdd=3.3
.param trim1_code=0 trim0_code=1
.param gain2_code=0
.param low_out=1.15 high_out=2.15
.param low_in={vdd/2 + (vdd/2 - low_out)*source_scale} high_in={vdd/2 + (vdd/2 - high_out)*source_scale}
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref vdd ibias_meter 10u
vcm vcm_source 0 {vdd/2}
vin in_source 0 pwl(0 {low_in} 1u {low_in} 1.001u {high_in} 2u {high_in} 2.001u {low_in})
vpd pd_source 0 0
vtrim1 trim1_source 0 {trim1_code*vdd}
vtrim0 trim0_source 0 {trim0_code*vdd}
vgain2 gain2_source 0 {gain2_code*vdd}
xdut vdd ibias_meter vcm_source in_source pd_source trim1_source trim0_source gain2_source in sum sum out kenab_fixture

.control
set num_threads=1
* a record left by an earlier run must not stand in for this one
shell rm -f step.txt
tran 0.1n 3u 0.5u 0.5n
wrdata step.txt v(out) v(in_source)
let rail = v(vdd)
let mid = rail[0]/2
let supply = -i(vdd)
* the ideal levels, from vcm, the source levels and the resistor ratio
meas tran in_high avg v(in_source) from=1.9u to=2u
meas tran in_low avg v(in_source) from=2.9u to=3u
let ideal_high = mid - (in_high - mid)/source_scale
let ideal_low = mid - (in_low - mid)/source_scale

meas tran end_high avg v(out) from=1.9u to=2u
meas tran end_low avg v(out) from=2.9u to=3u
meas tran idd_high avg supply from=1.9u to=2u
meas tran idd_low avg supply from=2.9u to=3u

* a dead or railed output must not pass as settled
let ok_high = (abs(end_high - ideal_high) lt 0.02) * (idd_high gt 200e-6)
let ok_low = (abs(end_low - ideal_low) lt 0.02) * (idd_low gt 200e-6)
if ok_high = 0
  echo "step: rising step missed its end level or supply current"
end
if ok_low = 0
  echo "step: falling step missed its end level or supply current"
end
let error_high = abs(v(out) - end_high) + 1 - ok_high
let error_low = abs(v(out) - end_low) + 1 - ok_low
meas tran last_high when error_high=1m cross=last from=1u to=2u
meas tran last_low when error_low=1m cross=last from=2u to=3u
let settle_ns = (last_high - 1.0005u)*1e9
let settle_fall_ns = (last_low - 2.0005u)*1e9
meas tran rise_20 when v(out)=1.35 rise=1
meas tran rise_80 when v(out)=1.95 rise=1
meas tran fall_80 when v(out)=1.95 fall=1
meas tran fall_20 when v(out)=1.35 fall=1
let slew_rise_v_us = 0.6/(rise_80 - rise_20)/1e6
let slew_fall_v_us = 0.6/(fall_20 - fall_80)/1e6
print settle_ns settle_fall_ns slew_rise_v_us slew_fall_v_us

* overshoot past each end level, as a size; a missed level or current reads as a full volt
meas tran most_high max v(out) from=1u to=2u
meas tran least_low min v(out) from=2u to=3u
let beyond_high = most_high - end_high
let beyond_low = end_low - least_low
let overshoot_rise_mv = ((beyond_high + abs(beyond_high))/2 + 1 - ok_high)*1e3
let overshoot_fall_mv = ((beyond_low + abs(beyond_low))/2 + 1 - ok_low)*1e3
print overshoot_rise_mv overshoot_fall_mv
.endc

.end
