kenab model: loop gain at mid-supply for the model's open-loop response

.include fixture.spice
.param vdd=3.3
.param trim1_code=0 trim0_code=1
.param gain2_code=0
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
xmid_v vdd out_mid_v loop_tian level={vdd/2} vprobe_ac=1
xmid_i vdd out_mid_i loop_tian level={vdd/2} inject_ac=1
.nodeset v(out_mid_v)={vdd/2} v(out_mid_i)={vdd/2} v(xmid_v.sum)={vdd/2} v(xmid_i.sum)={vdd/2}

.control
set num_threads=1
shell rm -f model_loop.txt
op
let out_mid = v(out_mid_v)
print out_mid

ac dec 40 1 2g
let tv_mid = -v(xmid_v.sum)/v(xmid_v.inn)
let ti_mid = i(v.xmid_i.vprobe)/(1 - i(v.xmid_i.vprobe))
let loop_mid = (tv_mid*ti_mid - 1)/(tv_mid + ti_mid + 2)
* the model is closed by an ideal network of feedback factor 11/21, so the loop gain over that
* factor carries the input gate and wiring on sum, which the 1 gh break leaves out
let open_mid = loop_mid/(11/21)
wrdata model_loop.txt open_mid
.endc

.end
