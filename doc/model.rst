Behavioural model
=================

model/kenab.sv is a real-number, timed SystemVerilog model of the driver for Icarus Verilog (``iverilog -g2012``). It carries the open-loop DC gain, the dominant and second poles with the compensation zero, a pole-zero pair (the doublet) for the slow tail of the settling, the input stage's limited transconductance with its knee, a cubic term, and the output stage's gain that varies with the output's level, and every one of its parameters is read from a file that the model command bench fits to the core at the corner of its run. No constant of the circuit is typed into the model.

Equations
---------

The model (module kenab_model) takes the voltages of its two inputs, vinp (vcm) and vinn (sum), and gives the output as an ideal voltage. Its state is integrated at every edge of a tick that the testbench drives at one fixed time step, 10 ps by default. With e = vinp - vinn and angular frequencies w = 2 pi f:

::

   drive  = w1 (a0 e - x1 + a3 x1^3)
   dx1/dt = drive / (1 + |drive / S|^n)^(1/n),   S, n = slew_rise, knee_rise for drive >= 0, slew_fall, knee_fall below
   v      = x1 + b2 x1^2 + b3 x1^3
   dx2/dt = w2 (v - x2)
   u      = x2 + (w2 / wz) (v - x2)
   dx3/dt = wdp (u - x3)
   y      = x3 + (wdp / wdz) (u - x3)
   vout   = vmid + y,   held between 0 and vdd

For small signals x1 is a0 e/(1 + s/w1), the dominant pole, u is v (1 + s/wz)/(1 + s/w2), with v equal to x1, and y is u (1 + s/wdz)/(1 + s/wdp), so the open-loop response is a0 (1 + s/wz)(1 + s/wdz)/((1 + s/w1)(1 + s/w2)(1 + s/wdp)). A negative zero frequency is a right-half-plane zero. The doublet's zero and pole lie close together and are both in the left half-plane, so it leaves the open-loop response almost unchanged and sets the closed loop's slow tail.

For large signals the rate of x1 follows the drive up to a knee near S and is held to S beyond it. S is the rate at which the input stage's largest current charges the Miller capacitance, and each edge has its own S and its own order n. The rate falls short of the drive by about ``|drive/S|^n/n``, so a larger order gives a sharper knee, and with n above 2 the term has no third-order part at small drive, unlike a tanh. At the drives of a 2 Vpp sine up to 2 MHz, a quarter to a half of S, the knee sets the model's third harmonic, and the difference between the two edges adds to its second.

v bends x1 after the integrator, because the gain of the Miller stage above the dominant pole varies with the output's level by a few tenths of a percent over 2 Vpp. The bend lies inside the loop, so its harmonics are held down by the loop gain at their own frequency, which falls as 1/f above the dominant pole, and its second harmonic rises 20 dB a decade, as the transistors' does below 1 MHz. The cubic term bends the dominant pole's leak, so that the DC gain falls with the output's distance from mid-supply as the transistors' gain does. Because it is summed with a0 e, it also acts above the dominant pole, as an input-referred error of a3 x1^3/a0. x1 is held within the rails so that it cannot wind up.

x2 and x3 are integrated exactly for an input held over one step, and x1 by the forward Euler rule, which at 10 ps moves the loop's closed-loop pole, near 32 MHz, by about 0.1 %.

.. list-table:: Parameter file, one ``name value`` pair a line
   :header-rows: 1
   :widths: 22 12 66

   * - name
     - unit
     - meaning and source
   * - vdd
     - V
     - the run's supply
   * - vmid
     - V
     - the centre of the cubic term, vdd/2
   * - a0
     - V/V
     - open-loop DC gain
   * - p1_hz
     - Hz
     - dominant pole
   * - p2_hz
     - Hz
     - second pole
   * - z_hz
     - Hz
     - zero, negative in the right half-plane
   * - slew_rise_v_per_us, slew_fall_v_per_us
     - V/us
     - slew rates of the rising and falling output
   * - a3_per_v2
     - 1/V2
     - cubic term: the DC gain is a0 (1 + a3 u^2) to first order at u volts from vmid
   * - doublet_zero_hz, doublet_pole_hz
     - Hz
     - the doublet's zero and pole, both positive; equal values cancel
   * - knee_rise, knee_fall
     - 1
     - order of the input stage's knee on the rising and the falling output, positive
   * - b2_per_v, b3_per_v2
     - 1/V, 1/V2
     - the output stage's level terms, v = x1 + b2 x1^2 + b3 x1^3

