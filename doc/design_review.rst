Design review
=============

The plan of Kenab was reviewed before any design work by reviewers who had no part in it and were given only the specification and the plan. They worked concrete cases through it by hand, and each finding below names the case that fails. The plan was fixed before the first cut was drawn, and R1 to R7 come from that review. The first cut was then reviewed by simulation of its schematic at the five locked corners, at mismatch samples and at crossings outside the locked corners, which gave R8 to R15. This table keeps each finding with its fix and the test or run that now covers it.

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
     - phase_margin_low and phase_margin_high at every corner: 66.9 deg worst (fast_cold) and 69.8 deg worst (fast_hot) on the first cut's schematic (run 1), and 61.6 deg (fast_cold) and 64.4 deg (fast_hot) on the extracted core (run 13).
   * - R3
     - Loop testbench at slow_hot. The unity-gain frequency is the abs(A) = 1 crossing, which the output pole pulls below gm1/(2 pi Cm).
     - blocks the row with 1 um output devices
     - Output pair at 600 uA and minimum length, Cm 1.8 pF, tail 90 uA.
     - unity_gain_frequency: 50.1 MHz at slow_hot against 30 MHz on the first cut's schematic (run 1), and 49.0 MHz at slow_hot on the extracted core (run 13).
   * - R4
     - Drive testbench at slow_hot, 3.0 V. The budget used the wrong load current (the output drives Rf alone, 100 uA to 111 uA peak) and the loop gain at 200 kHz instead of 600 kHz.
     - costs margin on the main figure
     - Budget corrected, output PMOS sized for a saturation voltage under 0.3 V at 700 uA, THD run at slow_hot in the first cut. The early block run of kenab_ab alone was dropped under R12.
     - The drive testbench, with every block real, at each locked corner (run 2): THD -99.3 dBc at tt, -99.2 dBc at slow_cold, -96.3 dBc at slow_hot, -101.5 dBc at fast_cold and -98.4 dBc at fast_hot, against -66 dBc. On the extracted core the worst is -96.8 dBc at slow_hot (run 13), and at the crossings -97.2 dBc at fast_hot_low (doc/crossings.rst).
   * - R5
     - Offset at typical. The headroom fixes gm/Id of the folding sources and mirror, and a mirror large enough for 1.8 mV puts a pole near 66 MHz.
     - costs binding margin or the stretch figure
     - Mirror capped at 40 um2 a device, offset budgeted at 2.2 mV to 2.5 mV.
     - The offset stretch row over 30 fixed-seed samples: 2.84 mV sigma at typical against 3 mV (run 1). The first cut, with a 30 um2 pair and the mirror at l = 0.8 um, read 3.72 mV. The pair was raised to 64 um2 and the mirror length to 1 um at 40 um2, which puts the mirror's gm/Id at 9.7.
   * - R6
     - Wake testbench at slow_cold with the driver held in power-down. The output follows the input through Rin and Rf and looks settled.
     - measurement wrong on a binding row
     - Settled means within 1 mV of the end value and within 20 mV of the level that vcm, the input and the resistor ratio give, with the end supply current above 200 uA. Otherwise the measure fails. The testbench runs 22 us, over twice the limit, and times start-up from 90 % of the run's own supply (R11).
     - The wake testbench with pd held high at slow_cold (run 3): the output ends at 0.950 V against 2.000 V, the supply current at 10.0 uA, both measures find nothing and the startup row is not measured, so it fails.
   * - R7
     - Any testbench that asserts pd. Without a path the ideal 10 uA reference drives ibias to tens of volts.
     - measurement wrong, and can fail the start-up run
     - pd pulls ibias to vss through a switch, ibias is fed through its own 0 V source, and power-down current is stated as the reference plus leakage.
     - The wake testbench's pd pulse at every corner converges and wakes within 0.12 us to 0.15 us (run 1). The idle testbench at typical reads 10.0 uA in power-down, the reference and 0.3 nA more.
   * - R8
     - Output at 0.5 V at ff, 95 C, 3.0 V and 3.6 V. The PMOS cascode of the folded output branch kept 56 mV over its saturation voltage, and went into triode (-11 mV and -17 mV) with the output sinking 1 mA, because gate_p then rises to 0.55 V below vdd. The mirror-branch cascode kept 42 mV, and the NMOS mirror bottoms 92 mV at ss, -40 C, 3.0 V.
     - the first row to break after layout
     - The vbp family at a third of its current density (folding sources 330 um), PMOS cascodes at 160 um with the triode M17 at 4 um, output PMOS at 240 um, NMOS cascodes at 40 um with the triode M16 at 1.7 um. doc/notes/fold-cascode-headroom.md gives the reasons.
     - The headroom testbench prints vds - vdss of every signal-path device at 0.5 V and vdd - 0.5 V, idle and sinking 1 mA. doc/headroom.rst holds the table at ss, -40 C, 3.0 V, ff, 95 C, 3.6 V and ff, 95 C, 3.0 V, with 109 mV least (run 8). The project's own row headroom holds at least 100 mV at 3.0 V and 3.6 V at every locked corner.
   * - R9
     - Loop testbench at fast_cold after layout. Each 100 fF of wiring on sum costs about 5 deg of phase margin, and sum has the least margin at fast_cold, so a sum node routed across the core could take phase_margin_low under 55 deg.
     - the first binding row to break after layout
     - In layout/kenab_core.tcl the sum ends of Rin5 and Rf1 are adjacent at the top of the feedback array, below the input pair, and are joined by a short metal1 strap that carries the sum label; inn rises from the pair's gate bars to the pair rows' own channels and a short spine. doc/layout.rst describes the floorplan.
     - The extracted netlist of ``signoff run signoff/kenab_core.toml`` (run 9) holds 1.0 fF of wiring on sum and 27.4 fF on inn. The loop testbench reads phase_margin_low 61.6 deg at fast_cold on the extracted core (run 10) against 65.1 deg on the schematic (run 11).
   * - R10
     - Drive, idle and offset with pd held high. The THD, quiescent-current and offset rows each passed a powered-down driver, and only the gain rows failed it. The gain was a magnitude, so a non-inverting output passed the gain rows as well.
     - measurement wrong on binding rows
     - The THD measurement gives the signed gain, positive for an inverting output. The drive testbench writes no record for it unless the mean output is within 20 mV of its ideal level and the supply current is above 200 uA. Idle and offset print their figures only if the supply current is above 200 uA and the output's change after an input step at the end of the run is within 20 mV of the ideal change, which a sample's own offset does not move; idle also holds the rest level within 50 mV of its ideal. (Idle first held both levels to 20 mV, which failed a live mismatch sample at slow_cold whose offset moved the output 21.6 mV; run 12.) Each of the three has a pd_hold parameter.
     - With pd held high at tt (run 4), drive reads 10.0 uA and a mean output of 1.650 V, writes no record, and its thd, function_typical and function rows are not measured. Idle reads 10.0 uA and ends at 1.100 V against 2.150 V, prints no idd_ua, and quiescent_current is not measured. Offset reads 10.0 uA in each of its 30 samples, its output moves by -0.550 V against +0.500 V, it prints no vos_mv, and the offset row is not measured. With the non-inverting driver of tests/patches/noninverting_driver.patch (run 5), drive reads a gain of -1.0000 and misses both gain rows, and idle and offset print nothing. The tests gain-4 and gain-5 of tests/thd.test hold the sign of the gain. The model command bench, whose three decks hold pd low with no parameter of their own, was run with pd tied to vdd in a copy of the project (run 15). Its step deck reports that both steps missed their end level, and the bench stops with no figure, so model_agreement and model_phase_margin are not measured. On that run's records the open-loop fit finds no point with a gain of 100, and the settling measurement refuses a step that falls from 2.2 V to 1.10 V where a rising one was asked.
   * - R11
     - Wake testbench at 3.0 V and 3.6 V. Start-up was timed from a fixed 2.97 V, which is 90 % of 3.3 V only.
     - wrong figure on a binding row
     - Start-up is timed from 90 % of the end value of the run's own supply.
     - startup at every corner. The figure is 0.107 us at tt, 0.106 us at slow_cold and 0.108 us at fast_hot (run 6), where the fixed level gave 0.016 us at slow_cold and 0.183 us at fast_hot.
   * - R12
     - benches/blocks/ab_hd3.sp, the open-loop HD3 of kenab_ab behind R4. Ideal sources stood in for kenab_fold, transconductance servos sat on the output gates, and kenab_comp was left out, so the gates lacked their Miller load.
     - a covering figure that the specification does not accept
     - The block testbench was dropped, and R4 rests on the drive testbench at every corner, and at the crossings once they are run. benches/blocks/passives.sp drives kenab_fb and kenab_comp alone, each from sources on its own pins, and benches/blocks/supply.sp has sources only on the driver's pins, through the same fixture as the other testbenches, so neither puts an ideal element inside or between blocks.
     - The drive runs of R4 (run 2). benches/blocks/bias.sp, which loaded the bias generator with single devices on ideal sources, was removed. The headroom testbench (benches/headroom.sp) on the whole driver now prints the saturation margins, the master current and the ibias level in its place.
   * - R13
     - A copy of the THD measurement that ignores harmonics 5 to 10 passed every test, and no case put energy into harmonics 4 and 6 to 10.
     - the main figure's measurement can lose harmonics unseen
     - The measurement returns the level of each harmonic. tests/cases/all_harmonics.txt puts a different level on each harmonic from 2 to 10, from -60 dBc down to -92 dBc. The test harmonics-6 checks each level to 0.01 dB and harmonics-7 the THD to 0.001 dB.
     - tests/patches/thd_harmonics_5_to_10.patch, a deliberate test bug, applied to a copy of the project (run 7): harmonics-6 fails with harmonics 5 to 10 at -400 dB, harmonics-7 fails with -58.18 dBc against -57.89 dBc, and the other 31 tests pass. The patch is never applied to the product.
   * - R14
     - Drive at 2 MHz. THD rises to -73.3 dBc at tt and -69.8 dBc at slow_hot, mostly third harmonic from the input stage's limited transconductance, so a model with only a cubic output term reads optimistic there.
     - none for the rows; it decides whether the model's THD sweep to 2 MHz is true
     - The model carries the input stage's slew as a tanh limit on the rate of its dominant pole, beside its cubic term.
     - The model's THD sweep at tt and slow_hot with the extracted transistors at 200 kHz, 1 MHz and 2 MHz beside it (run 14, doc/thd_points.rst). With the slew term the model reads 3.5 dB to 4.3 dB pessimistic at 2 MHz and within 1.4 dB at 1 MHz. Below 1 MHz it reads optimistic, by 29 dB to 30 dB at 200 kHz, because it carries no second harmonic (doc/model.rst).
   * - R15
     - A sampled run of a testbench with several copies of the driver draws a different die for each copy, so a sampled loop testbench would split Tian's two injections over two dies.
     - a sampled stability figure would be wrong
     - A sampled stability run uses one copy a draw, or fixed draws written into both copies.
     - Nothing samples the loop testbench. The two sampled rows (offset and quiescent_current_mismatch) run the offset and idle testbenches, each with one driver.

