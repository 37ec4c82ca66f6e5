kenab offset: input offset of one mismatch sample, untrimmed

.include ../cells/kenab.spice
.lib cornerMOShv.lib mos_tt_mismatch
.param vdd=3.3
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias_meter 10u
vref ibias_meter ibias 0
vcm vcm_source 0 {vdd/2}
rcm vcm_source vcm 1k
vin in_source 0 {vdd/2}
rin in_source in 1k
vpd pd_source 0 0
rpd pd_source pd 1k
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 {vdd}
rtrim0 trim0_source trim0 1k

xdut vdd vss in out vcm ibias pd trim1 trim0 kenab
cload out 0 10p

.control
set num_threads=1
tran 1n 5u 0 10n
let difference = v(vcm) - v(xdut.sum)
meas tran vos avg difference from=4u to=5u
meas tran out_rest avg v(out) from=4u to=5u
let vos_mv = vos*1e3
print vos_mv
.endc

.end