A missing file, a missing, repeated or unknown name, or a value that is not a finite number stops the model with the file and line named.

The testbench, model/kenab_tb.sv, closes the same network as the driver's testbenches: a source behind 1 kohm, the 10 kohm input and feedback resistors, vcm at vdd/2, and the 10 pF load. The sum node is solved from the network at each step, because the model's output is an ideal voltage. The fitted response already holds the load of the network and the 10 pF, so the load current is computed and its peak printed, and is not fed back. ``+mode=step`` runs the 1.15 V to 2.15 V step of benches/step.sp, or other levels given by ``+low_out=`` and ``+high_out=``, with the edges at 1 us and 2 us, and writes a record in the layout of ngspice's wrdata. ``+mode=sine +freq=HZ`` runs a 2 Vpp output sine with a whole number of samples a period.

Fitting to the transistors
--------------------------

The model command bench, benches/model.tcl, is the bench named model of signoff/kenab.toml. At the run's corner it simulates the core seven times through the sign-off's header and netlist, each deck in an ngspice run of its own and all started side by side, fits the parameters with meas/fit.tcl, writes them to model_parameters.txt in the run's folder, and runs the model in Icarus on the same steps as the transistors.

- benches/model_loop.sp takes the loop gain at mid-supply by Tian's double injection at the sum-inn cut and divides it by the network's feedback factor at DC, 11/21. The model is closed by an ideal network, so this response carries the input gate and the wiring on sum, which the 1 GH break of the loop testbench leaves out. a0 and p1 are fitted to the points where the gain is at least 100, and p2 and the zero to a decade centred on the loop's crossover, 0.17 to 1.6 times the unity-gain frequency (doc/notes/model-fit-band.md).
- benches/model_slew.sp steps the output by 1.5 V, from 0.9 V to 2.4 V and back. The slew rates start from the 20 % to 80 % slope of each edge. The model is then run on the same step and each rate is scaled by the ratio of the transistors' slope to the model's, twice, because the knee is still short of its limit at 80 % of the step (doc/notes/model-slew-fit-edge.md). The judged step plays no part in the fit.
- benches/model_dc.sp sweeps the closed loop slowly over 2 Vpp about mid-supply and fits the input difference against the output with a cubic polynomial, vid = c0 + c1 u + c2 u^2 + c3 u^3, and a3 is -c3/c1.
- benches/model_level.sp takes the loop gain by voltage injection at the sum-inn cut at five output levels, mid-supply and 0.5 V and 1 V either side, at 200 kHz, 632 kHz and 2 MHz. At each frequency the gain's magnitude is fitted as a quartic in the level u, 1 + k1 u + k2 u^2 + k3 u^3 + k4 u^4 relative to mid-supply, and b2 = k1/2 + k3 A^2/4 and b3 = k2/3 + k4 A^2/4, with A = 1 V, give a 2 Vpp sine the same second and third harmonics as that gain. Above the dominant pole the ratio hardly depends on frequency, so the three are averaged.
- benches/model_ramp.sp ramps the output 1 V up and back about mid-supply at 4, 8 and 12 V/us, which spans the rates of a 2 Vpp sine up to 2 MHz (12.6 V/us at its peak). On the steady part of each ramp the input difference gives the drive that the rate takes. The two orders, and one gain common to every ramp that takes up a difference of up to 1 % between the transistors' gain-bandwidth and a0 p1, are fitted to ln(drive/rate) by least squares, each order between 1 and 10. The slew rates of the step above set S in this fit, and the knee is fitted before the doublet.
- benches/model_small.sp steps the output by 0.1 V, from 1.6 V to 1.7 V and back. The doublet is fitted to the tail of both edges, from where the transistors stay within 5 % of their end level up to 80 ns after the edge. meas/fit.tcl runs the model's own update rule for each trial, compares the errors through asinh(error/0.02 %), which weighs the last 0.1 mV as much as the first 5 mV, and searches a grid of 17 by 17 on log scales (zero 2 MHz to 200 MHz, pole 0.667 to 1.5 times the zero), refined twice about its best point (doc/notes/model-small-step-tail.md).
- benches/step.sp, the settling testbench of the sign-off, gives the 1 V step that is judged.

