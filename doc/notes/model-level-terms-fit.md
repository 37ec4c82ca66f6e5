# Model level terms from a least-squares quadratic

The loop gain of benches/model_level.sp at five output levels, mid-supply and 0.5 V and 1 V either side, was first fitted with a quadratic by least squares, 1 + k1 u + k2 u^2 relative to mid-supply, and the output stage's map took b2 = k1/2 and b3 = k2/3. On the extracted core this gave 0.96e-3 /V and -1.12e-3 /V2 at tt, and 0.53e-3 /V and -2.54e-3 /V2 at slow_hot. The model then read -105.2 dBc of third harmonic at 200 kHz and tt against -108.7 dBc on the transistors. At slow_hot it read -96.3 dBc against -101.0 dBc, and its second harmonic -106.2 dBc against -99.5 dBc (vvp on the parameter files of ``make thd-sweep`` with these two terms in place of the fitted ones, measured by meas/thd.tcl, 2026-12-26, against ``make thd-points``).

The gain bends most at the outer levels. At tt it is 0.49 % low at 1 V below mid-supply and 0.14 % low at 1 V above, but only 0.17 % low and 0.09 % high at 0.5 V either side, and a least-squares quadratic follows the ends. The harmonics of a sine weigh the gain about mid-supply more than at its ends.

The gain is now fitted with a quartic through the five levels, and b2 = k1/2 + k3 A^2/4 and b3 = k2/3 + k4 A^2/4, with A = 1 V, give a 2 Vpp sine the same second and third harmonics as that gain. The terms are 1.16e-3 /V and -0.88e-3 /V2 at tt, and 0.91e-3 /V and -1.76e-3 /V2 at slow_hot. The model reads -107.4 dBc of third harmonic at 200 kHz against -108.7 dBc at tt and -99.7 dBc against -101.0 dBc at slow_hot, and its second harmonic at slow_hot -101.9 dBc against -99.5 dBc (the page THD of the transistors beside the model).
