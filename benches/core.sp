kenab_core open-loop gain and unity-gain frequency at mid-supply

.param vdd=3.3
.param trim1_code=0 trim0_code=1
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
vtrim1 trim1_source 0 {trim1_code*vdd}
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 {trim0_code*vdd}
rtrim0 trim0_source trim0 1k

* 1 gh closes the loop at dc, ac enters inn through 1 f
xdut vdd vss in sum inn out vcm ibias pd trim1 trim0 kenab_core
lbreak inn sum 1e9
cbreak inn drive 1
vac drive 0 dc 0 ac 1
cload out 0 10p

.control
set num_threads=1
op
let out_level = v(out)
print out_level

ac dec 40 1 2g
let gain = v(out)/v(inn)
let gain_mag = db(gain)
meas ac gain_mid_db find gain_mag at=1
meas ac ugf when gain_mag=0
let ugf_mhz = ugf/1e6
print ugf_mhz
.endc

.end
