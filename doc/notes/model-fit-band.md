# Model settling early with a fit band below the crossover

The first model command bench fitted the second pole and the zero from a tenth of the open-loop unity-gain frequency up to it. The fit followed the phase of the loop gain within 0.6 deg over that band, yet at tt the model's 1 V step settled to 1 mV in 29.5 ns against the extracted core's 33.9 ns, 13.0 % early against a limit of 15 % (``signoff sim signoff/kenab.toml model --corner tt`` with that band, extracted core, 2026-12-25). Up to 2.10 V the two steps crossed every level within 0.3 ns, so the slew was right. The model then overshot by 0.64 mV, while the transistors approached their end level from below.

The band ended at the unity-gain frequency, about twice the loop's crossover, so the excess phase above the crossover was fitted from one side only. The fitted second pole (153 MHz) and right-half-plane zero (154 MHz) gave the loop 66.4 deg, and the closed-loop poles that it sets rang a little.

The band is now a decade centred on the crossover, 0.17 to 1.6 times the unity-gain frequency. The phase error over it is 2.0 deg rms at tt, the model's own loop has 65.0 deg, and the step settles in 34.9 ns against 33.9 ns, 3.2 % apart (``signoff sim signoff/kenab.toml model``, extracted core, 2026-12-25). At the other locked corners the two settling times differ by 7.5 % to 20.0 % with the same band, so the model's settling time is stated for tt only. The same run with the Miller capacitors at half area gives the model 25.1 deg to 36.0 deg of phase margin at every corner.
