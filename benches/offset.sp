kenab offset: input offset of one mismatch sample, untrimmed

.include fixture.spice
.param vdd=3.3
.param gain2_code=0
.param pd_hold=0
.param away=0.5
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref vdd ibias_meter 10u
vcm vcm_source 0 {vdd/2}
* at rest to 5 us, then the output is sent 0.5 V above vcm to show that the driver inverts
vin in_source 0 pwl(0 {vdd/2} 5u {vdd/2} 5.01u {vdd/2 - away*source_scale})
vpd pd_source 0 {pd_hold*vdd}
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 {vdd}
vgain2 gain2_source 0 {gain2_code*vdd}

xdut vdd ibias_meter vcm_source in_source pd_source trim1_source trim0_source gain2_source in sum sum out kenab_fixture

.control
set num_threads=1
tran 1n 8u 0 10n
let difference = v(xdut.vcm) - v(sum)
meas tran vos avg difference from=4u to=5u
meas tran out_rest avg v(out) from=4u to=5u

* the sample's own offset moves the rest level by about 2 vos, so the change
* after the input step is held to the ideal change instead
let supply = -i(vdd)
meas tran idd_rest avg supply from=4u to=5u
meas tran in_rest avg v(in_source) from=4u to=5u
meas tran out_away avg v(out) from=7u to=8u
meas tran in_away avg v(in_source) from=7u to=8u
meas tran idd_away avg supply from=7u to=8u
let ideal_change = -(in_away - in_rest)/source_scale
let alive = (abs(out_away - out_rest - ideal_change) lt 0.02) * (idd_rest gt 200e-6) * (idd_away gt 200e-6)
if alive = 1
  let vos_mv = vos*1e3
  print vos_mv
else
  echo "offset: the output missed its ideal change or the supply current stayed low, so no figure is printed"
end
.endc

.end