The bench measures the 0.1 % settling time of both edges of the 1 V step and of the 0.1 V step, on the transistors and on the model, with meas/settle.tcl. Because one crossing of the 1 mV band says little about how the two outputs approach it, the bench also compares the tails of both edges of the 1 V step (settle::tail in meas/settle.tcl). Each output is taken as its distance past its own end level, in the direction of its step and from its own edge, so that neither a difference in the end levels nor in the edge times enters. The tail runs for 30 ns from the transistors' last exit from 1 % of the step (10 mV), and the difference, model less transistors, is sampled every 0.1 ns. Its figures are listed below. The specification's row model_agreement holds settle_error_pct to 15 % at tt, and the project's row model_phase_margin holds pm_deg to 55 deg at every corner. With the Miller capacitors at half area (tests/faults/miller_half_area.patch) the sign-off's fault miller_half_area_model shows that margin caught.

.. list-table:: Figures of the model command bench
   :header-rows: 1
   :widths: 30 10 60

   * - figure
     - unit
     - meaning
   * - settle_error_pct, settle_error_fall_pct
     - %
     - size of the difference between the model's and the transistors' settling times of the rising and falling edges of the 1 V step, as a share of the transistors' time
   * - tail_peak_mv, tail_peak_fall_mv
     - mV
     - the largest difference between the model's and the transistors' distances from their end levels over the tail of the rising and the falling edge of the 1 V step, as a size
   * - tail_peak_ns, tail_peak_fall_ns
     - ns
     - where that largest difference lies, from the input's edge
   * - tail_rms_mv, tail_rms_fall_mv
     - mV
     - the rms of the same difference over the tail
   * - transistor_overshoot_mv, model_overshoot_mv, transistor_overshoot_fall_mv, model_overshoot_fall_mv
     - mV
     - how far each output runs past its end level after the rising and the falling edge of the 1 V step, as a size, 0 for an output that approaches from one side
   * - small_error_pct, small_error_fall_pct
     - %
     - the same for the 0.1 V step
   * - transistor_settle_ns, model_settle_ns, transistor_settle_fall_ns, model_settle_fall_ns, transistor_small_ns, model_small_ns, transistor_small_fall_ns, model_small_fall_ns
     - ns
     - the settling times themselves
   * - pm_deg, crossover_mhz
     - deg, MHz
     - phase margin and crossover of the model's own loop with the feedback factor 11/21, doublet included
   * - a0_db, a0_dc_db
     - dB
     - a0 from the loop gain, and the DC gain of the closed-loop sweep
   * - p1_hz, p2_mhz, z_mhz, ugf_mhz, fit_phase_rms_deg
     - Hz, MHz, deg
     - the open-loop fit, the loop's unity-gain frequency over 11/21, and the rms phase error over the fit band
   * - slope_rise_v_us, slope_fall_v_us, slope_miss_pct
     - V/us, %
     - the transistors' 20 % to 80 % slopes of the 1.5 V step, and the larger miss of the model's slopes after scaling
   * - slew_rise_v_us, slew_fall_v_us, a3_per_v2
     - V/us, 1/V2
     - the model's slew rates and cubic term
   * - b2_per_v, b3_per_v2
     - 1/V, 1/V2
     - the output stage's level terms
   * - knee_rise, knee_fall, knee_gain, knee_miss_pct
     - 1, 1, 1, %
     - the knee's orders, the gain common to the ramps, and the rms miss of ln(drive/rate) over them
   * - doublet_zero_mhz, doublet_pole_mhz, tail_miss, tail_miss_plain
     - MHz
     - the doublet, and the rms of the compared errors on the small step's tails with it and without it

