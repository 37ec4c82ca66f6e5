# Master current 6 % high from unequal mirror drain voltages

The first kenab_bias schematic mirrored the reference diode (at one Vgs, about 0.9 V) into trim legs whose drains sit on the master PMOS diode at about 2.4 V. The output conductance of the hv NMOS made the master current 6 % high at code 01, and a self-cascode did not remove it.

The reference and the three legs were cascoded, with the cascode gates on ibias. The legs now copy the reference at its own drain voltage. In benches/blocks/bias.sp on the schematic (`make blocks`, and the same deck by hand at the four locked extremes and at ff, 95 C, 3.0 V) the master current is 10.008 uA at typical and within 0.2 % of (3 + code)/4 of 10 uA at every corner. The cost is headroom at the ibias pin, which now sits near 1.7 V (1.84 V at ss, -40 C, 3.0 V).
