# Model slew fitted on the judged edge

The model command bench took the model's slew rates as the steepest change over 2 ns of each edge of the 1 V step of benches/step.sp, the same step whose rising edge model_agreement judges. The rising edge agreed within 2.1 % at tt, but the falling edge of that step settled in 41.8 ns on the transistors and 34.8 ns on the model, 16.7 % apart, and 45.4 ns against 36.5 ns (19.6 %) at slow_hot. The rising edge read 16.5 % at slow_hot (``signoff sim signoff/kenab.toml model --corner CORNER --schematic``, the falling edges measured by meas/settle.tcl on that run's records, 2026-12-25). The steepest 2 ns read 3 % to 14 % above the 20 % to 80 % slope of the 1.5 V step below, so the judged edge was partly fitted to itself.

The slew rates now come from the 20 % to 80 % slopes of a 1.5 V step from 0.9 V to 2.4 V (benches/model_slew.sp), which is not judged. The model's rates are scaled until its own slopes on that step match, because its tanh is still about 1 % short of its limit at 80 % of the step. The bench prints the falling edge's agreement as settle_error_fall_pct beside the rising edge's settle_error_pct.
