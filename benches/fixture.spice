* kenab testbench fixture: the driver with its source resistances, reference meter and load
* kenab_core keeps sum and inn apart, so a deck joins them by giving one node to both ports
* the sign-off supplies kenab_core, extracted from its layout or as its schematic, so no deck includes it

* gain -g from gain2_code, with rin = 20k/(1 + g) and rf = 20k g/(1 + g). The 1 kohm source and rin divide,
* so the source moves (21 + g)/(20 g) times the wanted output change (1.1 at gain -1, 0.575 at gain -2).
.param closed_gain={1 + gain2_code}
.param source_scale={(21 + closed_gain)/(20*closed_gain)}
.csparam closed_gain={closed_gain}
.csparam source_scale={source_scale}

.subckt kenab_fixture vdd ibias_meter vcm_source in_source pd_source trim1_source trim0_source gain2_source in sum inn out
vss vss 0 0
vref ibias_meter ibias 0
rcm vcm_source vcm 1k
rin in_source in 1k
rpd pd_source pd 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
rgain2 gain2_source gain2 1k
xcore vdd vss in sum inn out vcm ibias pd trim1 trim0 gain2 kenab_core
cload out 0 10p
.ends kenab_fixture

* each copy holds its own output level through the input's DC level
.subckt loop_copy vdd inn sum out level=1.65 source_ac=0
iref vdd ibias_meter 10u
vcm vcm_source 0 {vdd/2}
vin in_source 0 dc {vdd/2 + (vdd/2 - level)*source_scale} ac {source_ac}
vpd pd_source 0 0
vtrim1 trim1_source 0 {trim1_code*vdd}
vtrim0 trim0_source 0 {trim0_code*vdd}
vgain2 gain2_source 0 {gain2_code*vdd}
xdut vdd ibias_meter vcm_source in_source pd_source trim1_source trim0_source gain2_source in sum inn out kenab_fixture
.ends loop_copy

* tian double injection at the sum-inn cut, one copy a run, so that a mismatch sample is one die
.subckt loop_tian vdd out level=1.65 vprobe_ac=0 inject_ac=0 source_ac=0
xcopy vdd inn sum out loop_copy level={level} source_ac={source_ac}
vprobe inn sum dc 0 ac {vprobe_ac}
iinject 0 inn dc 0 ac {inject_ac}
.ends loop_tian
