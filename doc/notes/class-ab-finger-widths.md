# Class-AB loops drawn with unequal finger widths

The first cut sized the two class-AB loops for their current ratios alone: Mcp1 7.4 um, Mcp2 6.15 um, Mabp 8 um and Moutp 10 um a finger in the PMOS loop, Mcn1 8.3 um, Mcn2 5.55 um, Mabn 7.2 um and Moutn 8.44 um in the NMOS loop. The quiescent current of the output pair follows the ratio of the output device to its chain copy, and a finger of another width has other edge terms (the width offset and the narrow-channel shift of the threshold), so that ratio drifts with process and cannot be matched in the layout.

Each loop now has one finger width: 8 um for the PMOS loop (Mcp1, Mcp2, Mabp and Mrpp at 2 fingers, Moutp at 30) and 7.5 um for the NMOS loop (Mcn1 at 1 finger, Mcn2, Mabn and Mrpn at 2, Moutn at 18), all at their loop's length. The chain copies then carried more current, and the chain sources Mcps and Mcns were trimmed by width (11.5 um and 76.7 um) until the supply current at rest was back at 894.8 uA at tt on the schematic (``signoff sim signoff/kenab.toml idle --corner tt --schematic --samples 0``, three trials, 2026-12-25). The least headroom stayed at 109 mV (doc/headroom.rst), and the extracted loop at fast_cold kept 61.6 deg of phase margin.
