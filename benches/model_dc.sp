kenab model: slow closed-loop transfer for the cubic output term

.include fixture.spice
.param vdd=3.3
.param trim1_code=0 trim0_code=1
.param gain2_code=0
* the input difference is near 10 uV a volt of output, so the operating points are solved tightly
.options reltol=1e-7 vntol=1e-10 abstol=1e-14

vdd vdd 0 {vdd}
iref vdd ibias_meter 10u
vcm vcm_source 0 {vdd/2}
vmid mid 0 {vdd/2}
vin in_source mid 0
vpd pd_source 0 0
vtrim1 trim1_source 0 {trim1_code*vdd}
vtrim0 trim0_source 0 {trim0_code*vdd}
vgain2 gain2_source 0 {gain2_code*vdd}
xdut vdd ibias_meter vcm_source in_source pd_source trim1_source trim0_source gain2_source in sum sum out kenab_fixture

.control
set num_threads=1
shell rm -f model_dc.txt
* the output swings 2 vpp about mid-supply, as in the drive testbench
dc vin -1.1 1.1 0.05
let vid = v(xdut.vcm) - v(sum)
wrdata model_dc.txt v(out) vid
.endc

.end
