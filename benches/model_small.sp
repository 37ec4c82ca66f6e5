kenab model: 0.1 V output step from 1.6 V to 1.7 V and back, for the tail of the small-signal settling

.include fixture.spice
.param vdd=3.3
.param trim1_code=0 trim0_code=1
.param gain2_code=0
.param low_out=1.6 high_out=1.7
.param low_in={vdd/2 + (vdd/2 - low_out)*1.1} high_in={vdd/2 + (vdd/2 - high_out)*1.1}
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
shell rm -f model_small.txt
tran 0.1n 3u 0.5u 0.5n
wrdata model_small.txt v(out) v(in_source)
.endc

.end
