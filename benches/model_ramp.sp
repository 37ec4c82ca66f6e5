kenab model: output ramps at 4, 8 and 12 V/us, for the input stage's knee

.include fixture.spice
.param vdd=3.3
.param trim1_code=0 trim0_code=1
.param gain2_code=0
.param low_out={vdd/2 - 0.5} high_out={vdd/2 + 0.5}
.param low_in={vdd/2 + (vdd/2 - high_out)*source_scale} high_in={vdd/2 + (vdd/2 - low_out)*source_scale}
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref vdd ibias_meter 10u
vcm vcm_source 0 {vdd/2}
* the output ramps 1 V up and back at each rate in turn, up to about the 12.6 V/us of 2 vpp at 2 mhz
vin in_source 0 pwl(0 {high_in} 100n {high_in} 350n {low_in} 600n {high_in} 725n {low_in} 850n {high_in}
+ 933.333n {low_in} 1016.667n {high_in})
vpd pd_source 0 0
vtrim1 trim1_source 0 {trim1_code*vdd}
vtrim0 trim0_source 0 {trim0_code*vdd}
vgain2 gain2_source 0 {gain2_code*vdd}
xdut vdd ibias_meter vcm_source in_source pd_source trim1_source trim0_source gain2_source in sum sum out kenab_fixture

.control
set num_threads=1
shell rm -f model_ramp.txt
tran 0.1n 1016.667n 0 0.5n
* vcm reaches the pair through the fixture's 1 kohm. The difference is not named e, because
* ngspice holds e as a constant and a vector of that name comes out a scalar.
let vid = v(xdut.vcm) - v(sum)
wrdata model_ramp.txt v(out) vid
.endc

.end
