Kenab class-AB ADC driver
=========================

Kenab is an inverting amplifier of gain -1, or -2 with its gain2 pin high, that drives the 10 pF sampling capacitor of a SAR converter on IHP SG13G2. It holds THD under -66 dBc at 2 Vpp and 200 kHz from a 3.0 V to 3.6 V supply over -40 C to 95 C, and settles a 1 V step to 1 mV within 150 ns, with a quiescent current under 1.2 mA. It is built from sg13_hv MOS devices, rppd resistors and cap_cmim capacitors, and it carries its own feedback network, one tapped chain of twelve 1.667 kohm units between in and out.

The first stage is an NMOS-input folded cascode with a wide-swing cascode bias and a high-swing cascode mirror. The output is a class-AB common-source pair whose quiescent current is set by a floating class-AB control in the folded branches (Monticelli, "A quad CMOS single-supply op amp with rail-to-rail output swing", IEEE JSSC, Dec. 1986), with a replica floating source in the mirror branch (Hogervorst et al., "A compact power-efficient 3 V CMOS rail-to-rail input/output operational amplifier for VLSI cell libraries", IEEE JSSC, Dec. 1994). The Miller capacitance is split over the two output gates, each half with an rppd nulling resistor. A diode-connected NMOS from vdd holds the top of the mirror branch through a falling slew, so that the output does not run past its level as the branch recovers, and is off at rest. The cascode biases follow the trim code about half as far as the master current, so the signal path keeps its headroom at every code. The output stage draws current from the supply only as the load asks for it, so the current that slews the sampling capacitor does not flow at rest. A CMOS switch joins sum to the chain's tap six units from out (gain -1) or four units from in (gain -2), so each gain is a ratio of unit counts. The switch carries only the input gate's charge, so its resistance is outside the gain.

Every figure on this page is from the netlist extracted from the drawn core (kenab_core, 22558 um2) in ngspice 45 with the kit's models, unless it says that it comes from the schematic or the model.

Block diagram
-------------

::

 ibias ────►┌────────────┐ vbn vbnc vbp vbpc ┌────────────┐ gate_p ┌──────────┐
 pd ───────►│ kenab_bias ├──────────────────►│ kenab_fold ├───────►│ kenab_ab ├──┬──► out
 trim1:0 ──►│            │        vcm ──────►│ inp        │ gate_n │          │  │
            │            │              ┌───►│ inn        ├───────►│          │  │
            │            │              │    │   mirror_p ├───────►│          │  │
            │            │              │    │   mirror_n ├───────►│          │  │
            │            │ pd, pdb      │    └────────────┘        │          │  │
            │            ├──────────────┼─────────────────────────►│          │  │
            └────────────┘              │                          └──────────┘  │
                                        │      ┌────────────┐ gate_p, gate_n     │
                                        │      │ kenab_comp ├────────────────────┤
                                        │      └────────────┘                    │
 gain2 ────────────►┌────────────┐ sum  │                                        │
                    │ kenab_gain ├──────┘ (sum joined to inn in kenab)           │
               ┌───►│            │                                               │
               │ ┌─►└────────────┘                                               │
         tap_a │ │ tap_b                                                         │
 in ───────►┌──┴─┴─────┐                                                         │
            │ kenab_fb ├◄────────────────────────────────────────────────────────┘
            └──────────┘

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - pin
     - direction
     - function
   * - vdd
     - supply
     - 3.0 V to 3.6 V
   * - vss
     - supply
     - ground
   * - in
     - input
     - signal input into the feedback chain; the output is -1 times the input about vcm, or -2 times with gain2 high
   * - vcm
     - input
     - reference for the non-inverting input and the output's centre, vdd/2 from the chip's reference buffer
   * - out
     - output
     - drives the sampling capacitor
   * - ibias
     - input
     - 10 uA reference current sunk by the bias diode, fed from a current source tied to vdd
   * - pd
     - input
     - power-down, active high, a static logic level
   * - trim1, trim0
     - input
     - bias trim, static logic levels; code 01 is nominal
   * - gain2
     - input
     - gain select, a static logic level: low for gain -1, high for gain -2

