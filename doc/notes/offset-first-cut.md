# Offset and noise of the first cut

The first cut had an input pair of 50 um / 0.6 um (30 um2) and bottom mirror devices of 40 um / 0.8 um. In `signoff run signoff/kenab.toml` on the schematic, over 30 fixed-seed samples at typical, its offset sigma was 3.72 mV, over the 3 mV stretch figure, and its input noise at slow_hot was 30.1 nV/rtHz, just over 30 nV/rtHz.

A sensitivity run on the schematic at typical (an operating point a device, not kept in the tree) put a 1 mV source in series with each gate in turn. The pair and the bottom mirror devices each referred about 1 mV of their own threshold mismatch to the input, and the folding sources about 0.45 mV. Taken with 7 mV um and 4.5 mV um these predicted 2.5 mV, so the kit's mismatch model reads about 1.5 times the threshold term alone.

The pair was raised to 80 um / 0.8 um (64 um2) and the mirror to 40 um / 1 um, which keeps it at the 40 um2 cap and lowers its gm/Id to 9.7. In the next `signoff run signoff/kenab.toml` the offset sigma fell to 2.84 mV and the worst noise to 24.7 nV/rtHz. The larger pair gate costs about 2.5 deg of phase margin (66.9 deg worst, at fast_cold).
