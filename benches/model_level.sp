kenab model: loop gain at five output levels, for the output stage's level terms

.include fixture.spice
.param vdd=3.3
.param trim1_code=0 trim0_code=1
.param gain2_code=0
.csparam half_supply={vdd/2}
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
xlevel vdd out_level loop_tian level={vdd/2} vprobe_ac=1
.nodeset v(out_level)={vdd/2} v(xlevel.sum)={vdd/2}

.control
set num_threads=1
set appendwrite
shell rm -f model_level.txt
* the output steps through the 2 vpp swing of the drive testbench, one operating point at a time
foreach shift -1 -0.5 0 0.5 1
  let source_dc = half_supply - $shift*source_scale
  alter v.xlevel.xcopy.vin dc = $&source_dc
  op
  let level_dc = v(out_level)
  set level_text = "$&level_dc"
  ac dec 2 200k 2meg
  let gain = -v(xlevel.sum)/v(xlevel.inn)
  let level = real(gain)*0 + $level_text
  wrdata model_level.txt level gain
  destroy all
end
.endc

.end
