Behavioural model
=================

model/kenab.sv is a real-number, timed SystemVerilog model of the driver for Icarus Verilog (``iverilog -g2012``). It carries the open-loop DC gain, the dominant and second poles with the compensation zero, the input stage's limited transconductance and a cubic term, and every one of its parameters is read from a file that the model command bench fits to the drawn core at the corner of its run. No constant of the circuit is typed into the model.

Equations
---------

The model (module kenab_model) takes the voltages of its two inputs, vinp (vcm) and vinn (sum), and gives the output as an ideal voltage. Its state is integrated at every edge of a tick that the testbench drives at one fixed time step, 10 ps by default. With e = vinp - vinn and angular frequencies w = 2 pi f:

::

   drive  = w1 (a0 e - x1 + a3 x1^3)
   dx1/dt = S tanh(drive / S),   S = slew_rise for drive >= 0, slew_fall below
   dx2/dt = w2 (x1 - x2)
   u      = x2 + (w2 / wz) (x1 - x2)
   vout   = vmid + u,   held between 0 and vdd

For small signals x1 is a0 e/(1 + s/w1), the dominant pole, and u is x1 (1 + s/wz)/(1 + s/w2), so the open-loop response is a0 (1 + s/wz)/((1 + s/w1)(1 + s/w2)). A negative zero frequency is a right-half-plane zero. For large signals the rate of x1 is held to the slew rate by the tanh, which is the current of the input pair's tail charging the Miller capacitance. The knee of the tanh lies at an input of S/(a0 w1), the tail current over the pair's transconductance, so the same term sets the distortion that rises above 1 MHz. The cubic term bends the dominant pole's leak, so that the DC gain falls with the output's distance from mid-supply as the transistors' gain does, and fades above the dominant pole, where the Miller integrator alone sets the gain. x1 is held within the rails so that it cannot wind up.

x2 is integrated exactly for an input held over one step, and x1 by the forward Euler rule, which at 10 ps moves the loop's closed-loop pole, near 32 MHz, by about 0.1 %.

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

A missing file, a missing, repeated or unknown name, or a value that is not a finite number stops the model with the file and line named.

The testbench, model/kenab_tb.sv, closes the same network as the driver's testbenches: a source behind 1 kohm, the 10 kohm input and feedback resistors, vcm at vdd/2, and the 10 pF load. The sum node is solved from the network at each step, because the model's output is an ideal voltage. The fitted response already holds the load of the network and the 10 pF, so the load current is computed and its peak printed, and is not fed back. ``+mode=step`` runs the 1.15 V to 2.15 V step of benches/step.sp and writes a record in the layout of ngspice's wrdata, and ``+mode=sine +freq=HZ`` runs a 2 Vpp output sine with a whole number of samples a period.

Fitting to the transistors
--------------------------

The model command bench, benches/model.tcl, is the bench named model of signoff/kenab.toml. At the run's corner it simulates the drawn core three times through the sign-off's header and netlist, fits the parameters with meas/fit.tcl, writes them to model_parameters.txt in the run's folder, runs the model on the same step, and measures both steps with meas/settle.tcl.

- benches/model_loop.sp takes the loop gain at mid-supply by Tian's double injection at the sum-inn cut and divides it by the network's feedback factor at DC, 11/21. The model is closed by an ideal network, so this response carries the input gate and the wiring on sum, which the 1 GH break of the loop testbench leaves out. a0 and p1 are fitted to the points where the gain is at least 100, and p2 and the zero to a decade centred on the loop's crossover, 0.17 to 1.6 times the unity-gain frequency (doc/notes/model-fit-band.md).
- benches/step.sp, the settling testbench of the sign-off, gives the slew rates as the steepest change over 2 ns of each edge.
- benches/model_dc.sp sweeps the closed loop slowly over 2 Vpp about mid-supply and fits the input difference against the output with a cubic polynomial, vid = c0 + c1 u + c2 u^2 + c3 u^3, and a3 is -c3/c1.

The bench prints settle_error_pct, the size of the difference between the model's and the transistors' 0.1 % settling times as a share of the transistors' time, which the specification's row model_agreement holds to 15 % at tt. It also prints the fitted parameters and pm_deg, the phase margin of the model's own loop with the feedback factor 11/21, which the project's row model_phase_margin holds to 55 deg at every corner. With the Miller capacitors at half area (tests/faults/miller_half_area.patch) that margin falls to 25 deg to 36 deg at every corner, and the sign-off's fault miller_half_area_model shows it caught.

