# PMOS cascode of the folded branch out of saturation

In the first cut the output branch's PMOS cascode (cas_o) had 56 mV of vds over vdss at ff, 95 C, 3.6 V with the output at 0.5 V, and went into triode (-11 mV) when the output sank 1 mA, because the class-AB loop then lifts gate_p to 0.55 V below vdd, and the folding source (110 um, 0.23 V of vdss) and the cascode (40 um, 0.22 V) could not share that drop. At ff, 95 C, 3.0 V it read -17 mV, and the mirror-branch cascode 42 mV. The NMOS mirror bottoms kept only 92 mV at ss, -40 C, 3.0 V. Every row still held on the schematic, but layout IR drop and threshold spread would take the rest.

Shrinking the output PMOS alone did not help much, because with the output sinking it carries only about 230 uA and sits near weak inversion, where its vsg moves little with width. The fix lowers the saturation voltages instead:

- the vbp family at a third of its current density: master diode M11 and its copies M12 and M14 at 30 um, the folding sources at 330 um (still 11 units), the NMOS chain's source Mcns at 75 um;
- the PMOS cascodes at 160 um, their replica M18 at 24 um, and the triode M17 at 4 um so that the folding sources keep 0.1 V over vdss and the rest goes to the cascodes;
- the output PMOS at 240 um (w/l 600) with its chain copy Mcp1 at 14.8 um, which lifts gate_p by about 30 mV and keeps the quiescent current;
- the NMOS cascodes at 40 um and the triode M16 at 1.7 um, which trade the mirror bottoms' margin at ss, -40 C against the cascodes' at ff, 95 C.

benches/headroom.sp on the schematic now gives at least 109 mV on every signal-path device at ss, -40 C, 3.0 V, at ff, 95 C, 3.6 V and at ff, 95 C, 3.0 V (doc/headroom.rst). In `signoff sim` on the schematic the cost is 3.4 deg of phase margin at fast_cold (63.5 deg low, 66.4 deg high), while the open-loop gain rose to 97.4 dB or more at fast_hot, the unity-gain frequency stays at 49.6 MHz at slow_hot, THD reads -97.1 dBc and settling 44.3 ns at slow_hot, and the quiescent current at typical is 895 uA.
