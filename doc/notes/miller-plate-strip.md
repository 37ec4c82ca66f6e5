# Miller capacitor top plate left open at a smaller size

The first CI run with the planted Miller fault on the drawn core did not finish its loop testbench: ngspice found a singular matrix at a node of each Miller capacitor, every operating-point method failed, and the transient operating point ran for over 16 minutes at tt and slow_cold before the run was stopped.

The layout script started the TopMetal1 strip of each capacitor's top plate 9.0 um above the capacitor's centre, which lies 3 um inside the plate of the 24.44 um capacitor but above the plate of the 17.28 um one, so the patched capacitor's top plate was connected to nothing.

The strip now starts 3 um inside the plate's top edge, reckoned from the generated cell's height. The drawn core of the nominal design is the same shape for shape (an XOR of the GDS before and after, layer by layer, is empty), and the patched copy's loop testbench ends in 83 s with phase_margin_low at 32.1 deg and phase_margin_high at 34.9 deg at tt on the extracted core (``signoff sim signoff/kenab.toml loop --corner tt`` in a copy of the project with tests/faults/miller_half_area.patch applied, 2026-12-25).