The sign-off's run named in the captions gives the figures below on the extracted core at the five locked corners, typed out from its logs by doc/model_table.py (``make datasheet``). The specification's row model_agreement holds the rising edge's settle_error_pct to 15 % at tt, and the project's rows model_agreement_corners and model_agreement_fall hold the rising and the falling edge to 15 % at every locked corner. The largest differences of the tails are given as sizes, as the bench prints them.

.. model figures, typed out by doc/model_table.py

.. list-table:: The model against the extracted core, signoff run signoff/kenab.toml in the CI run of 2026-12-26 (.ci/run on a clean clone of this revision)
   :header-rows: 1

   * - corner
     - 1 V step rising, transistors / model (ns)
     - difference (%)
     - 1 V step falling, transistors / model (ns)
     - difference (%)
     - rising tail, largest difference / rms (mV)
     - falling tail, largest difference / rms (mV)
     - falling overshoot, transistors / model (mV)
     - 0.1 V step, rising / falling difference (%)
     - model's phase margin (deg)
   * - tt
     - 39.46 / 39.87
     - 1.1
     - 45.86 / 46.61
     - 1.6
     - 0.92 / 0.24
     - 9.86 / 3.25
     - 0.00 / 0.00
     - 1.6 / 3.4
     - 68.7
   * - slow_cold
     - 45.70 / 46.08
     - 0.8
     - 50.36 / 52.55
     - 4.4
     - 0.80 / 0.28
     - 8.71 / 2.00
     - 0.00 / 0.00
     - 0.7 / 1.7
     - 73.7
   * - slow_hot
     - 49.39 / 49.39
     - 0.0
     - 58.54 / 60.42
     - 3.2
     - 0.82 / 0.21
     - 5.64 / 1.94
     - 0.00 / 0.00
     - 0.7 / 1.5
     - 71.5
   * - fast_cold
     - 31.33 / 34.75
     - 10.9
     - 37.16 / 38.94
     - 4.8
     - 3.17 / 0.79
     - 23.39 / 6.16
     - 6.47 / 0.00
     - 30.0 / 11.3
     - 63.3
   * - fast_hot
     - 31.40 / 28.20
     - 10.2
     - 41.38 / 35.89
     - 13.3
     - 2.16 / 0.78
     - 10.44 / 4.26
     - 8.62 / 0.15
     - 19.3 / 9.7
     - 64.4

.. list-table:: Parameters fitted in the same run, signoff run signoff/kenab.toml in the CI run of 2026-12-26 (.ci/run on a clean clone of this revision)
   :header-rows: 1

   * - corner
     - a0 (dB)
     - p1 (Hz)
     - p2 (MHz)
     - zero (MHz)
     - doublet zero / pole (MHz)
     - slew rising / falling (V/us)
     - knee order rising / falling
     - a3 (1/V2)
     - b2 (1/V) / b3 (1/V2)
   * - tt
     - 102.1
     - 460
     - 170.5
     - -127.7
     - 52.8 / 60.9
     - 46.5 / 33.2
     - 2.61 / 3.05
     - -0.024
     - 0.00116 / -0.00088
   * - slow_cold
     - 102.2
     - 451
     - 252.2
     - -112.8
     - 57.8 / 81.6
     - 41.1 / 30.7
     - 2.69 / 3.10
     - -0.032
     - 0.00105 / -0.00111
   * - slow_hot
     - 100.3
     - 436
     - 155.6
     - -111.3
     - 41.1 / 46.0
     - 42.7 / 28.3
     - 2.47 / 2.03
     - -0.039
     - 0.00091 / -0.00176
   * - fast_cold
     - 103.9
     - 483
     - 175.9
     - -147.5
     - 43.3 / 47.5
     - 51.4 / 40.1
     - 2.56 / 2.98
     - -0.017
     - 0.00129 / -0.00069
   * - fast_hot
     - 100.5
     - 553
     - 116.1
     - -140.6
     - 39.6 / 42.6
     - 52.6 / 36.0
     - 2.56 / 3.00
     - -0.017
     - 0.00125 / -0.00084

