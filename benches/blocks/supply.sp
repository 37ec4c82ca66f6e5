kenab supply current by branch at rest

.include leaves.spice
.include ../../cells/kenab_core.spice
.include ../fixture.spice

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

vdd vdd 0 3.3
iref vdd ibias_meter 10u
vcm vcm_source 0 1.65
vin in_source 0 1.65
.param pd_hold=0
.param gain2_code=0
vpd pd_source 0 {pd_hold*3.3}
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 3.3
vgain2 gain2_source 0 0
xdut vdd ibias_meter vcm_source in_source pd_source trim1_source trim0_source gain2_source in sum sum out kenab_fixture

.control
set num_threads=1
op
let supply_ua = -i(vdd)*1e6
let reference_ua = i(v.xdut.vref)*1e6
let tail_ua = @n.xdut.xcore.xfold.xtail.nsg13_hv_nmos[ids]*1e6
let folding_sources_ua = (@n.xdut.xcore.xfold.xsrc_o.nsg13_hv_pmos[ids] + @n.xdut.xcore.xfold.xsrc_m.nsg13_hv_pmos[ids])*1e6
let branch_ua = @n.xdut.xcore.xfold.xcas_o.nsg13_hv_pmos[ids]*1e6
let chains_ua = (@n.xdut.xcore.xab.xmcp1.nsg13_hv_pmos[ids] + @n.xdut.xcore.xab.xmcns.nsg13_hv_pmos[ids])*1e6
let output_ua = @n.xdut.xcore.xab.xmoutp.nsg13_hv_pmos[ids]*1e6
let bias_generator_ua = supply_ua - reference_ua - folding_sources_ua - chains_ua - output_ua
* a dead driver, or one off its level, gives no figures
let alive = (abs(v(out) - 1.65) lt 0.02) * (supply_ua gt 200)
if alive = 1
  print supply_ua reference_ua bias_generator_ua folding_sources_ua tail_ua branch_ua chains_ua output_ua
else
  echo "supply: failed, the output is off mid-supply or the supply current is low, so no figure is printed"
end
.endc

.end
