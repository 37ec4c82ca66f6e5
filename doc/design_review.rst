Design review
=============

The plan of Kenab was reviewed before any design work by reviewers who had no part in it and were given only the specification and the plan. They worked concrete cases through it by hand, and each finding below names the case that fails. The plan was fixed before the first cut was drawn. This table keeps each finding with its fix and the test or run that now covers it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 24 12 26 32

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Loop testbench, both phase-margin rows, every corner. Breaking the loop between sum and inn with 1 GH and an ideal source removed the input gate's load from sum, so the margin read high.
     - measurement wrong on binding rows
     - Phase margin by Tian's double injection at the sum-inn cut, with sum joined to inn. The 1 GH break is kept for open-loop gain, unity-gain frequency and noise.
     - The loop testbench prints both figures at mid-supply at every corner. At typical Tian gives 71.9 deg and the 1 GH break 79.7 deg, so the break reads 7.9 deg high (run 1).
   * - R2
     - Typical and fast_cold. The phase budget left out the nulling resistors' own poles and the output devices' gate capacitance, and was 7 deg to 10 deg optimistic.
     - blocks both phase-margin rows with 1 um output devices
     - Output pair at minimum length, Rz near 2 kohm a half, every term in the phase budget.
     - phase_margin_low and phase_margin_high at every corner: 66.9 deg worst (fast_cold) and 69.8 deg worst (fast_hot) (run 1).
   * - R3
     - Loop testbench at slow_hot. The unity-gain frequency is the abs(A) = 1 crossing, which the output pole pulls below gm1/(2 pi Cm).
     - blocks the row with 1 um output devices
     - Output pair at 600 uA and minimum length, Cm 1.8 pF, tail 90 uA.
     - unity_gain_frequency: 50.1 MHz at slow_hot against 30 MHz (run 1).
   * - R4
     - Drive testbench at slow_hot, 3.0 V. The budget used the wrong load current (the output drives Rf alone, 100 uA to 111 uA peak) and the loop gain at 200 kHz instead of 600 kHz.
     - costs margin on the main figure
     - Budget corrected, output PMOS sized for a saturation voltage under 0.3 V at 700 uA, an early block run of kenab_ab, THD run at slow_hot in the first cut.
     - kenab_ab alone (benches/blocks/ab_hd3.sp, ss, 95 C, 3.0 V, 1 V peak into 8.93 kohm and 10 pF, 112 uA peak): open-loop HD3 -72.6 dBc against -45 dBc planned, and THD -65.0 dBc, mostly second harmonic (run 2). Closed loop at slow_hot: THD -96.3 dBc against -66 dBc (run 1).
   * - R5
     - Offset at typical. The headroom fixes gm/Id of the folding sources and mirror, and a mirror large enough for 1.8 mV puts a pole near 66 MHz.
     - costs binding margin or the stretch figure
     - Mirror capped at 40 um2 a device, offset budgeted at 2.2 mV to 2.5 mV.
     - The offset stretch row over 30 fixed-seed samples: 2.84 mV sigma at typical against 3 mV (run 1). The first cut, with a 30 um2 pair and the mirror at l = 0.8 um, read 3.72 mV. The pair was raised to 64 um2 and the mirror length to 1 um at 40 um2, which puts the mirror's gm/Id at 9.7.
   * - R6
     - Wake testbench at slow_cold with the driver held in power-down. The output follows the input through Rin and Rf and looks settled.
     - measurement wrong on a binding row
     - Settled means within 1 mV of the end value and within 20 mV of the level that vcm, the input and the resistor ratio give, with the end supply current above 200 uA. Otherwise the measure fails. The testbench runs 22 us, over twice the limit, and times start-up from vdd at 90 %.
     - The wake testbench with pd held high at slow_cold (run 3): the output ends at 0.950 V against 2.000 V, the supply current at 10.0 uA, both measures find nothing and the startup row is not measured, so it fails.
   * - R7
     - Any testbench that asserts pd. Without a path the ideal 10 uA reference drives ibias to tens of volts.
     - measurement wrong, and can fail the start-up run
     - pd pulls ibias to vss through a switch, ibias is fed through its own 0 V source, and power-down current is stated as the reference plus leakage.
     - The wake testbench's pd pulse at every corner converges and wakes within 0.12 us to 0.15 us (run 1). The idle testbench at typical reads 10.0 uA in power-down, the reference and 0.3 nA more.

Runs
----

1. ``signoff run signoff/kenab.toml``, schematic, all five locked corners, 2026-12-25. The per-corner figures are in build/signoff/kenab/spec after the run.
2. ``make blocks``, the block testbench benches/blocks/ab_hd3.sp with meas/thd.tcl, schematic of kenab_ab and kenab_bias. A proportional servo of 2 uA/V holds the output at mid-supply. Its loop gain at 600 kHz is about 0.17, so it lowers the third harmonic by about 1.5 dB, and the open-loop figure is at most that much optimistic.
3. ``signoff sim signoff/kenab.toml wake --corner slow_cold --at pd_hold=1``, schematic.

Design failures met in the first cut are kept in doc/notes.
