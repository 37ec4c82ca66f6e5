# Mirror branch held through the falling slew

The mirror branch of kenab_fold carries 65 uA from its folding source (src_m, 110 uA) through the PMOS cascode cas_m into mirror_p, then through the replica floating pair of kenab_ab (Mrpp, Mrpn) to mirror_n, and down the NMOS cascode ncas_m and the mirror bottom bot_m. mirror_n is the gate of both bottoms, so bot_o sinks from the output branch what bot_m sinks here. A diode-connected sg13_hv NMOS (clamp, 2 um by 0.45 um, drain and gate at vdd, source at mirror_p, body at vss) now holds mirror_p when the branch is starved.

## Cause

On the falling edge of the 1 V step, inn takes the whole 90 uA tail, so cas_m passes only about 20 uA while the bottoms still sink their 65 uA. The floating pair runs out of drain voltage, and mirror_p falls from 2.53 V to 0.70 V at tt, almost down to mirror_n. mirror_n then drops by 0.11 V, so the bottoms sink little more than the branch passes, and the falling slew is as fast as the rising one. At the end of the slew mirror_p must be recharged by 1.8 V, and for about 10 ns mirror_n stays low and bot_o sinks too little, so the output runs past its low level and settles from below. These levels come from copies of the step testbench's deck that record mirror_p, mirror_n and the clamp's current, run by ngspice on the schematic at tt.

Without the clamp, with the Miller capacitors at 1.2 times their area, the falling overshoot at gain -1 is 22.5 mV at tt and 41.2 mV at fast_hot, and 10 mV or more at eleven of the thirteen corners and crossings (`signoff sim signoff/kenab.toml step --corner CORNER --schematic` and `signoff sim benches/crossings.toml step --corner CORNER --schematic`, on this tree with the clamp removed from the built netlist, 2026-12-25). The settling rows judge only the rising edge, and did not show it.

## Fix

The clamp's gate-source voltage at rest is vdd less mirror_p, 0.64 V to 0.87 V over the corners, against a threshold raised by 2.1 V to 2.9 V of source-body voltage, so it stays off. When mirror_p falls, the clamp supplies 27 uA to 33 uA and holds mirror_p within 0.35 V to 0.53 V of its rest (0.44 V at tt), read at tt, slow_cold, slow_hot and fast_hot in copies of the step deck. Mrpn then keeps its drain voltage and mirror_n drops by only about 40 mV, so there is little to recover at the end of the slew.

The cost is on the falling slew. The bottoms keep most of their current, so the falling slew at tt is 28.8 V/us against 39.1 V/us without the clamp, and the falling edge settles in 51.5 ns against 42.6 ns. It now settles 0.4 ns to 14.6 ns later than the rising edge, whose figures the clamp moved by less than 0.1 ns.