.. list-table:: The model against the extracted core, from the model testbench's logs in the CI run of 2026-12-25 (signoff run signoff/kenab.toml)
   :header-rows: 1

   * - corner
     - transistors, settling (ns)
     - model, settling (ns)
     - difference (%)
     - model's phase margin (deg)
     - a0 (dB)
     - p1 (Hz)
     - p2 (MHz)
     - zero (MHz)
     - rising slew (V/us)
     - a3 (1/V2)
   * - tt
     - 33.86
     - 34.94
     - 3.2
     - 65.0
     - 102.1
     - 481
     - 134.8
     - -153.9
     - 49.5
     - -0.024
   * - slow_cold
     - 40.29
     - 32.24
     - 20.0
     - 67.3
     - 102.2
     - 473
     - 185.7
     - -140.6
     - 47.4
     - -0.032
   * - slow_hot
     - 43.24
     - 36.42
     - 15.8
     - 68.4
     - 100.4
     - 450
     - 120.7
     - -138.2
     - 45.3
     - -0.039
   * - fast_cold
     - 26.91
     - 30.60
     - 13.7
     - 60.5
     - 103.8
     - 511
     - 143.3
     - -172.4
     - 54.4
     - -0.017
   * - fast_hot
     - 33.48
     - 35.98
     - 7.5
     - 61.3
     - 100.6
     - 578
     - 99.3
     - -158.6
     - 52.6
     - -0.017

The specification holds the agreement at tt, where the two settling times lie 3.2 % apart. At the other corners they differ by 7.5 % to 20.0 %, so a system simulation at a corner other than tt should take the model's settling time as an estimate within about 20 %. At tt the model's step overshoots its end level by about 2 mV and enters the 1 mV band from above, while the transistors approach from below (doc/plots/step.png), so the close figure at tt does not mean that the two waveforms agree to 1 mV at every moment.

The open-loop gain at DC differs between the two ways of taking it. Tian's loop gain over 11/21 gives 102.1 dB at tt, while the closed-loop sweep gives 100.2 dB (a0_dc_db), because in the closed loop the output works into the 10 kohm feedback resistor at a virtual ground and the amplifier's output resistance, a few kohm at low frequency, divides its gain. The model has no output resistance. It takes a0 from the loop gain, so that its loop and the transistors' cross over alike, and the difference moves the output's DC error by about four parts in a million of the output swing.

The model carries no second-order term, no noise, no supply or bias pins, and no output current limit. The transistors' second harmonic, which leads their distortion at 1 MHz, is in the model only through the difference between its two slew rates.

THD sweep
---------

``make thd-sweep`` fits the model to the extracted core at tt and slow_hot and runs it at 2 Vpp at twelve frequencies spaced evenly on a log scale from 10 kHz to 2 MHz, and at 200 kHz and 1 MHz, each measured by meas/thd.tcl. A frequency whose run or measurement fails is written into the table as failed. doc/thd_sweep_tt.rst and doc/thd_sweep_slow_hot.rst hold the tables with the parameters and the run, and doc/thd_points.rst sets the extracted transistors at 200 kHz, 1 MHz and 2 MHz beside the model (``make thd-points``, ``make thd-compare``, 2026-12-25).

.. list-table:: THD at 2 Vpp (dBc), from doc/thd_points.rst
   :header-rows: 1

   * - corner
     - frequency
     - transistors
     - model
     - model less transistors (dB)
   * - tt
     - 200 kHz
     - -99.7
     - -129.4
     - -29.7
   * - tt
     - 1 MHz
     - -86.3
     - -87.7
     - -1.4
   * - tt
     - 2 MHz
     - -73.6
     - -69.4
     - 4.3
   * - slow_hot
     - 200 kHz
     - -96.8
     - -125.6
     - -28.8
   * - slow_hot
     - 1 MHz
     - -85.3
     - -84.1
     - 1.2
   * - slow_hot
     - 2 MHz
     - -69.3
     - -65.7
     - 3.5

The model reads optimistic below 1 MHz, by 29 dB to 30 dB at 200 kHz. There the transistors' distortion is their second harmonic (-100.3 dBc at tt), which the model does not carry, with a third harmonic of -109.0 dBc. The model's cubic term, fitted to the DC transfer, fades above the dominant pole and gives -129.4 dBc of third harmonic. Which part of the transistors keeps their third harmonic at 200 kHz was not separated by a run. At 1 MHz the two totals agree within 1.4 dB, but not term by term: the transistors' THD is their second harmonic and the model's is its third, from the input stage's slew. At 2 MHz the input stage's slew leads in both, and the model reads 3.5 dB to 4.3 dB pessimistic, because the tanh curve of the model gives more third harmonic than the input pair at the same share of its tail current. At slow_hot and 2 MHz the model reads -65.7 dBc, above the -66 dBc that the specification asks at 200 kHz, where the transistors give -69.3 dBc. The model's THD is therefore a bound from above at 2 MHz and no guide below 1 MHz, where the drive testbench must be run on the transistors.