kenab_core brings out the inverting input (inn) and the feedback node (sum) as two pins so that a testbench can break the loop between them. kenab, the cell that a chip places, is drawn around kenab_core with the two joined by a short wire, and is checked by DRC and LVS as a cell of its own.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - condition
     - min
     - typ
     - max
     - unit
   * - supply voltage vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - temperature
     - -40
     - 27
     - 95
     - C
   * - vcm
     -
     - vdd/2
     -
     - V
   * - reference current into ibias
     -
     - 10
     -
     - uA
   * - source resistance at in
     -
     - 1
     -
     - kohm
   * - load capacitance at out
     -
     - 10
     -
     - pF
   * - output range, open-loop gain of at least 80 dB
     - 0.5
     -
     - vdd - 0.5
     - V

The five corners at which every figure below is simulated are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C), slow_hot (ss, 3.0 V, 95 C), fast_cold (ff, 3.6 V, -40 C) and fast_hot (ff, 3.6 V, 95 C). At the slow corners the resistors and capacitors are at their worst-case corner (wcs), at the fast ones at their best case (bcs). The testbenches feed the input through 1 kohm from a source with 1 ns edges, hold vcm at vdd/2 through 1 kohm and load out with an ideal 10 pF capacitor.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the five corners, and typical is tt. The specification column gives the limit that the sign-off holds the figure to, at every corner unless it names one.

.. electrical characteristics, typed out by doc/datasheet_table.py

.. list-table:: Electrical characteristics on the extracted core, signoff run signoff/kenab.toml in the CI run of 2026-12-26 (.ci/run on a clean clone of this revision); the idle testbench from signoff sim signoff/kenab.toml idle --samples 0 at the five corners, 2026-12-26
   :header-rows: 1
   :widths: 24 24 8 8 8 16 7 13

   * - parameter
     - condition
     - min
     - typ
     - max
     - gain -2: min, typ, max
     - unit
     - specification
   * - Open-loop DC gain
     - out at 0.5 V
     - 97.6
     - 99.3
     - 101.7
     - 97.8, 99.5, 101.9
     - dB
     - 80 min
   * - Open-loop DC gain
     - out at vdd/2
     - 100.3
     - 102.1
     - 103.9
     - 100.3, 102.1, 103.9
     - dB
     -
   * - Open-loop DC gain
     - out at vdd - 0.5 V
     - 97.7
     - 101.6
     - 102.4
     - 97.7, 101.4, 102.4
     - dB
     - 80 min
   * - Unity-gain frequency
     - open loop, out at vdd/2
     - 52.5
     - 71.2
     - 94.4
     - 52.5, 71.3, 94.5
     - MHz
     - 30 min
   * - Phase margin
     - out at 0.5 V
     - 64.1
     - 68.6
     - 72.1
     - 72.1, 75.9, 79.0
     - deg
     - 55 min
   * - Phase margin
     - out at vdd/2
     - 65.1
     - 69.6
     - 73.1
     - 72.9, 76.6, 79.8
     - deg
     -
   * - Phase margin
     - out at vdd - 0.5 V
     - 66.7
     - 71.0
     - 74.4
     - 74.0, 77.6, 80.7
     - deg
     - 55 min
   * - Loop crossover
     - out at vdd/2
     - 24.2
     - 31.8
     - 41.3
     - 16.6, 21.8, 28.5
     - MHz
     -
   * - Input noise density, amplifier
     - 100 kHz, loop broken, .noise
     - 16.9
     - 20.6
     - 24.7
     - 16.9, 20.6, 24.7
     - nV/rtHz
     - 30 max (stretch)
   * - Input noise density, driver
     - 100 kHz at the in pin, closed loop, .noise
     - 35.6
     - 43.7
     - 52.7
     - 25.3, 31.2, 37.7
     - nV/rtHz
     -
   * - Input noise density, driver
     - share of the testbench's 1 kohm sources
     - 7.5
     - 8.6
     - 9.6
     - 5.8, 6.6, 7.4
     - nV/rtHz
     -
   * - Gain, out over the in pin
     - 2 Vpp, 200 kHz
     - 0.99996
     - 0.99997
     - 0.99998
     - 1.99982, 1.99988, 1.99992
     -
     - 0.99 to 1.01 (gain -1), 1.98 to 2.02 (gain -2)
   * - THD
     - 2 Vpp, 200 kHz
     - -101.8
     - -99.9
     - -96.9
     - -100.0, -98.0, -94.5
     - dBc
     - -66 max
   * - Second harmonic
     - 2 Vpp, 200 kHz
     - -102.2
     - -100.6
     - -99.5
     - -100.6, -98.9, -97.8
     - dBc
     -
   * - Third harmonic
     - 2 Vpp, 200 kHz
     - -112.7
     - -108.7
     - -101.1
     - -109.6, -105.5, -97.9
     - dBc
     -
   * - Supply current
     - 2 Vpp, 200 kHz
     - 812
     - 901
     - 1016
     - 811, 900, 1014
     - uA
     -
   * - Settling to 1 mV
     - out 1.15 V to 2.15 V
     - 31.3
     - 39.5
     - 49.4
     - 39.7, 51.6, 66.3
     - ns
     - 150 max
   * - Settling to 1 mV
     - out 2.15 V to 1.15 V
     - 37.1
     - 45.9
     - 58.6
     - 42.2, 56.5, 75.4
     - ns
     -
   * - Slew rate, rising
     - 20 % to 80 % of the 1 V step
     - 40.2
     - 45.1
     - 50.6
     - 36.4, 42.4, 49.1
     - V/us
     -
   * - Slew rate, falling
     - 80 % to 20 % of the 1 V step
     - 26.5
     - 32.6
     - 39.7
     - 24.6, 31.2, 38.8
     - V/us
     -
   * - Overshoot, rising
     - past 2.15 V after the rising edge
     - 0.00
     - 0.00
     - 0.00
     - 0.00, 0.00, 0.00
     - mV
     -
   * - Overshoot, falling
     - past 1.15 V after the falling edge
     - 0.00
     - 0.00
     - 8.62
     - 0.00, 0.00, 0.00
     - mV
     - 10 max (own row)
   * - Supply current at rest
     - code 01, reference included
     - 806
     - 895
     - 1008
     - not run
     - uA
     - 1200 max at tt
   * - Supply current at rest
     - code 00
     - 627
     - 701
     - 799
     - not run
     - uA
     -
   * - Supply current at rest
     - code 10
     - 983
     - 1086
     - 1210
     - not run
     - uA
     -
   * - Supply current at rest
     - code 11
     - 1158
     - 1273
     - 1408
     - not run
     - uA
     -
   * - Supply current in power-down
     - pd high, reference included
     - 10.00
     - 10.00
     - 10.01
     - not run
     - uA
     -
   * - Start-up time
     - supply ramp of 1 us, from 90 %
     - 0.106
     - 0.107
     - 0.109
     - not run
     - us
     - 10 max
   * - Wake-up time
     - from pd's falling edge
     - 0.198
     - 0.220
     - 0.240
     - not run
     - us
     -
   * - Model settling against transistors
     - 1 V step, 0.1 %, rising
     - 0.0
     - 1.1
     - 10.9
     - not run
     - %
     - 15 max (own row beyond tt)
   * - Model settling against transistors
     - 1 V step, 0.1 %, falling
     - 1.6
     - 1.6
     - 13.3
     - not run
     - %
     - 15 max (own row)
   * - Phase margin of the model's loop
     - fitted poles, zero and doublet
     - 63.3
     - 68.7
     - 73.7
     - not run
     - deg
     - 55 min
   * - Input offset, sigma
     - tt, untrimmed, sigma of 30 samples
     -
     - 2.15
     -
     - not run
     - mV
     - 3 max (stretch)

