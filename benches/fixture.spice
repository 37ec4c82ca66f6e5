* kenab testbench fixture: the driver with its source resistances, reference meter and load
* kenab_core keeps sum and inn apart, so a deck joins them by giving one node to both ports
* the sign-off supplies kenab_core, extracted from its layout or as its schematic, so no deck includes it

.subckt kenab_fixture vdd ibias_meter vcm_source in_source pd_source trim1_source trim0_source in sum inn out
vss vss 0 0
vref ibias_meter ibias 0
rcm vcm_source vcm 1k
rin in_source in 1k
rpd pd_source pd 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
xcore vdd vss in sum inn out vcm ibias pd trim1 trim0 kenab_core
cload out 0 10p
.ends kenab_fixture
