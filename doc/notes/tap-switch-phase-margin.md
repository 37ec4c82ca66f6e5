# Phase margin cost of the tap switches

At gain -1 the schematic's phase_margin_low at fast_cold fell from 65.087 deg before the second gain setting to 62.389 deg with the tapped chain and the two CMOS tap switches of 4 um a device (`signoff sim signoff/kenab.toml loop --corner fast_cold --schematic`, 2026-12-25). That is 2.7 deg of the 3 deg that the design review allows the change, so the drawn taps and switch have 0.3 deg left for their wiring on the extracted core.

The cost was split by runs on copies of the schematic netlist with the switch replaced, at fast_cold and gain -1 (each `signoff sim signoff/kenab.toml loop --corner fast_cold --schematic --at gain2_code=0` on the edited netlist, not kept in the tree, 2026-12-25). The chain alone is not at fault.

| switches | phase_margin_low (deg) |
| --- | --- |
| none, tap_a shorted to sum | 65.065 |
| CMOS, 4 um a device, tap_a also shorted to sum (capacitance alone) | 63.245 |
| CMOS, 2 um a device | 62.564 |
| CMOS, 3 um a device | 62.620 |
| CMOS, 4 um a device (as drawn) | 62.389 |
| CMOS, 8 um a device | 61.038 |
| NMOS alone, 4 um | 63.109 |
| NMOS alone, 6 um | 62.896 |

The switch capacitance on the tap and sum costs 1.8 deg and its on-resistance 0.9 deg, and most of the capacitance is the channel of the closed devices, which is set by W at the least L. Sizing the CMOS switch for the least total cost gains 0.2 deg. The switches were kept at 4 um. Leaving out the PMOS halves would gain 0.7 deg, at the cost of a higher on-resistance at ss and 3.0 V, which adds its thermal noise at the amplifier's input. That choice waits for the extracted capacitance of the taps and sum.