.. end of the model figures

At tt and the slow corners both edges agree within 4.4 %: the rising edge within 1.1 % at tt and 0.8 % or less at the slow corners, the falling edge within 1.6 % at tt, 4.4 % at slow_cold and 3.2 % at slow_hot, and the 0.1 V step within 3.4 %. The rising tail lies within 0.92 mV of the transistors' over its 30 ns, and neither output overshoots. The falling tail differs by up to 9.86 mV at tt, 35.1 ns after the edge, because the transistors leave the falling slew more abruptly than the model and enter the last 20 mV about 1.6 ns sooner. The two meet again near the 1 mV band, where the transistors turn back by about 1 mV as the mirror branch recovers after the falling slew (the note Model tail after the slew on the drawn core).

At the fast corners the two lie further apart, and every edge stays within the 15 % of the project's rows. At fast_cold the model settles the rising edge 3.4 ns late (10.9 %). The knee changes the first nanoseconds of the 0.1 V step, to which the doublet is fitted, and moves the doublet there to 43.3 MHz and 47.5 MHz, so that the 0.1 V step itself reads 30.0 % (the note Doublet moved by the knee at fast_cold). At fast_hot the model settles both edges early, by 3.2 ns on the rising edge (10.2 %) and 5.5 ns on the falling edge (13.3 %). There the transistors' tail after the slew is a large-signal recovery of the mirror branch, with a falling overshoot of 8.62 mV at fast_hot and 6.47 mV at fast_cold where the model's is under 0.15 mV, which no linear term of the model carries. No refit of the fit band, the doublet or the slew rates brought both edges closer at every corner, so the fit was not changed for it (the note Model tail after the slew on the drawn core).

The open-loop gain at DC differs between the two ways of taking it. In the same run Tian's loop gain over 11/21 gives 102.1 dB at tt, while the closed-loop sweep gives 100.2 dB (a0_dc_db), because in the closed loop the output works into the 10 kohm feedback resistor at a virtual ground and the amplifier's output resistance, a few kohm at low frequency, divides its gain. The model has no output resistance. It takes a0 from the loop gain, so that its loop and the transistors' cross over alike, and the difference moves the output's DC error by about four parts in a million of the output swing.

The model carries no noise, no supply or bias pins and no output current limit.

Distortion
----------

Three terms of the model distort a sine: the knee of the input stage, the output stage's level terms and the cubic term. The figures below are of the model against the extracted core. The transistors' harmonics are those of the page THD of the transistors beside the model, from the drive testbench (``make thd-points``, 2026-12-26), and the model's are from ``make thd-sweep`` on the same revision and day (Design review, section Runs, run 44). For the two columns of the model without a term the level terms were set to 0, or both slew rates to 1e6 V/us, in the parameter files of that run, and the model was run at 200 kHz, 1 MHz and 2 MHz by model/thd_sweep.tcl and measured by meas/thd.tcl (run 45).

.. list-table:: Harmonics at 2 Vpp (dBc), the model against the extracted core
   :header-rows: 1

   * - corner
     - frequency
     - transistors HD2 / HD3
     - model HD2 / HD3
     - model without the level terms, HD2 / HD3
     - model without the knee, HD2 / HD3
     - transistors THD / model THD
   * - tt
     - 200 kHz
     - -100.6 / -108.7
     - -102.4 / -107.4
     - -151.7 / -140.0
     - -102.4 / -107.3
     - -99.9 / -101.2
   * - tt
     - 1 MHz
     - -87.5 / -98.8
     - -88.4 / -112.6
     - -130.4 / -94.3
     - -88.4 / -93.3
     - -87.1 / -88.3
   * - tt
     - 2 MHz
     - -78.9 / -72.7
     - -79.5 / -72.4
     - -82.8 / -71.0
     - -82.4 / -87.4
     - -71.7 / -71.5
   * - slow_hot
     - 200 kHz
     - -99.5 / -101.0
     - -101.9 / -99.7
     - -114.9 / -119.6
     - -102.1 / -98.9
     - -96.9 / -97.7
   * - slow_hot
     - 1 MHz
     - -77.0 / -86.2
     - -72.9 / -80.6
     - -73.0 / -76.4
     - -88.2 / -85.0
     - -76.4 / -72.1
   * - slow_hot
     - 2 MHz
     - -52.6 / -55.3
     - -54.3 / -57.6
     - -54.3 / -56.8
     - -82.2 / -79.1
     - -50.4 / -52.5

