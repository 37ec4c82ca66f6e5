* kenab_core: the five leaves, with sum and inn apart so that a testbench can break the loop

.subckt kenab_core vdd vss in sum inn out vcm ibias pd trim1 trim0
xbias vdd vss ibias pd trim1 trim0 vbn vbnc vbp vbpc pdb kenab_bias
xfold vdd vss vbn vbnc vbp vbpc vcm inn gate_p gate_n mirror_p mirror_n kenab_fold
xab vdd vss gate_p gate_n mirror_p mirror_n out vbn vbp pd pdb kenab_ab
xcomp out gate_p gate_n vss kenab_comp
xfb in sum out vss kenab_fb
.ends kenab_core
