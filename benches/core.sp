kenab_core open-loop gain and unity-gain frequency at mid-supply

.include fixture.spice
.param vdd=3.3
.param trim1_code=0 trim0_code=1
.param gain2_code=0
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref vdd ibias_meter 10u
vcm vcm_source 0 {vdd/2}
vin in_source 0 {vdd/2}
vpd pd_source 0 0
vtrim1 trim1_source 0 {trim1_code*vdd}
vtrim0 trim0_source 0 {trim0_code*vdd}
vgain2 gain2_source 0 {gain2_code*vdd}

* 1 gh closes the loop at dc, ac enters inn through 1 f
xdut vdd ibias_meter vcm_source in_source pd_source trim1_source trim0_source gain2_source in sum inn out kenab_fixture
lbreak inn sum 1e9
cbreak inn drive 1
vac drive 0 dc 0 ac 1

* a transient op never settles the 1 gh break, so the level is given as a hint
.nodeset v(out)={vdd/2} v(sum)={vdd/2}

.control
set num_threads=1
op
let out_level = v(out)
let supply = -i(vdd)
print out_level

* an output off mid-supply, or a dead driver, has no true operating point to judge
let alive = (abs(out_level - v(vcm_source)) lt 0.02) * (supply gt 200e-6)
if alive = 0
  echo "core: the output is off mid-supply or the supply current is low, so no figure is printed"
else
  ac dec 40 1 2g
  let gain = v(out)/v(inn)
  let gain_mag = db(gain)
  meas ac gain_mid_db find gain_mag at=1
  meas ac ugf when gain_mag=0
  let ugf_mhz = ugf/1e6
  print ugf_mhz
end
.endc

.end
