kenab idle: supply current at rest, at each trim code and in power-down

.include fixture.spice
.param vdd=3.3
.param gain2_code=0
.param pd_hold=0
.param away=0.5
.param pair_probe=0
.csparam pair_probe={pair_probe}
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref vdd ibias_meter 10u
vcm vcm_source 0 {vdd/2}
* at rest to 30 us, then the output is sent 0.5 V above vcm to show that the driver inverts
vin in_source 0 pwl(0 {vdd/2} 30u {vdd/2} 30.01u {vdd/2 - away*source_scale})

* code 01 to 10 us, then 00, 10, 11, then power-down from 25 us to 30 us
* the static pins move in 200 ns, because a 10 ns trim edge stops some mismatch samples with a time step too small
vtrim0 trim0_source 0 pwl(0 {vdd} 10u {vdd} 10.2u 0 15u 0 15.2u 0 20u 0 20.2u {vdd})
vgain2 gain2_source 0 {gain2_code*vdd}
vtrim1 trim1_source 0 pwl(0 0 15u 0 15.2u {vdd})
vpd pd_source 0 pwl(0 {pd_hold*vdd} 25u {pd_hold*vdd} 25.2u {vdd} 30u {vdd} 30.2u {pd_hold*vdd})

xdut vdd ibias_meter vcm_source in_source pd_source trim1_source trim0_source gain2_source in sum sum out kenab_fixture

.control
set num_threads=1

* the output pair is probed by its device name, which extraction renumbers, so pair_probe=1 is
* given with the schematic alone
if pair_probe = 1
  save all @n.xdut.xcore.xab.xmoutp.nsg13_hv_pmos[ids]
end
tran 1n 35u 0 10n
let supply = -i(vdd)
let reference = i(v.xdut.vref)
meas tran idd avg supply from=9u to=10u
meas tran iref avg reference from=9u to=10u
meas tran idd_00 avg supply from=14u to=15u
meas tran idd_10 avg supply from=19u to=20u
meas tran idd_11 avg supply from=24u to=25u
meas tran idd_pd avg supply from=29u to=30u
meas tran iref_pd avg reference from=29u to=30u
meas tran out_rest avg v(out) from=9u to=10u

* alive at rest and inverting after the input step, or no figure is printed; a mismatch
* sample's own offset moves both levels by about 2 vos, so the change after the step is held to
* 20 mV of the ideal change, and the rest level to 50 mV of its ideal (an offset of 25 mV,
* over eight sigma of the untrimmed offset)
meas tran vcm_rest avg v(vcm_source) from=9u to=10u
meas tran in_rest avg v(in_source) from=9u to=10u
meas tran out_away avg v(out) from=34u to=35u
meas tran in_away avg v(in_source) from=34u to=35u
meas tran idd_away avg supply from=34u to=35u
let ideal_rest = vcm_rest - (in_rest - vcm_rest)/source_scale
let ideal_away = vcm_rest - (in_away - vcm_rest)/source_scale
let ok_rest = (abs(out_rest - ideal_rest) lt 0.05) * (idd gt 200e-6)
let ok_away = (abs(out_away - out_rest - (ideal_away - ideal_rest)) lt 0.02) * (idd_away gt 200e-6)
if ok_rest * ok_away = 0
  echo "idle: the output missed its ideal level or change, or the supply current stayed low, so no figure is printed"
else
  * the figures at each trim code include the 10 uA reference, as the quiescent row does
  let idd_ua = idd*1e6
  let iref_ua = iref*1e6
  let idd_less_reference_ua = (idd - iref)*1e6
  let idd_code00_ua = idd_00*1e6
  let idd_code01_ua = idd*1e6
  let idd_code10_ua = idd_10*1e6
  let idd_code11_ua = idd_11*1e6
  let idd_pd_ua = idd_pd*1e6
  let idd_pd_less_reference_ua = (idd_pd - iref_pd)*1e6
  print idd_ua iref_ua idd_less_reference_ua idd_code00_ua idd_code01_ua idd_code10_ua idd_code11_ua idd_pd_ua idd_pd_less_reference_ua

  * output pair at rest, code 01
  if pair_probe = 1
    let pair = abs(@n.xdut.xcore.xab.xmoutp.nsg13_hv_pmos[ids])
    meas tran iout avg pair from=9u to=10u
    let iout_ua = iout*1e6
    print iout_ua
  else
    echo "idle: the output pair's current is printed on the schematic alone, with pair_probe set to 1"
  end
end
.endc

.end
