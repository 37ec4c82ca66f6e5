# Cascode headroom at trim codes 00 and 11

The cascode biases of kenab_bias are set by replica branches. vbpc comes from the triode M17 (4 um / 1 um) under the replica diode M18 (24 um / 0.5 um), and vbnc from the replica diode M15 over the triode M16. The vbpc branch is now fed by two NMOS sinks in parallel: M19 (2 um / 2 um on vbn) carries half the master current, and M28 (two 2 um / 2 um units on ref, the reference diode's gate) carries half of the untrimmed reference. The vbnc branch is fed by M14 and M27, a cascoded copy of M17 and M18 on vbpc, so it carries the same current. M16 went from 1.7 um to 1.8 um. The headroom rows at codes 00, 01 and 11 now all hold on the schematic.

| code | master current (nominal) | current in each cascode bias branch (nominal) |
| --- | --- | --- |
| 00 | 7.5 uA | 8.75 uA |
| 01 | 10 uA | 10 uA |
| 11 | 15 uA | 12.5 uA |

Before the change each branch carried the master current, so the bias generator's nominal current is unchanged at code 01, 2.5 uA higher at code 00 and 5 uA lower at code 11. The supply current at tt and code 01 reads 895.3 uA on the schematic (figures below), against 894.8 uA in the note on class-AB finger widths.

## Why the old branches missed

Every replica followed the trimmed current, so vbnc and vbpc moved with the code as fast as the saturation voltages of the signal path, while the room that the class-AB loop leaves at gate_p and gate_n hardly moves. At code 00 the folding sources and mirror bottoms lost margin at ss, -40 C, and at code 11 the NMOS cascode of the output branch lost it at ff, 95 C.

The runs below are on the schematic, 2026-12-25, before the change. The code columns come from `signoff sim signoff/kenab_headroom.toml headroom --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 2`, and each device's least margin is taken over the four output conditions at 3.0 V.

| device | corner | code 00 (mV) | code 01 (mV) | code 11 (mV) |
| --- | --- | --- | --- | --- |
| xsrc_o, folding source | slow_cold | 93.5 | 109.2 | 135.8 |
| xbot_o, mirror bottom | slow_cold | 95.9 | 115.7 | 148.3 |
| xcas_o, PMOS cascode | fast_hot | 137.3 | 125.5 | 107.2 |
| xncas_o, NMOS cascode | fast_hot | 142.8 | 115.1 | 65.1 |

vbnc read 1.003 V, 1.079 V and 1.205 V at fast_hot and 3.0 V for codes 00, 01 and 11, and 1.109 V, 1.168 V and 1.264 V at slow_cold. vdd - vbpc read 0.916 V, 0.981 V and 1.090 V at fast_hot and 1.097 V, 1.149 V and 1.237 V at slow_cold.

The margins move almost linearly with the bias voltages. This was measured with ngspice on copies of the decks of that run at slow_cold and fast_hot, with a 20 mV source placed in series with vbnc or vbpc inside kenab_bias (the copies are not kept in the project).

| bias moved by 20 mV | device | margin change (mV) |
| --- | --- | --- |
| vbnc up | xbot_o | +16.0 to +16.5 |
| vbnc up | xncas_o | -16.1 to -16.3 |
| vbpc away from vdd | xsrc_o | +14.0 |
| vbpc away from vdd | xcas_o | -14.3 to -14.5 |

From these, the shift of vbnc that holds 100 mV on both NMOS devices is +5 mV to +53 mV at code 00, -20 mV to +19 mV at code 01 and -60 mV to -44 mV at code 11. For vbpc (away from vdd) it is +9 mV to +52 mV, -13 mV to +35 mV and -51 mV to +10 mV. A window exists at every code. vbnc, however, had to rise about 50 mV less from code 01 to code 11 than it did, which a triode size alone cannot give, because each size scales its drop with the same current. A branch current with half the code dependence of the master current, and the master current at code 01, lands near the middle of the NMOS windows and inside the PMOS windows.

Moving vbpc alone had been tried first (M17 at 3.5 um and 3.3 um, M18 at 18 um). Each cost the output branch's PMOS cascode at fast_hot more margin than it gave the folding sources at code 00 (about 1.5 mV to 1.8 mV for each millivolt at 3.0 V), and the code 01 row failed before code 00 was met.

## Triode trials

With the new feed at M16 = 1.7 um, the NMOS cascode xncas_o lost 8 mV at code 01 (107.0 mV at fast_hot, 3.0 V), because the cascoded copy M14 and M27 feeds M15 a little more current than the old single mirror did (10.5 uA against 10.2 uA at fast_hot, 3.0 V, read with ngspice from copies of the two runs' decks). M16 was then swept on the schematic with the same headroom command. Each figure is the least of its row at the five locked corners and both supplies.

| M16 | code 01 (mV) | code 00 (mV) | code 11 (mV) | limited by |
| --- | --- | --- | --- | --- |
| 1.7 um | 107.0 | 102.5 | 106.3 | xncas_o at fast_hot, 3.0 V |
| 1.8 um, kept | 111.4 | 113.2 | 109.0 | xsrc_o, xcas_o and xsrc_o |
| 1.9 um | 106.7 | 112.5 | 100.6 | xbot_o at slow_cold, 3.0 V |
| 2.1 um | 91.5 | 98.3 | 83.8 | xbot_o at slow_cold, 3.0 V |

A trial of M17 at 3.9 um with M16 at 1.8 um (M14 left at 4 um, so vbnc moved as well) gave 113.9 mV, 108.9 mV and 112.7 mV for codes 01, 00 and 11, no better at its least, so M17 stays at 4 um.

## Figures of the change

Schematic, 2026-12-25: `signoff sim signoff/kenab_headroom.toml headroom --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 2` at the locked corners (3.0 V and 3.6 V each) and `signoff sim benches/crossings.toml headroom --corner slow_bcs_hot,slow_bcs_cold,fast_wcs_cold,fast_wcs_hot,fast_hot_low,fast_cold_low,slow_cold_high,slow_hot_high --schematic -j 2` at the crossings.

| row | least at locked corners (mV) | where | least at crossings (mV) | where |
| --- | --- | --- | --- | --- |
| headroom (code 01) | 111.4 | slow_cold, 3.0 V, xsrc_o, output at 0.5 V sinking | 111.4 | slow_bcs_cold, xsrc_o |
| headroom_trim00 | 113.2 | fast_hot, 3.0 V, xcas_o, output at 0.5 V sinking | 113.2 | fast_hot_low, xcas_o |
| headroom_trim11 | 109.0 | slow_cold, 3.0 V, xsrc_o, output at 0.5 V sinking | 109.0 | slow_bcs_cold, xsrc_o |

On the NMOS side the least margins are 113.9 mV (xncas_o, fast_hot, code 00), 115.1 mV (xbot_o, slow_cold, code 01) and 110.0 mV (xbot_o, slow_cold, code 11), all at 3.0 V.

The other rows moved by no more than the last digit at code 01 on the schematic.

| run | figure | before (note on Miller compensation at the crossings) | after |
| --- | --- | --- | --- |
| `signoff sim signoff/kenab.toml loop --corner fast_cold,slow_hot --schematic -j 2` | phase margin low, high at fast_cold (deg) | 67.7, 70.7 | 67.7, 70.8 |
| same | same at gain -2 (deg) | 75.3, 77.5 | 75.3, 77.5 |
| same | unity-gain frequency at slow_hot (MHz) | 54.3 | 54.3 |
| `signoff sim benches/crossings.toml loop --corner slow_bcs_cold,slow_bcs_hot --schematic -j 2` | phase margin low, high at slow_bcs_hot (deg) | 65.1, 66.9 | 65.1, 66.9 |
| same | same at slow_bcs_cold (deg) | 65.2, 67.5 | 65.2, 67.5 |
| same | unity-gain frequency at slow_bcs_hot, slow_bcs_cold (MHz) | 55.1, 79.4 | 55.1, 79.4 |
| `signoff sim signoff/kenab.toml step --corner tt,slow_hot --schematic -j 2` | settling at tt, slow_hot (ns) | 41.2, 51.7 | 41.3, 51.7 |
| same | settling at gain -2, tt and slow_hot (ns) | 53.5, 68.7 | 53.6, 68.8 |

`signoff sim signoff/kenab.toml idle --corner tt --schematic --samples 0` reads 895.3 uA at code 01, 700.6 uA at code 00, 1085.9 uA at code 10 and 1273.5 uA at code 11, and 10.0 uA in power-down. `signoff sim signoff/kenab.toml wake --corner tt,slow_cold,fast_hot --schematic -j 2` starts up in 0.105 us to 0.108 us.

At the other codes, every row of the loop testbench still holds on the schematic at code 11 at fast_cold and fast_hot (least phase margin 66.0 deg at gain -1, fast_cold, least open-loop gain 94.5 dB, fast_hot), and every row of the loop and step testbenches at code 00 at slow_hot (unity-gain frequency 40.1 MHz, settling 63.1 ns at gain -1 and 83.9 ns at gain -2), from `signoff sim signoff/kenab.toml loop --corner fast_cold,fast_hot --schematic --at trim1_code=1 --at trim0_code=1 -j 2` and `signoff sim signoff/kenab.toml loop step --corner slow_hot --schematic --at trim1_code=0 --at trim0_code=0 -j 2`.

The layout script places M14 and M27 beside M17 and M18 in row 6 and M28 beside M19 in row 7, and the last bias group of row 7 moved right to 86.2 um. The core stays at 22558 um2, and `signoff run signoff/kenab_core.toml --only drc,lvs` passes.

The extracted core has not been run with this change, and neither have the sampled rows (offset and the quiescent current under mismatch).