The model's THD lies within 4.3 dB of the extracted transistors' at the six points. Below 1 MHz the level terms set it. Their second harmonic rises 20 dB a decade as the transistors' does, and lies 1.8 dB below the transistors' at 200 kHz at tt and 2.4 dB below at slow_hot. Their third harmonic lies within 1.3 dB of the transistors' at 200 kHz. At 2 MHz the knee sets the third harmonic at both corners, and at slow_hot the second as well, because the falling edge's knee is soft there (order 2.03) and the transistors' falling edge nears its slew. At 1 MHz and tt the third harmonics of the knee and of b3 nearly cancel in the model, -112.6 dBc together against -98.8 dBc on the transistors, while the second harmonic leads the total in both. The cubic term was not switched off in these runs. On the model before the knee it gave about -140 dBc at tt and -135 dBc at slow_hot, flat with frequency (the note Model distortion terms credited to the wrong harmonics).

At slow_hot and 1 MHz the model reads 4.3 dB pessimistic, and its distortion there comes from the falling edge's knee. After each turn, the falling ramps of benches/model_ramp.sp at slow_hot take some tens of nanoseconds to settle their input difference, while a 1 MHz sine stays near its peak rate for about 100 ns. The steady ramps may therefore give more compression than the sine meets, which was not checked further.

The level terms follow the output's voltage, not its current. Referred ahead of the loop, the transistors' second harmonic at tt, HD2 times ``|1 + T(2f)|`` with T the fitted loop gain, is 0.71 mV, 0.65 mV and 0.87 mV at 200 kHz, 1 MHz and 2 MHz. Over the same frequencies the square of the load current grows 1.4 and 2.5 times, as the 10 pF takes over from the 10 kohm. The loop gain of benches/model_level.sp at each level holds its ratio to mid-supply within 0.002 % from 200 kHz to 2 MHz, so the bend is static in the output's level. At tt the gain is 0.49 % low at 1 V below mid-supply and 0.14 % low at 1 V above, and at slow_hot 0.77 % and 0.62 % low. The closed-loop DC sweep does not show this, because at DC the gain is divided by the output stage's resistance, which varies far more with the level.

THD sweep
---------

``make thd-sweep`` fits the model to the extracted core at tt and slow_hot and runs it at 2 Vpp at twelve frequencies spaced evenly on a log scale from 10 kHz to 2 MHz, and at 200 kHz and 1 MHz, each measured by meas/thd.tcl. A frequency whose run or measurement fails is written into the table as failed. doc/thd_sweep_tt.rst and doc/thd_sweep_slow_hot.rst hold the tables with the parameters and the run, and doc/thd_points.rst sets the extracted transistors at 200 kHz, 1 MHz and 2 MHz beside the model (``make thd-points``, ``make thd-compare``). The three pages were made again on this revision, with the knee and the level terms (``make thd-sweep``, ``make thd-points`` and ``make thd-compare``, 2026-12-26, run 44 of the design review). On the extracted core the model reads 1.3 dB optimistic at 200 kHz at tt, 1.2 dB optimistic at 1 MHz and 0.2 dB pessimistic at 2 MHz, and at slow_hot 0.7 dB optimistic, 4.3 dB pessimistic and 2.1 dB optimistic, within the 6 dB aimed at everywhere.