Other sizes were tried at tt and fast_hot, gain -1, on the schematic. The width hardly matters at 0.45 um: 1 um, 2 um and 4 um read 1.1 mV, 0.47 mV and 0.25 mV of overshoot at fast_hot (`signoff sim` with the clamp's width edited in the built netlist). At 1 um length the threshold is higher and the clamp catches mirror_p later, which leaves 4.9 mV (2 um) and 3.8 mV (4 um) at fast_hot. Two diodes in series catch mirror_p near 1.2 V and leave 12.5 mV at tt and 21.3 mV at fast_hot. The last two were run as copies of the step deck by ngspice. Any clamp that holds mirror_n also keeps the bottoms' current on the slew, so a faster falling slew and a small overshoot could not be had together this way. 2 um by 0.45 um was kept, with wide margin on the overshoot at half the width of the first cut. At 1 um length its current at rest at fast_hot would fall from 0.63 nA to 4 pA, which the offset does not need.

## Results

`signoff sim signoff/kenab.toml step --corner CORNER --schematic -j 2` at the five locked corners and `signoff sim benches/crossings.toml step --corner CORNER --schematic -j 2` at the eight crossings, on the schematic with the clamp at 2 um by 0.45 um and the Miller capacitors at 1.2 times their area (2026-12-25). overshoot_rise_mv read at most 0.07 mV everywhere.

| Corner | Gain | overshoot_fall_mv | settle_ns | settle_fall_ns | slew_rise_v_us | slew_fall_v_us |
|---|---|---|---|---|---|---|
| tt | -1 | 0.00 | 45.4 | 51.5 | 39.1 | 28.8 |
| tt | -2 | 0.00 | 60.0 | 65.8 | 36.5 | 27.6 |
| slow_cold | -1 | 0.00 | 51.5 | 57.5 | 35.0 | 26.8 |
| slow_cold | -2 | 0.00 | 65.9 | 71.5 | 33.3 | 26.0 |
| slow_hot | -1 | 0.00 | 57.1 | 67.0 | 34.7 | 23.5 |
| slow_hot | -2 | 0.00 | 77.0 | 86.9 | 31.2 | 21.9 |
| fast_cold | -1 | 0.00 | 35.6 | 39.7 | 44.0 | 34.9 |
| fast_cold | -2 | 0.00 | 46.3 | 49.6 | 42.4 | 34.1 |
| fast_hot | -1 | 0.47 | 38.3 | 39.4 | 43.6 | 30.9 |
| fast_hot | -2 | 0.00 | 53.8 | 59.4 | 40.1 | 29.1 |
| slow_bcs_hot | -1 | 2.31 | 36.7 | 51.2 | 42.3 | 28.7 |
| slow_bcs_hot | -2 | 0.00 | 54.6 | 62.0 | 38.6 | 26.8 |
| slow_bcs_cold | -1 | 0.48 | 35.1 | 36.1 | 42.6 | 32.5 |
| slow_bcs_cold | -2 | 0.00 | 47.2 | 51.3 | 40.8 | 31.7 |
| fast_wcs_cold | -1 | 0.00 | 50.3 | 55.2 | 36.1 | 28.8 |
| fast_wcs_cold | -2 | 0.00 | 63.7 | 68.0 | 34.5 | 28.1 |
| fast_wcs_hot | -1 | 0.00 | 56.2 | 64.1 | 35.6 | 25.5 |
| fast_wcs_hot | -2 | 0.00 | 74.5 | 82.0 | 32.2 | 23.9 |
| fast_hot_low | -1 | 0.47 | 38.0 | 38.4 | 42.9 | 32.2 |
| fast_hot_low | -2 | 0.00 | 54.1 | 58.2 | 39.3 | 30.5 |
| fast_cold_low | -1 | 0.00 | 35.6 | 38.2 | 43.1 | 36.3 |
| fast_cold_low | -2 | 0.00 | 46.6 | 48.6 | 41.4 | 35.5 |
| slow_cold_high | -1 | 0.00 | 51.1 | 59.5 | 35.7 | 25.5 |
| slow_cold_high | -2 | 0.00 | 65.2 | 73.2 | 33.9 | 24.6 |
| slow_hot_high | -1 | 0.00 | 56.6 | 69.5 | 35.2 | 22.4 |
| slow_hot_high | -2 | 0.00 | 76.1 | 89.3 | 31.6 | 20.6 |

The clamp's current at rest was taken from a transient of 3 us with nine copies of the driver, their outputs held by the loop from 0.5 V to vdd - 0.5 V in equal steps, and an ammeter in series with the clamp's source (a deck built on the testbench fixture, run by ngspice on the schematic). The current moved by less than 0.2 % over that range, because mirror_p does not follow the output. slow_hot leaks most of the six corners run.

| Corner | mirror_p at rest (V) | Clamp current, output 0.5 V to vdd - 0.5 V (nA) |
|---|---|---|
| tt | 2.529 | 0.645 to 0.646 |
| slow_cold | 2.134 | 0.630 to 0.631 |
| slow_hot | 2.184 | 6.92 to 6.93 |
| fast_cold | 2.871 | 0.034 |
| fast_hot | 2.934 | 0.626 to 0.627 |
| fast_hot_low | 2.364 | 1.643 to 1.645 |

The untrimmed offset over seeds 1 to 300 at tt (`signoff sim signoff/kenab.toml offset --corner tt --samples 300 -j 2 --schematic`, the means taken from each sample's log) reads a mean of -0.013 mV and a sigma of 2.183 mV on the tree before the clamp, and a mean of -0.014 mV and a sigma of 2.183 mV with it. No sample moved by more than 8.4 uV. The offset was not run at slow_hot, where the clamp leaks most.

The model bench with the clamp (`signoff sim signoff/kenab.toml model --corner tt --schematic`) reads settle_error_pct 0.68 % on the rising edge and settle_error_fall_pct 3.93 % on the falling edge (transistors 51.5 ns, model 53.5 ns). The model itself was not refitted.

## Testbench figures

benches/step.sp prints overshoot_fall_mv, how far the output falls below its settled low level (the mean from 5.9 us to 6 us) between 4 us and 6 us, and overshoot_rise_mv, how far it rises above its settled high level between 2 us and 4 us. Both are sizes and read 0 for an edge that approaches from one side. A step that misses its end level or its supply current adds 1000 mV, so a dead driver cannot pass the falling_overshoot row: with pd held high, a copy of the deck run by ngspice at tt read 2099 mV for both.

The compensation was changed after these runs (note on Miller compensation at the crossings), so the settling and slew figures above hold for the capacitors at 1.2 times their area. The falling overshoot of the present revision at the locked corners comes from the sign-off's run, and at the crossings from `make crossings` (doc/crossings.rst).

## On the drawn core

The extracted core with the 2 um clamp and the present compensation read a falling overshoot of 11.8 mV at fast_hot and 8.2 mV at fast_cold (`signoff sim signoff/kenab.toml step --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 3`), and 11.9 mV at slow_bcs_hot and 9.9 mV at slow_bcs_cold (`make crossings`), against 2.9 mV at fast_hot and 4.6 mV at slow_bcs_hot on the schematic (2026-12-25). The difference is the wiring of mirror_p, 84 fF in the extracted netlist, which runs from the replica pair at the left of row 2 to the mirror branch's cascode at the right of row 3 by the metal4 spines. The same schematic with 84 fF added from mirror_p to vss read 14.1 mV at fast_hot. The charge that the dip of mirror_p leaves on that wiring must be restored at the end of the slew, and while it is, the mirror bottoms sink too little from the output branch.

A wider clamp holds the dip smaller. On the extracted core it read 10.1 mV (4 um) and 8.9 mV (8 um) at slow_bcs_hot, and 8.6 mV (8 um in two fingers) and 7.8 mV (16 um in four fingers) at fast_hot, in copies of the project (`signoff sim benches/crossings.toml step --corner slow_bcs_hot` and `signoff sim signoff/kenab.toml step --corner fast_hot,fast_cold`, 2026-12-25). The clamp is now 8 um in two fingers of 4 um, where the gain flattens. Its current at rest scales with its width, so about 28 nA at slow_hot is estimated from the 2 um figure, which over the pair's gm of about 0.7 mS is about 0.04 mV of offset. A shorter mirror_p route, with the replica pair beside the clamp and the mirror branch's cascode, is the remedy that is left.
