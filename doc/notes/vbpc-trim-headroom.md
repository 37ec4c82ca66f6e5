# Cascode headroom at trim codes 00 and 11

The PMOS cascode bias vbpc is set in kenab_bias by the triode M17 (4 um / 1 um) and the replica diode M18 (24 um / 0.5 um), which M19 feeds with the master current. The headroom testbench now runs at trim codes 00 and 11 as well as 01 (rows headroom_trim00 and headroom_trim11). Both new rows miss 100 mV, and vbpc was left as drawn, because the devices that limit it pull in opposite directions at opposite corners.

## Least margins

Schematic, `signoff sim signoff/kenab_headroom.toml headroom --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --schematic -j 2` (3.0 V and 3.6 V at each corner) and `signoff sim benches/crossings.toml headroom --corner ... --schematic -j 2` at the eight crossings, 2026-12-25, with the compensation of the note on Miller compensation at the crossings.

| code | master current | least at locked corners (mV) | where | least at crossings (mV) | where |
| --- | --- | --- | --- | --- | --- |
| 00 | 7.5 uA | 93.5 | slow_cold, 3.0 V, xsrc_o | 93.5 | slow_bcs_cold, xsrc_o |
| 01 | 10 uA | 109.2 | slow_cold, 3.0 V, xsrc_o | 109.2 | slow_bcs_cold, xsrc_o |
| 11 | 15 uA | 65.1 | fast_hot, 3.0 V, xncas_o | 65.1 | fast_hot_low, xncas_o |

At code 00 five of the ten locked points miss (slow_cold and slow_hot at both supplies, tt at 3.0 V), and four crossings (slow_bcs_cold, slow_bcs_hot, slow_cold_high, slow_hot_high). Under the folding sources, the output branch's mirror bottom xbot_o reads 95.9 mV at slow_bcs_cold with the output at vdd - 0.5 V. At code 11 only fast_hot (65.1 mV at 3.0 V, 69.7 mV at 3.6 V) and the crossings fast_hot_low and fast_wcs_hot (70.2 mV) miss, all on the NMOS cascode xncas_o with the output at vdd - 0.5 V and idle.

## vbpc

The PMOS cascodes keep 447 mV to 487 mV at slow_cold, but the output branch's cascode xcas_o keeps only 125.5 mV at fast_hot and 3.0 V at code 01 and 107.2 mV at code 11, with the output at 0.5 V and sinking 1 mA, because the class-AB loop then lifts gate_p. Every millivolt that vbpc moves away from vdd is worth about 1 mV to the folding sources at slow_cold and costs about 1.8 mV to xcas_o at fast_hot and code 11, so the 6.5 mV that the folding sources lack at code 00 would take about 12 mV of the 7.2 mV that xcas_o has left.

| M17 | M18 | xsrc_o, slow_cold, code 00, 3.0 V (mV) | xcas_o, fast_hot, code 01, 3.0 V (mV) | xcas_o, fast_hot, code 11, 3.0 V (mV) |
| --- | --- | --- | --- | --- |
| 4 um / 1 um, as drawn | 24 um | 93.5 | 125.5 | 107.2 |
| 3.5 um / 1 um | 24 um | 109.0 | 102.8 | 79.7 |
| 3.3 um / 1 um | 24 um | 116.2 | 92.4 | 67.0 |
| 4 um / 1 um | 18 um | 95.4 | 122.9 | 103.9 |

Schematic, `signoff sim signoff/kenab_headroom.toml headroom --corner slow_cold,fast_hot --schematic -j 2` with each size typed into cells/kenab_bias_sch.py, 2026-12-25. Narrowing M18 moves vbpc with the same ratio between the corners and far less per micrometre. A 20 mV to 30 mV move (M17 near 3.3 um) would fail the code 01 row at fast_hot, and even then the code 00 row would still miss on xbot_o.

Both codes can be met only if the cascode biases follow the trimmed current's saturation voltage more closely than they do now, on the NMOS side (vbnc, M15 and M16) as well as on the PMOS side. The two rows stand on the pending list until then.
