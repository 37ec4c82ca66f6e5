kenab offset sources: transconductance of the pair, folding sources and mirror bottoms at rest

.include leaves.spice
.include ../../cells/kenab_core.spice
.include ../fixture.spice

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param gain2_code=0

vdd vdd 0 3.3
iref vdd ibias_meter 10u
vcm vcm_source 0 1.65
vin in_source 0 1.65
vpd pd_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 3.3
vgain2 gain2_source 0 0
xdut vdd ibias_meter vcm_source in_source pd_source trim1_source trim0_source gain2_source in sum sum out kenab_fixture

.control
set num_threads=1
op
let gm_pair_us = @n.xdut.xcore.xfold.xinp.nsg13_hv_nmos[gm]*1e6
let gm_source_us = @n.xdut.xcore.xfold.xsrc_o.nsg13_hv_pmos[gm]*1e6
let gm_bottom_us = @n.xdut.xcore.xfold.xbot_o.nsg13_hv_nmos[gm]*1e6
let source_to_pair = gm_source_us/gm_pair_us
let bottom_to_pair = gm_bottom_us/gm_pair_us

* threshold mismatch referred to the input, 7 mV um (nmos) and 4.5 mV um (pmos) over each gate area
let pair_mv = sqrt(2)*7/sqrt(80*0.8)
let source_mv = sqrt(2)*4.5/sqrt(330*1)*source_to_pair
let bottom_mv = sqrt(2)*7/sqrt(40*1)*bottom_to_pair
let threshold_sigma_mv = sqrt(pair_mv^2 + source_mv^2 + bottom_mv^2)

* the kit draws a 3 nm length deviation once an instance, so a device of one instance (the schematic)
* gets its whole share and one drawn as a finger an instance gets it divided by the root of its fingers
let pair_id = @n.xdut.xcore.xfold.xinp.nsg13_hv_nmos[ids]
let source_id = abs(@n.xdut.xcore.xfold.xsrc_o.nsg13_hv_pmos[ids])
let bottom_id = @n.xdut.xcore.xfold.xbot_o.nsg13_hv_nmos[ids]
let length_pair_mv = sqrt(2)*(0.003/0.8)*pair_id/(gm_pair_us*1e-6)*1e3
let length_source_mv = sqrt(2)*(0.003/1)*source_id/(gm_pair_us*1e-6)*1e3
let length_bottom_mv = sqrt(2)*(0.003/1)*bottom_id/(gm_pair_us*1e-6)*1e3
let length_instance_mv = sqrt(length_pair_mv^2 + length_source_mv^2 + length_bottom_mv^2)
let length_finger_mv = sqrt(length_pair_mv^2/8 + length_source_mv^2/30 + length_bottom_mv^2/4)
let alive = (abs(v(out) - 1.65) lt 0.02) * (-i(vdd) gt 200e-6)
if alive = 1
  print gm_pair_us gm_source_us gm_bottom_us source_to_pair bottom_to_pair pair_mv source_mv bottom_mv threshold_sigma_mv
  print length_pair_mv length_source_mv length_bottom_mv length_instance_mv length_finger_mv
else
  echo "offset_gm: failed, the output is off mid-supply or the supply current is low, so no figure is printed"
end
.endc

.end
