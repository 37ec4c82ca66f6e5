* kenab_core: the six leaves, with sum and inn apart so that a testbench can break the loop

.subckt kenab_core vdd vss in sum inn out vcm ibias pd trim1 trim0 gain2
xbias vdd vss ibias pd trim1 trim0 vbn vbnc vbp vbpc pdb kenab_bias
xfold vdd vss vbn vbnc vbp vbpc vcm inn gate_p gate_n mirror_p mirror_n kenab_fold
xab vdd vss gate_p gate_n mirror_p mirror_n out vbn vbp pd pdb kenab_ab
xcomp out gate_p gate_n vss kenab_comp
xfb in tap_a tap_b out vss kenab_fb
xgain tap_a tap_b sum gain2 vdd vss kenab_gain
.ends kenab_core
