# Miller compensation at the slow-transistor, fast-passive crossings

Each half of kenab_comp is a cap_cmim Miller capacitor from out to its output gate, in series with an rppd nulling resistor. With the second gain setting the drawn core had 24.44 um square capacitors (0.9 pF) and 1 um by 7.51 um resistors (near 2 kohm), and its least phase margin lay at slow transistors with bcs passives and 3.0 V. There the output pole is low, because the output devices are slow, while the loop crosses over high, because Cm is 10 % small. On the schematic phase_margin_low read 59.96 deg at slow_bcs_cold and 60.38 deg at slow_bcs_hot against 66.35 deg at tt (trial t0 below), and the extracted core reads 2 deg to 4 deg under the schematic.

The capacitors are now 25.04 um square (627 um2, 1.05 times the old area, 0.94 pF) and the resistors 1 um by 9.5 um (near 2.5 kohm). On the schematic the least margin is 65.13 deg, phase_margin_low at slow_bcs_hot, and the least unity-gain frequency 54.3 MHz at slow_hot.

## Trials

Every trial was run on the schematic with `signoff sim signoff/kenab.toml loop --corner ... --schematic -j 2`, `signoff sim benches/crossings.toml loop --corner ... --schematic -j 2` and `signoff sim signoff/kenab.toml step --corner tt,slow_hot --schematic -j 2` (2026-12-25). The least margin is taken over phase_margin_low and phase_margin_high at both gains and over the corners run. Those were tt, slow_hot, fast_cold, slow_bcs_cold and slow_bcs_hot for t0 and t1, slow_hot, fast_cold and slow_bcs_cold for t2 to t5, and all five locked corners and eight crossings for t6. The capacitor's area is given as a multiple of the 24.44 um capacitor's.

| trial | capacitor | resistor | least margin (deg) | at | ugf at slow_hot (MHz) | settle_ns tt | settle_ns slow_hot | settle_ns at gain -2, tt and slow_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| t0 | 24.44 um (1.00) | 7.51 um | 59.96 | slow_bcs_cold | 49.4 | 32.8 | 42.2 | 46.0, 59.7 |
| t1 | 26.77 um (1.20) | 7.51 um | 67.19 | slow_bcs_hot | 43.5 | 45.4 | 57.1 | 60.0, 77.0 |
| t2 | 24.44 um (1.00) | 10.5 um | 64.44 | slow_bcs_cold | 60.4 | 40.4 | 50.5 | 51.8, 66.5 |
| t3 | 24.44 um (1.00) | 13.5 um | 67.79 | slow_bcs_cold | 80.3 | 45.4 | 56.6 | 56.8, 72.5 |
| t4 | 25.63 um (1.10) | 8.5 um | 65.66 | slow_bcs_cold | 49.1 | 42.0 | 52.7 | 55.1, 70.8 |
| t5 | 26.77 um (1.20) | 6.0 um | 64.61 | slow_bcs_cold | 40.4 | 41.1 | 52.3 | 56.7, 73.1 |
| t6 | 25.04 um (1.05) | 9.5 um | 65.13 | slow_bcs_hot | 54.3 | 41.2 | 51.7 | 53.5, 68.7 |

Every split lies near one line, on which the tt step settles about 1.7 ns later for each degree of least margin gained. The margin at tt stays 6 deg to 7 deg above the margin at the crossings, so the loop at tt is overdamped once the crossings reach 64.5 deg, however the margin is bought. The two knobs slow the step in different ways. The larger capacitor lowers the slew rate (rising slew 39.1 V/us at t1 against 46.8 V/us at t0) and the crossover. The longer resistor keeps the slew rate (47.6 V/us at t3) but places its zero below the output pole, and the tail then decays more slowly (about 5.6 ns a time constant at t3 against 4.5 ns at t1, both at tt). The unity-gain frequency rises with the resistor, because the zero lifts the open-loop gain above it.

t6 was chosen. It holds 64.5 deg on the schematic at every corner and crossing, which leaves room for the 2 deg to 4 deg that extraction has taken so far (3.4 deg at slow_bcs_cold), and it settles fastest at gain -2 of the trials that hold 64.5 deg. The capacitor is within the 27 um square that the layout can hold.

## Figures of the chosen sizes

Schematic, t6 runs above. phase_margin_low and phase_margin_high are given at gain -1 and at gain -2 (gain2 high), and the unity-gain frequency at mid-supply.

| corner | pm_low (deg) | pm_high (deg) | pm_low, gain -2 (deg) | pm_high, gain -2 (deg) | ugf (MHz) |
| --- | --- | --- | --- | --- | --- |
| tt | 71.8 | 74.0 | 78.1 | 79.7 | 73.3 |
| slow_cold | 75.3 | 77.4 | 81.2 | 82.7 | 88.7 |
| slow_hot | 74.4 | 76.1 | 79.9 | 81.0 | 54.3 |
| fast_cold | 67.7 | 70.7 | 75.3 | 77.5 | 96.7 |
| fast_hot | 67.4 | 69.9 | 74.5 | 76.3 | 63.0 |
| slow_bcs_hot | 65.1 | 66.9 | 72.6 | 74.0 | 55.1 |
| slow_bcs_cold | 65.2 | 67.5 | 73.1 | 74.8 | 79.4 |
| fast_wcs_cold | 77.7 | 80.5 | 83.4 | 85.3 | 118.0 |
| fast_wcs_hot | 76.7 | 78.9 | 81.8 | 83.3 | 65.1 |
| fast_hot_low | 66.5 | 68.4 | 73.8 | 75.2 | 60.5 |
| fast_cold_low | 66.5 | 68.8 | 74.3 | 76.0 | 90.2 |
| slow_cold_high | 76.6 | 79.3 | 82.2 | 84.1 | 96.5 |
| slow_hot_high | 75.2 | 77.3 | 80.4 | 81.9 | 56.3 |

On the extracted core of these sizes, drawn in Magic alone, `signoff sim signoff/kenab.toml loop --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 3` read a least phase_margin_low of 64.2 deg (fast_hot) and a least unity-gain frequency of 52.7 MHz (slow_hot), and `signoff sim benches/crossings.toml loop --corner slow_bcs_cold,slow_bcs_hot,fast_hot_low,fast_cold_low -j 3` a least phase_margin_low of 61.4 deg (slow_bcs_hot), 3.7 deg under the schematic (2026-12-25, before the cascode bias feed was changed). The crossings page and the sign-off's run give the figures of the present revision.

## Trim codes

The rows above run at code 01. The same loop testbench at codes 00 and 11 (`--at trim1_code=N --at trim0_code=N`, schematic, 2026-12-25) was run at the corners nearest each limit. At code 11 the larger gm of the input pair lowers the margin: phase_margin_low reads 63.95 deg at slow_bcs_cold and 64.34 deg at slow_bcs_hot, 65.92 deg at fast_cold and 66.24 deg at fast_hot. At code 00 it reads 65.52 deg at slow_bcs_hot and 65.79 deg at slow_bcs_cold, and the unity-gain frequency falls to 40.0 MHz at slow_hot and 42.9 MHz at slow_bcs_hot. Every margin at gain -2 stays over 72 deg.

## Planted fault

tests/faults/miller_half_area.patch draws both capacitors at half their area (17.71 um square). In a copy of the project with the patch applied, `signoff sim benches/crossings.toml loop --corner slow_bcs_hot --schematic -j 2` read phase_margin_low 32.7 deg and phase_margin_high 34.6 deg, and 46.1 deg and 47.8 deg at gain -2 (schematic, 2026-12-25).