.. end of the electrical characteristics

Typical performance curves
--------------------------

The plots are drawn by doc/plots.tcl (``make plots``) from runs on the extracted core at tt, and each one names its run under its title.

.. image:: plots/open_loop.png
   :width: 80 %

Open-loop gain and phase with the output held at 0.5 V, vdd/2 and vdd - 0.5 V by the loop testbench's 1 GH break, loaded by the feedback network and 10 pF.

.. image:: plots/step.png
   :width: 80 %

The 1 V output step from 1.15 V to 2.15 V, transistors and model, with the 1 mV band about the end level.

.. image:: plots/thd.png
   :width: 80 %

THD at 2 Vpp against frequency. The line is the model's sweep at tt (``make thd-sweep``), and the markers are the transistors at tt and slow_hot (``make thd-points``). At tt the model lies within 1.3 dB of the transistors at 200 kHz, 1 MHz and 2 MHz, and within 4.3 dB at slow_hot (doc/thd_points.rst, ``make thd-compare`` of 2026-12-26).

.. image:: plots/supply.png
   :width: 80 %

Supply current at rest, the 10 uA reference included, against the trim code at three supplies.

.. image:: plots/offset.png
   :width: 80 %

Untrimmed input offset of the 30 fixed-seed mismatch samples at tt.

.. image:: kenab_core_layout.png
   :width: 60 %