Runs
----

1. ``signoff run signoff/kenab.toml``, schematic, all five locked corners, 2026-12-25. The per-corner figures are in build/signoff/kenab/spec after the run.
2. ``signoff sim signoff/kenab.toml drive --corner CORNER`` at each of the five locked corners, schematic, 2026-12-25.
3. ``signoff sim signoff/kenab.toml wake --corner slow_cold --at pd_hold=1``, schematic, 2026-12-25.
4. ``signoff sim signoff/kenab.toml BENCH --corner tt --at pd_hold=1`` for drive, idle and offset (offset with its 30 samples), schematic, 2026-12-25.
5. The same three testbenches at tt in a copy of the project with tests/patches/noninverting_driver.patch applied by ``patch -p1``, schematic, 2026-12-25.
6. ``signoff sim signoff/kenab.toml wake --corner CORNER`` at tt, slow_cold and fast_hot, schematic, 2026-12-25. The fixed-level figures come from the previous wake testbench at the same two corners.
7. ``copy=$(mktemp -d); git archive HEAD | tar -x -C $copy; patch -d $copy -p1 < tests/patches/thd_harmonics_5_to_10.patch; tclsh $copy/tests/all.tcl``, 2026-12-25.
8. ``signoff sim signoff/kenab.toml headroom --corner slow_cold``, the same at fast_hot, and ``--corner fast_hot --at vdd=3.0``, schematic, 2026-12-25. The table in doc/headroom.rst has since been made again from ``signoff sim signoff/kenab_headroom.toml headroom`` at slow_cold and fast_hot, after the class-AB loops were given equal finger widths, with the same least margin, 109 mV.
9. ``signoff run signoff/kenab_core.toml``, extracted layout, tt, slow_hot and fast_cold, 2026-12-25: SIGNOFF PASS. The wiring capacitances are the sums of the Cw capacitors on sum and inn in build/signoff/kenab_core/netlists/kenab_core.spice.
10. ``signoff sim signoff/kenab.toml loop --corner fast_cold``, extracted layout, 2026-12-25.
11. ``make results-schematic``, every testbench at the five locked corners on the schematic of kenab_core, 2026-12-25.
12. ``signoff sim signoff/kenab.toml idle --corner slow_cold --schematic``, 2026-12-25, before and after the idle testbench's guard was changed; then ``signoff sim signoff/kenab.toml idle --corner tt --at pd_hold=1 --samples 0`` on the extracted layout, which prints no idd_ua, so quiescent_current is not measured.
13. ``signoff run signoff/kenab.toml`` in the CI run of 2026-12-25 (.ci/run on a clean clone), extracted layout, all five locked corners.
14. ``make thd-sweep``, ``make thd-points`` and ``make thd-compare``, extracted layout and model, tt and slow_hot, 2026-12-25.
15. ``signoff sim signoff/kenab.toml model --corner tt`` in a copy of the project whose vpd sources in benches/fixture.spice, benches/model_dc.sp and benches/step.sp were set to vdd, extracted layout, 2026-12-25; then fit::open_loop and settle::measure on the records it left.

Design failures met in the first cut are kept in doc/notes.
