# Model knee fitted to the edges of the slew step

The first cut of the knee took each edge's order from the 1.5 V step of benches/model_slew.sp, the step that already sets the slew rates. For each trial order fit::loop_step ran the model's edge with its slew scaled to the transistors' 20 % to 80 % slope, and the order whose edge came closest in rms to the transistors' over 60 ns after the half-way crossing was kept. On the extracted core this gave 2.67 rising and 2.51 falling at tt, and 2.52 and 1.98 at slow_hot (records of ``signoff sim signoff/kenab.toml model --corner tt`` and ``--corner slow_hot``, 2026-12-26). With those orders the model read -64.9 dBc at 2 MHz and tt against -71.7 dBc on the extracted transistors, 6.8 dB pessimistic, and -85.4 dBc against -87.1 dBc at 1 MHz (vvp on the parameter files of ``make thd-sweep`` with the orders and slews of this fit in place of the fitted ones, measured by meas/thd.tcl).

The step leaves its slew at a drive several times the slew rate and crosses the knee within a few nanoseconds, where the second pole and the doublet shape the edge as well, so the fit is ruled by the upper part of the knee. A 2 Vpp sine up to 2 MHz needs at most 12.6 V/us, a quarter to a half of the slew rates, and its distortion comes from the lower part.

The orders now come from benches/model_ramp.sp, whose output ramps at steady rates give the input difference that each rate takes. A first set of ramps ran at 4, 8, 12 and 16 V/us. At slow_hot the falling ramp at 16 V/us was still moving in its window (its input difference varied by 0.66 % rms of its mean), the falling order came out 1.89, and the model read -69.5 dBc at 1 MHz against -76.4 dBc, 6.9 dB pessimistic (``signoff sim signoff/kenab.toml model --corner slow_hot``, and vvp on its parameter file measured by meas/thd.tcl, 2026-12-26). The ramps now stop at 12 V/us, the range of the sine. The orders are 2.61 and 3.05 at tt and 2.47 and 2.02 at slow_hot, and the model lies within 4.3 dB of the extracted transistors at 200 kHz, 1 MHz and 2 MHz at both corners (the page THD of the transistors beside the model).
