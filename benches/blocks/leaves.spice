* the six leaves for the block testbenches
* the netlister leaves .subckt and .ends commented out in the top cell, so both are stated here

.subckt kenab_bias vdd vss ibias pd trim1 trim0 vbn vbnc vbp vbpc pdb
.include ../../build/netlist/kenab_bias.spice
.ends kenab_bias

.subckt kenab_fold vdd vss vbn vbnc vbp vbpc inp inn gate_p gate_n mirror_p mirror_n
.include ../../build/netlist/kenab_fold.spice
.ends kenab_fold

.subckt kenab_ab vdd vss gate_p gate_n mirror_p mirror_n out vbn vbp pd pdb
.include ../../build/netlist/kenab_ab.spice
.ends kenab_ab

.subckt kenab_comp out gate_p gate_n vss
.include ../../build/netlist/kenab_comp.spice
.ends kenab_comp

.subckt kenab_fb in tap_a tap_b out vss
.include ../../build/netlist/kenab_fb.spice
.ends kenab_fb

.subckt kenab_gain tap_a tap_b sum gain2 vdd vss
.include ../../build/netlist/kenab_gain.spice
.ends kenab_gain
