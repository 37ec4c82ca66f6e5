# Master current 6 % high from unequal mirror drain voltages

The first kenab_bias schematic mirrored the reference diode (at one Vgs, about 0.9 V) into trim legs whose drains sit on the master PMOS diode at about 2.4 V. The output conductance of the hv NMOS made the master current 6 % high at code 01, and a self-cascode did not remove it.

The reference and the three legs were cascoded, with the cascode gates on ibias. The legs now copy the reference at its own drain voltage. The first figures came from a block testbench with ideal loads in place of the other blocks, which has since been replaced by the headroom testbench on the whole driver. On the schematic that testbench gives a master current of 10.005 uA at tt and 10.003 uA at slow_cold at code 01, and 7.505 uA (code 00) and 15.007 uA (code 11) at tt, all at 3.0 V, within 0.1 % of (3 + code)/4 of 10 uA (`signoff sim signoff/kenab.toml headroom --corner CORNER`, with `--at trim1_code=N --at trim0_code=N` for the codes). The cost is headroom at the ibias pin, which now sits at 1.67 V at tt and 1.84 V at slow_cold in the same runs.
