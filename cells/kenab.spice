* kenab: the driver as the chip uses it, sum joined to inn

.include kenab_core.spice

.subckt kenab vdd vss in out vcm ibias pd trim1 trim0 gain2
xcore vdd vss in sum sum out vcm ibias pd trim1 trim0 gain2 kenab_core
.ends kenab
