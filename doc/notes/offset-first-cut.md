# Offset of the first cut, and where the offset comes from

The first cut had an input pair of 50 um / 0.6 um (30 um2) and bottom mirror devices of 40 um / 0.8 um. In `signoff run signoff/kenab.toml` on the schematic, over 30 fixed-seed samples at typical, its offset sigma was 3.72 mV, over the 3 mV stretch figure, and its input noise at slow_hot was 30.1 nV/rtHz, just over 30 nV/rtHz. The pair was raised to 80 um / 0.8 um (64 um2) and the mirror to 40 um / 1 um, which keeps it at the 40 um2 cap and lowers its gm/Id to 9.7. The offset sigma over seeds 1 to 30 fell to 2.84 mV and the worst noise to 24.7 nV/rtHz. The larger pair gate costs about 2.5 deg of phase margin.

## Sources

benches/blocks/offset_gm.sp (`make blocks`, schematic, tt, 2026-12-25) gives the transconductances at rest: 747.5 uS for each pair device, 1190.4 uS for each folding source and 600.8 uS for each mirror bottom. The folding sources therefore refer their current mismatch to the input at 1.59 times their own threshold mismatch, and the mirror bottoms at 0.80 times. With the kit's threshold coefficients (7 mV um for NMOS, 4.5 mV um for PMOS) the pair gives 1.24 mV, the folding sources 0.56 mV and the mirror bottoms 1.26 mV, 1.85 mV together.

The kit's model adds a length deviation of 3 nm drawn once for each instance, not scaled by area. The schematic holds each device as one instance, while the extracted netlist holds one instance a finger (30 for each folding source, 8 for each pair device, 4 for each mirror bottom), so extraction averages this term down. The same testbench puts it at 0.77 mV on the schematic (0.61 mV of it in the folding sources) and 0.24 mV on the extracted core, 0.74 mV apart in quadrature.

## Figures over 300 samples

`signoff sim signoff/kenab.toml offset --corner tt --samples 300 -j 2` (seeds 1 to 300, 2026-12-25) reads 2.18 mV on the schematic (with --schematic) and 1.98 mV on the extracted core. The two differ by what the instance split predicts (2.11 mV expected on the schematic from the extracted figure and 0.74 mV), within the sampling error of about 0.09 mV on each figure. The draws of the two netlists are not related seed by seed, because they hold different instances.

The row judges 30 samples, whose sigma scatters widely. Over the ten blocks of 30 consecutive seeds, the schematic reads 1.62 mV to 2.82 mV and the extracted core 1.40 mV to 2.22 mV. Seeds 1 to 30, the ones the sign-off uses, read 2.82 mV on the schematic and 2.22 mV on the extracted core, the highest block of each. From sampling alone, a 30-sample sigma lies within 0.74 to 1.26 times the true sigma with 95 % confidence (the chi distribution with 29 degrees of freedom).
