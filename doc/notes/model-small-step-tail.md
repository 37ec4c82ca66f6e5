# Model missing the slow tail of the small step

With two poles and one zero fitted to the open-loop response, the model settled a 0.1 V step (1.6 V to 1.7 V) in 19.9 ns at slow_hot against 28.4 ns on the transistors, 30 % early, and 19.8 ns against 27.9 ns on the falling edge. The transistors' last millivolts decay more slowly than the model's closed-loop poles allow, and the open-loop fit follows the phase within 1.2 deg rms over its band, so the excess lies in a part of the loop that the band does not resolve (the transistors' step from benches/model_small.sp through the corner header of ``signoff sim signoff/kenab.toml model --corner slow_hot --schematic``, and the model's on the parameters of that run, 2026-12-25).

The model now carries a pole-zero pair (the doublet) after the second pole and zero. Its zero and pole are fitted at the run's corner to the tail of the 0.1 V transistor step of benches/model_small.sp, from where the step stays within 5 % of its end level. The error is compared through asinh(error/0.02 %), so that the last 0.1 mV counts as much as the first 5 mV. At slow_hot the fit puts the zero at 44.9 MHz and the pole at 47.1 MHz, and the small step settles within 1 % of the transistors' time on both edges. The pair enters the model's phase margin.