The drawn core, 22558 um2, in eight rows from the Miller capacitors at the bottom to the bias generator at the top, with the feedback chain, the tap switches and the input pair in the middle rows beside the metal4 spines on the right (doc/layout.rst).

Bias trim and power-down
------------------------

The trim pins scale the master bias current to (3 + code)/4 of its nominal value, so the first stage, the class-AB chains and the quiescent current of the output pair follow the code together. Code 01 is nominal. At tt the quiescent current stays under 1.2 mA at codes 00, 01 and 10, and at code 11 the driver draws more (see the table and the supply plot). Every row of the loop, step and drive testbenches still holds at codes 00 and 11 at slow_hot, fast_cold and fast_hot (the README's section on bias trim names the run). The pins are static and must not move while the driver converts.

When pd is high, the bias generator pulls ibias and vbn to vss and vbp and vbpc to vdd, and clamps pull the output gates off, so the output floats and the supply current falls to the 10 uA reference and leakage. The reference keeps its path to vss through the pulled-down ibias node, so that the current source that feeds it does not rise to the supply.

Driving the sampling capacitor
------------------------------

The driver is specified with an ideal 10 pF capacitor on out, which stands for the sampling capacitor at the end of its acquisition. A 1 V step at the output settles to 1 mV within the settling time of the table, well inside 150 ns at every corner. A larger step slews for longer, by about 20 ns to 25 ns for each further volt on the rising edge and 25 ns to 38 ns on the falling edge at the slew rates of the table at gain -1, and 20 ns to 27 ns and 26 ns to 41 ns at gain -2. Steps larger than 1 V were not simulated. The charge that the converter's sampling switch takes at the start of acquisition, and the switch's own resistance, were not simulated, and a chip must check them with its converter. At code 01 the driver draws at most 1.50 mA from the supply while a 1 V step slews (fast_cold, schematic), and vdd, vss and out are drawn for that current (doc/layout.rst). At code 11 it draws more than that while the step slews. A higher trim code, a larger step or a load that asks for more current needs its wiring checked.

Each gain is set by a ratio of the chain's twelve equal rppd units, drawn interleaved between dummy units, so its accuracy follows their matching and not their absolute value: 10 kohm from in to tap_a and 10 kohm on to out at gain -1, 6.67 kohm and 13.33 kohm at gain -2. The 1 kohm source of the testbenches and the input resistance divide, so a source swing of 1.1 times the output swing gives gain -1 and 0.575 times gives gain -2, and the gain from the in pin to out is the one in the table. At gain -2 the loop's feedback factor falls from 0.52 to 0.37, so its crossover falls and its phase margin rises.

Noise
-----

The table gives two noise densities at 100 kHz, both from .noise of the loop testbench. The amplifier's figure (noise_nv) is the noise of kenab_core with the loop broken between sum and inn by 1 GH, referred to inn, so it holds the transistors and the Miller network but none of the feedback chain. The driver's figure (noise_in_nv) is the output noise of the closed driver at mid-supply divided by its gain from the in pin, so it holds the chain's units between in, the tap and out, the closed tap switch, the amplifier through the loop's noise gain, and the testbench's two 1 kohm resistors in series with in and vcm, whose share is given on the next line of the table. At gain -1 the driver's figure is about twice the amplifier's, because the amplifier's noise reaches the output through a noise gain of about 1.9 and the chain adds the thermal noise of its 20 kohm. At gain -2 it is lower referred to the in pin, because the signal gain doubles while the noise gain rises only to about 2.7.

Behavioural model
-----------------

model/kenab.sv is a real-number, timed SystemVerilog model of the driver for system simulation in Icarus (doc/model.rst). Its parameters are fitted to the drawn core at each corner by the model command bench of the sign-off, and its 0.1 % settling time of the 1 V step is held to within 15 % of the extracted transistors' on both edges at every locked corner. In the CI run of 2026-12-26 it agrees within 1.1 % on the rising edge and 1.6 % on the falling edge at tt, within 4.4 % on both at the slow corners, and within 10.9 % and 13.3 % at the fast corners, where the transistors recover from the slew in large signal, which the model does not carry. Its output stage's level terms and its input stage's knee give it second and third harmonics, and its THD lies within 1.3 dB of the extracted transistors' at 200 kHz, 1 MHz and 2 MHz at tt and within 4.3 dB at slow_hot (``make thd-compare`` of 2026-12-26, doc/thd_points.rst).
