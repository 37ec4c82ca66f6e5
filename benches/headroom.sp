kenab headroom: saturation margin of every device in the signal path

.include fixture.spice
.param vdd=3.3
.param trim1_code=0 trim0_code=1
.param gain2_code=0
.param sink=1m
.param pd_hold=0
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}

* one driver a condition: output at 0.5 V and vdd - 0.5 V, idle and sinking 1 mA
* iload pushes its current into out, so the output stage sinks it
.subckt headroom_fixture vdd out level=1.65 load=0
iref vdd ibias_meter 10u
vcm vcm_source 0 {vdd/2}
vin in_source 0 {vdd/2 + (vdd/2 - level)*source_scale}
vpd pd_source 0 {pd_hold*vdd}
vtrim1 trim1_source 0 {trim1_code*vdd}
vtrim0 trim0_source 0 {trim0_code*vdd}
vgain2 gain2_source 0 {gain2_code*vdd}
xdut vdd ibias_meter vcm_source in_source pd_source trim1_source trim0_source gain2_source in sum sum out kenab_fixture
iload 0 out {load}
.ends headroom_fixture

xlow vdd out_low headroom_fixture level=0.5
xhigh vdd out_high headroom_fixture level={vdd-0.5}
xlowsink vdd out_lowsink headroom_fixture level=0.5 load={sink}
xhighsink vdd out_highsink headroom_fixture level={vdd-0.5} load={sink}

.control
set num_threads=1
op
print v(out_low) v(out_high) v(out_lowsink) v(out_highsink)

* each driver alive and on its level, or no margin is judged: a dead driver's devices sit far
* from saturation and would read as wide margins
let supply = -i(vdd)
let on_low = (abs(v(out_low) - 0.5) lt 0.02) * (abs(v(out_lowsink) - 0.5) lt 0.02)
let on_high = (abs(v(out_high) - v(vdd) + 0.5) lt 0.02) * (abs(v(out_highsink) - v(vdd) + 0.5) lt 0.02)
let alive = on_low * on_high * (supply gt 800e-6)

* master current and the level of the ibias pin, output at rest
let master_ua = @n.xlow.xdut.xcore.xbias.xm11.nsg13_hv_pmos[ids]*1e6
let ibias_pin_v = v(xlow.xdut.ibias)
print master_ua ibias_pin_v

* vds over vdsat in mV; the pmos values come signed from the model
let worst = 10
set worst_at = none
foreach case low high lowsink highsink
  foreach device xfold.xtail xfold.xinp xfold.xinn xfold.xncas_m xfold.xncas_o xfold.xbot_m xfold.xbot_o xab.xmabn xab.xmrpn xab.xmoutn xab.xmcps
    let vds = @n.x{$case}.xdut.xcore.{$device}.nsg13_hv_nmos[vds]
    let vdsat = @n.x{$case}.xdut.xcore.{$device}.nsg13_hv_nmos[vdss]
    let margin = abs(vds) - abs(vdsat)
    let margin_mv = margin*1e3
    echo "$case $device $&margin_mv"
    if margin < worst
      let worst = margin
      set worst_at = "$case $device"
    end
  end
  foreach device xfold.xsrc_m xfold.xsrc_o xfold.xcas_m xfold.xcas_o xab.xmabp xab.xmrpp xab.xmoutp xab.xmcns
    let vds = @n.x{$case}.xdut.xcore.{$device}.nsg13_hv_pmos[vds]
    let vdsat = @n.x{$case}.xdut.xcore.{$device}.nsg13_hv_pmos[vdss]
    let margin = abs(vds) - abs(vdsat)
    let margin_mv = margin*1e3
    echo "$case $device $&margin_mv"
    if margin < worst
      let worst = margin
      set worst_at = "$case $device"
    end
  end
end
let headroom_mv = worst*1e3
echo "least margin at $worst_at"
if alive = 1
  print headroom_mv
else
  echo "headroom: an output missed its level or the supply current stayed low, so no figure is printed"
end
.endc

.end
