# Doublet moved by the knee at fast_cold

With the knee in place of the tanh, the model's rising 1 V step at fast_cold settled in 34.75 ns against 31.33 ns on the extracted transistors, 10.9 % apart, where the model before the knee read 1.1 % (``signoff sim signoff/kenab.toml model --corner fast_cold``, 2026-12-26, and the CI run of the same day). The doublet fitted to the 0.1 V step had moved to 43.3 MHz and 47.5 MHz, where the fit of the model before the knee put it at 58.9 MHz and 65.4 MHz on the same transistor records. The fit runs the model's own update rule, fit::loop_step, and the knee changes the first nanoseconds of the small step, where the drive reaches about half the slew rate. The fit reached a smaller rms on the compared errors of the small step's tails than before (1.86 against 2.06), but the 0.1 V step itself settles 30.0 % and 11.3 % away from the transistors, against 15.7 % and 0.3 % before. With the old pair set by hand in that run's parameter file, the model settles the 1 V step 1.5 % and 4.2 % away from the transistors (Icarus on the model, measured by meas/settle.tcl).

The pair that the grid search finds thus depends on the first nanoseconds of the small step, far from the tail that it is fitted to. The doublet fit is not changed here. Every edge of the 1 V step stays within the 15 % of the project's rows, and the fast corners' figures are printed by the bench at every run.
