kenab offset: input offset of one mismatch sample, untrimmed

.include fixture.spice
.param vdd=3.3
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref vdd ibias_meter 10u
vcm vcm_source 0 {vdd/2}
vin in_source 0 {vdd/2}
vpd pd_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 {vdd}

xdut vdd ibias_meter vcm_source in_source pd_source trim1_source trim0_source in sum sum out kenab_fixture

.control
set num_threads=1
tran 1n 5u 0 10n
let difference = v(xdut.vcm) - v(sum)
meas tran vos avg difference from=4u to=5u
meas tran out_rest avg v(out) from=4u to=5u
let vos_mv = vos*1e3
print vos_mv
.endc

.end
