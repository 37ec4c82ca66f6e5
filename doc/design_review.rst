Design review
=============

The plan of Kenab was reviewed before any design work by reviewers who had no part in it and were given only the specification and the plan. They worked concrete cases through it by hand, and each finding below names the case that fails. The plan was fixed before the first cut was drawn, and R1 to R7 come from that review. The first cut was then reviewed by simulation of its schematic at the five locked corners, at mismatch samples and at crossings outside the locked corners, which gave R8 to R15. The plan of the second gain setting and the fully differential version was reviewed by hand before either was designed (R16 to R19), and the signed-off release with its drawn core and model was reviewed by reading and by runs in copies (R20 to R30). The release with the second gain setting and kenab drawn was reviewed in the same way (R31 to R37 and R41), and the plan of the fully differential version once more (R38 to R40). This table keeps each finding with its fix and the test or run that now covers it. R17 to R19, R38, R39 and part of R40 concern the fully differential version, which is not built yet and stands in signoff/pending.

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
     - The vbp family at a third of its current density (folding sources 330 um), PMOS cascodes at 160 um with the triode M17 at 4 um, output PMOS at 240 um, NMOS cascodes at 40 um with the triode M16 at 1.8 um, and the branches of vbnc and vbpc fed half from the master current and half from an untrimmed copy of the reference, so that the margins hold at every trim code. doc/notes/fold-cascode-headroom.md gives the reasons.
     - The headroom testbench prints vds - vdss of every signal-path device at 0.5 V and vdd - 0.5 V, idle and sinking 1 mA. doc/headroom.rst holds the table at ss, -40 C, 3.0 V, ff, 95 C, 3.6 V and ff, 95 C, 3.0 V, with 111.4 mV least at code 01, and the note on cascode headroom at trim codes 00 and 11 gives 113.2 mV at code 00 and 109.0 mV at code 11 (schematic, 2026-12-25). The project's own row headroom holds at least 100 mV at 3.0 V and 3.6 V at every locked corner.
   * - R9
     - Loop testbench at fast_cold after layout. Each 100 fF of wiring on sum costs about 5 deg of phase margin, and sum has the least margin at fast_cold, so a sum node routed across the core could take phase_margin_low under 55 deg.
     - the first binding row to break after layout
     - In layout/kenab_core.tcl the sum ends of Rin5 and Rf1 are adjacent at the top of the feedback array, below the input pair, and are joined by a short metal1 strap that carries the sum label; inn rises from the pair's gate bars to the pair rows' own channels and a short spine. doc/layout.rst describes the floorplan.
     - The extracted netlist of ``signoff run signoff/kenab_core.toml`` (run 9) held 1.0 fF of wiring on sum and 27.4 fF on inn, and the loop testbench read phase_margin_low 61.6 deg at fast_cold on the extracted core (run 10) against 65.1 deg on the schematic (run 11). The core redrawn with the tap switches (R16, R23) holds 16.3 fF on sum, 7.9 fF on inn and about 15 fF on each tap (run 18), and phase_margin_low reads 59.4 deg at fast_cold (run 19) and 59.36 deg at its worst, fast_hot, in the CI run (run 29).
   * - R10
     - Drive, idle and offset with pd held high. The THD, quiescent-current and offset rows each passed a powered-down driver, and only the gain rows failed it. The gain was a magnitude, so a non-inverting output passed the gain rows as well.
     - measurement wrong on binding rows
     - The THD measurement gives the signed gain, positive for an inverting output. The drive testbench writes no record for it unless the mean output is within 20 mV of its ideal level and the supply current is above 200 uA. Idle and offset print their figures only if the supply current is above 200 uA and the output's change after an input step at the end of the run is within 20 mV of the ideal change, which a sample's own offset does not move; idle also holds the rest level within 50 mV of its ideal. (Idle first held both levels to 20 mV, which failed a live mismatch sample at slow_cold whose offset moved the output 21.6 mV; run 12.) Each of the three has a pd_hold parameter.
     - With pd held high at tt (run 4), drive reads 10.0 uA and a mean output of 1.650 V, writes no record, and its thd, function_typical and function rows are not measured. Idle reads 10.0 uA and ends at 1.100 V against 2.150 V, prints no idd_ua, and quiescent_current is not measured. Offset reads 10.0 uA in each of its 30 samples, its output moves by -0.550 V against +0.500 V, it prints no vos_mv, and the offset row is not measured. With the non-inverting driver of tests/patches/noninverting_driver.patch (run 5), drive reads a gain of -1.0000 and misses both gain rows, and idle and offset print nothing. The tests gain-4 and gain-5 of tests/thd.test hold the sign of the gain. The model command bench, whose three decks hold pd low with no parameter of their own, was run with pd tied to vdd in a copy of the project (run 15). Its step deck reports that both steps missed their end level, and the bench stops with no figure, so model_agreement and model_phase_margin are not measured. On that run's records the open-loop fit finds no point with a gain of 100, and the settling measurement refuses a step that falls from 2.2 V to 1.10 V where a rising one was asked. Repeated on this revision with pd tied to vdd in every deck of the model bench, model_slew.sp and model_small.sp included (run 30), ngspice reports a failure on the step deck, the bench exits 1, and neither model row is measured. The drive, idle, offset and wake testbenches keep their guards at gain -2 too: with pd held high at gain2_code = 1 they print no figure (``signoff sim signoff/kenab.toml BENCH --corner tt --schematic`` with gain2_code = 1 and pd held high, one testbench at a time, 2026-12-25).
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
     - The model's THD sweep at tt and slow_hot with the extracted transistors at 200 kHz, 1 MHz and 2 MHz beside it (run 14, doc/thd_points.rst). With the slew term the model read 3.5 dB to 4.3 dB pessimistic at 2 MHz and within 1.4 dB at 1 MHz. Made again with the model of R24 and R25 on the redrawn core (run 31), it reads 4.3 dB to 6.0 dB pessimistic at 2 MHz, 0.7 dB to 5.0 dB pessimistic at 1 MHz, and 27.7 dB to 28.6 dB optimistic at 200 kHz, because it carries no second harmonic (doc/model.rst).
   * - R15
     - A sampled run of a testbench with several copies of the driver draws a different die for each copy, so a sampled loop testbench would split Tian's two injections over two dies.
     - a sampled stability figure would be wrong
     - A sampled stability run uses one copy a draw, or fixed draws written into both copies.
     - Nothing samples the loop testbench. The two sampled rows (offset and quiescent_current_mismatch) run the offset and idle testbenches, each with one driver.
   * - R16
     - Gain -1, out at 0.5 V, fast_cold, phase_margin_low. A tap switch sized for a few hundred ohms puts about 165 fF on the tap and on sum, about 8 deg at 5 deg per 100 fF.
     - breaks a signed-off binding row
     - The tap switches of kenab_gain are sized for capacitance, an sg13_hv NMOS of 4 um / 0.45 um and a PMOS of 4 um / 0.4 um a switch, because they carry only the input gate's charge and their resistance is outside the gain. The taps and the switch leaf stand beside the input pair. doc/notes/tap-switch-phase-margin.md splits the cost into the switch capacitance (1.8 deg) and its on-resistance (0.9 deg).
     - phase_margin_low at fast_cold: 62.4 deg on the schematic against 65.1 deg before the change (run 16), and 59.4 deg on the extracted core against 61.6 deg on the core drawn before the change (run 19), 2.2 deg, within the 3 deg allowed. At gain -2, phase_margin_gain2_low reads 70.8 deg on the schematic (run 16) and 68.6 deg on the extracted core (run 19). The extracted wiring is 14.9 fF on tap_a, 14.7 fF on tap_b and 16.3 fF on sum, against 1.0 fF on sum before the change (run 18). Every locked corner is judged in the CI run (run 29).
   * - R17
     - kenab_fd at slow_cold with the gate nodes starting at vdd. Sinks whose common-mode range cannot take the whole folding-source current leave both outputs at vss.
     - a dead driver that the start-up row cannot see
     - Planned: sinks with range over the whole folding-source current at slow_cold, and a wake testbench that takes the worse of a supply-ramp start and a start with the gate nodes held at vdd.
     - Not built yet. The fully differential driver stands in signoff/pending, and its startup row is locked with both starts.
   * - R18
     - kenab_fd at fast_cold. A common-mode loop at 0.4 gm1 crosses near 32 MHz against an error-load pole at 70 MHz to 100 MHz, and a break in the cmfb line reads its margin about 20 deg high.
     - a binding stability row unmet and mismeasured
     - Planned: common-mode transconductance under 0.25 gm1 by degeneration, Tian's method at the sense node, and the two common-mode rows with out_p at 0.5 V and vdd - 0.5 V.
     - Not built yet. cm_phase_margin_low and cm_phase_margin_high are locked in the fully differential version's limits.
   * - R19
     - kenab_fd at slow_hot, 3.0 V. A step of out_p from 1.15 V to 2.15 V with out_n the reverse fixes the common mode away from vcm, and 1 mV on the 2 V difference is twice as strict as the specification.
     - a locked row that physics fails
     - Each output steps 1 V in antiphase about vcm, and out_p - out_n settles within 2 mV.
     - Not built yet. The locked settling row of the fully differential version was changed before it landed.
   * - R20
     - An integrator joining sum to inn. Only kenab_core was drawn, and sum was a 0.16 um strap 42 um from the nearest inn metal, so no LVS or extraction saw the join.
     - the driver as a chip places it was not checked
     - layout/kenab_core.tcl draws kenab around kenab_core, with sum and inn on neighbouring tracks of one channel joined by a metal3 bridge 0.3 um by 0.95 um. kenab is the second cell of signoff/kenab_core.toml, checked by the kit's DRC and by LVS against build/netlist/kenab.spice.
     - signoff run signoff/kenab_core.toml: zero DRC errors and an LVS match for both cells (run 18). The joined node of kenab holds 24.188 fF against 16.331 fF and 7.855 fF on sum and inn of kenab_core, so the join adds 0.002 fF (run 21). A copy with 10 fF more on sum reads 0.61 deg less phase margin at fast_cold (run 20), so the join costs about 0.0001 deg.
   * - R21
     - Extracted capacitance of the pair's nodes. Tracks ordered by net name coupled fold_o 16.2 fF to the tail against 7.35 fF for fold_m, and the tail stood 38 um from the pair.
     - matching of the input stage's wiring
     - The channels of the two pair rows list the pair's nets in mirrored order, the tail stands beside each half of the pair in its own row, and the fold_m and fold_o spines stand on either side of the tail's.
     - Extracted, fold_m holds 167.4 fF and fold_o 172.0 fF, 2.8 % apart against 5 %, and the tail couples 7.5 fF to fold_m and 8.2 fF to fold_o (run 18, doc/layout.rst).
   * - R22
     - The kit's density deck on the drawn core failed every layer, and the cell had no fill exclusion, so chip fill could land unevenly on the matched devices.
     - matching after chip fill
     - The kit's fill exclusion (datatype 23) over the input pair with its tail, the feedback chain and the Miller capacitors, painted with the kit's Magic obstruction types: on Metal1 to TopMetal2 the whole area less the core's own wires there, and on Activ and GatPoly as the area less every device, tie strip and guard ring grown by 0.2 um, because Magic reads those two layers into the device plane and LVS would lose the devices under them (doc/notes/nofill-active-plane.md). The densities are recorded as the chip's to meet.
     - The kit's density deck on kenab_core (run 22): Activ 14.17 %, GatPoly 8.93 %, Metal1 5.40 %, Metal2 7.95 %, Metal3 9.91 %, Metal4 5.18 %, Metal5 5.98 %, TopMetal1 5.29 %, TopMetal2 0 %. The kit's fill generator on a copy placed no fill over the three areas, where before the Activ and GatPoly exclusion it placed up to 63 cells of each over an area (run 22). The same signoff verdict and 309 extracted devices before and after (run 18).
   * - R23
     - The layout was 40695 um2 with 35 % empty, on 10 um supply spines for 10 mA, and its 815-line script was a row packer and channel router.
     - area, and a script that caused R21
     - layout/kenab_core.tcl is a short script of explicit row coordinates and hand-ordered track lists, 396 lines with 46 lines of thin drawing helpers in layout/draw.tcl, with no packer or router. vdd, vss and out are 2 um wide for the 1.50 mA peak that the step testbench draws at fast_cold (doc/layout.rst).
     - kenab_core measures 22525 um2, held to at most 25000 um2 by a goal of signoff/kenab_core.toml (run 18), and 22558 um2 with the clamp and the new compensation (run 38).
   * - R24
     - The model's agreement was judged on the rising edge of the step its slew was fitted to, and the falling edge settled 10.1 % to 25.1 % apart.
     - the model's one judged figure partly fitted to itself
     - The slew rates come from the 20 % to 80 % slopes of a 1.5 V step (benches/model_slew.sp) that is not judged, and the model command bench prints the falling edge's agreement (settle_error_fall_pct) beside the rising edge's. doc/notes/model-slew-fit-edge.md.
     - The model command bench at the five corners on the schematic (run 23): rising 1.2 % to 2.5 %, falling 1.5 % to 28.9 %. On the extracted core at tt the rising edge reads 12.9 % against 15 % and the falling edge 30.9 % (run 23). The falling edge's transistors overshoot by 20 mV to 58 mV coming out of the slew, which no linear term carries (doc/model.rst).
   * - R25
     - slow_hot. The transistors' last millivolts decay with a time constant near 4 ns and the model's near 2.5 ns, also on a 0.1 V step.
     - the model's settling off typical
     - A doublet fitted at the run's corner to the tail of a 0.1 V transistor step (benches/model_small.sp), in the model, its phase margin and its sweep. doc/notes/model-small-step-tail.md.
     - At slow_hot on the schematic the small step went from 30.1 % and 28.9 % (rising, falling) to 0.9 % and 0.8 %, and the 1 V rising edge from 11.4 % to 2.4 % (run 23). At tt the small step reads up to 24 % apart, its tail 0.16 mV outside the 0.1 mV band near 20 ns (doc/model.rst). The tests doublet-1 and doublet-2 of tests/model.test hold the doublet's step and its fit.
   * - R26
     - A copy of the model without the zero, or with p2 halved, passed every model test, and a sweep test read a note cut at 100 characters.
     - the model's second pole and zero untested
     - tests/model.test checks a two-pole step's overshoot against its closed form (two-pole-1), a right-half-plane zero's initial undershoot and whole step (zero-1, zero-2), and the sweep test reads the reason from the logs.
     - tests/patches/model_p2_halved.patch, a deliberate test bug, fails two-pole-1, zero-1, zero-2 and doublet-2; tests/patches/model_zero_removed.patch fails zero-1, zero-2 and doublet-2 (run 24). Neither patch is applied to the product.
   * - R27
     - THD at 200 kHz, tt. The model's third harmonic came from its tanh slew, not its cubic term, and the model had no second harmonic while the transistors' rises 20 dB a decade.
     - the model page credited the wrong terms, and the model had no second harmonic
     - The model bends its integrator's state by the output stage's level terms, v = x1 + b2 x1^2 + b3 x1^3, inside the loop, with b2 and b3 fitted from the loop gain of the core at five output levels (benches/model_level.sp). The tanh gave way to a knee of its own order on each edge, fitted from output ramps at 4, 8 and 12 V/us (benches/model_ramp.sp). doc/model.rst states which term gives which harmonic. A term b2 i_out^2 was tried first in a copy and left out, because no DC run gave a usable b2, and a quadratic fit of the level terms and a knee fitted to the slew step were tried and replaced (doc/notes/model-distortion-terms.md, model-level-terms-fit.md, model-knee-from-slew-step.md).
     - ``make thd-compare`` against the extracted transistors (run 44, doc/thd_points.rst): the model's THD lies within 4.3 dB of the transistors' at 200 kHz, 1 MHz and 2 MHz at tt and slow_hot, against the 6 dB aimed at. The model with the level terms or the knee switched off at the same points (run 45, doc/model.rst). tests/distortion.test holds the level terms' and the knee's fits (level-1 to level-5, unbend-1, ramps-1, knee-1 to knee-3).
   * - R28
     - The offset explanation credited the folding sources with 0.45 times their mismatch and read the 30-sample sigma as exact.
     - a wrong explanation beside a stretch row
     - doc/notes/offset-first-cut.md and the README rewritten from runs: the folding sources' gm is 1.59 times the pair's, the kit's 3 nm length deviation drawn once an instance is worth 0.77 mV on the schematic and 0.24 mV on the extracted core, and a 30-sample sigma scatters by about a quarter.
     - 300 seeds on the schematic and on the extracted core (run 26): 2.18 mV and 1.98 mV, ten blocks of 30 seeds reading 1.62 mV to 2.82 mV and 1.40 mV to 2.22 mV. benches/blocks/offset_gm.sp in ``make blocks`` gives the transconductances and the length-deviation shares.
   * - R29
     - The loop testbench's 1 GH break leaves sum open at AC, so the noise figure is the amplifier's without the feedback network.
     - a figure read as the driver's that is not
     - The loop testbench prints noise_in_nv, .noise of the closed driver referred to its in pin at 100 kHz, which holds Rin, Rf, the tap switch, the amplifier through its noise gain and the testbench's 1 kohm sources, whose share it prints as noise_in_fixture_nv. noise_nv stays the amplifier's. The datasheet gives both.
     - At tt on the schematic (run 17): 44.1 nV/rtHz at gain -1 (8.6 of it the testbench's sources) and 31.5 nV/rtHz at gain -2, against 20.8 nV/rtHz for the amplifier; 35.96 to 53.1 nV/rtHz at gain -1 over the five corners. On the extracted core (run 29): 35.6 to 52.6 nV/rtHz at gain -1 (43.7 at tt) and 25.3 to 37.7 nV/rtHz at gain -2, against 16.9 to 24.7 nV/rtHz for the amplifier (the datasheet's table).
   * - R30
     - Over 400 seeds the supply current is 9.8 sigma from the 1200 uA a sample, so a starved output pair passes the sampled row.
     - a sampled row that cannot fail
     - A row of the project's own, quiescent_current_spread, holds sigma/mean of the supply current at rest over the same 30 samples to at most 0.05. The idle testbench prints the output pair's current (iout_ua) where it can probe the device, on the schematic with pair_probe=1. The extracted netlist holds one instance a finger under new names and no net that carries the pair's current alone, so there it prints a line saying so.
     - quiescent_current_spread: 0.0343 at tt on the schematic (run 28) and 0.0319 on the extracted core (run 29), against 0.05. The output pair carries 573.3 uA at tt, 501.9 uA to 628.3 uA over the 30 samples, sigma 27.5 uA (run 28).
   * - R31
     - The falling edge of the 1 V step. inn takes the whole tail while the mirror bottoms keep sinking their current, so the mirror branch starves, mirror_p falls from 2.53 V to 0.70 V at tt, and its recovery drives the output 38 mV past its low level at tt and 58 mV at fast_hot before it settles from below.
     - a large-signal defect on every falling edge that the settling rows do not judge, and the cause of the model's falling-edge error
     - A diode-connected sg13_hv NMOS of 8 um by 0.45 um in two fingers (clamp in kenab_fold) from vdd to mirror_p. Body effect keeps it off at rest (under 7 nA at every corner run at 2 um, so under about 28 nA at 8 um), and on the falling slew it holds mirror_p within about 0.5 V of its rest. 2 um sufficed on the schematic, but the 84 fF of mirror_p's wiring on the drawn core left 11.8 mV at fast_hot, and 8 um brings that to 8.6 mV. The step testbench prints overshoot_fall_mv and overshoot_rise_mv, and the project's own row falling_overshoot holds the first to at most 10 mV at every corner. The falling slew drops to about the rising slew's figure, the price of keeping the bottoms' current (doc/notes/mirror-branch-falling-slew.md).
     - falling_overshoot at every locked corner on the extracted core: 8.6 mV at most, at fast_hot (run 39), and 8.3 mV at most at the crossings (run 36). On the schematic without the clamp the overshoot is 10 mV or more at eleven of the thirteen corners and crossings, and with a 2 um clamp at most 2.31 mV (run 32). Over seeds 1 to 300 at tt the offset reads a mean of -0.013 mV and a sigma of 2.183 mV before the clamp and -0.014 mV and 2.183 mV with the 2 um clamp on the schematic (run 33), and 0.46 mV and 1.977 mV before and 0.07 mV and 1.926 mV with the 2 um clamp on the extracted core, where the layout was redrawn between the two (run 34).
   * - R32
     - The model page said that the rising edge agrees within 2.5 % at every locked corner, which held on the schematic alone. On the extracted core it read 12.9 % at tt and 17.1 % at fast_hot.
     - a false statement in a delivered document
     - doc/model.rst gives the model's figures for both edges at the five locked corners from the sign-off's run on the extracted core, typed out by doc/model_table.py (``make datasheet``), and no figure of the schematic. The rows model_agreement_corners and model_agreement_fall of the project's own hold the rising and the falling edge to 15 % at every locked corner.
     - The CI run (run 47): the rising edge within 10.9 % and the falling edge within 13.3 % at every locked corner, 1.1 % and 1.6 % at tt.
   * - R33
     - layout/kenab_core.tcl typed the fill-exclusion and EXTBlock markers and the whole kenab cell as binary GDS stream records, which no layout engineer could read or change.
     - maintainability of the one script each drawn core needs
     - kenab is drawn in Magic (getcell of kenab_core, the sum-inn bridge painted, its ports labelled), and the fill exclusion is painted in kenab_core with the kit's obstruction types after ``tech unlock``. Magic runs once for each cell, because a second GDS write in one session loses the rppd implant. Only EXTBlock, which the kit's Magic output does not write, is added by layout/extblock.py, a short KLayout step on the written GDS. The thin drawing helpers sit in layout/draw.tcl (doc/layout.rst, doc/notes/obstruction-types-locked.md).
     - signoff run signoff/kenab_core.toml: zero DRC errors and an LVS match for kenab_core and kenab, 312 devices extracted from each, and the area goal, 22558 um2 against 25000 um2 (run 38). The nine exclusion layers at datatype 23 over the four areas, read with KLayout (doc/layout.rst). No line of the script writes a GDS record.
   * - R34
     - .ci/run on a clean clone took 1632 s with nothing else running, 890 s of it in the faults stage, which waited on miller_half_area_model. That fault runs the model bench at five corners in turn, each at about 170 s with its transients one after another.
     - CI past its 30-minute aim once both drivers are in
     - benches/model.tcl starts its seven ngspice runs side by side, one thread each (``ngspice -b -o LOG``), and the step decks hold each level for 1 us in place of 2 us. ``make`` runs every testbench at tt in one signoff sim that shares the cores, with the headroom testbench beside it, and ``make test`` runs the tcltest files beside the rule script and the configurations' sign-off.
     - The model bench at tt took 210 s before and 60 s after, with the same settling figures (run 40), and 68 s with the ramp and level decks added (run 43). ``make`` on a clean clone took 268 s, against 780 s before (run 46). .ci/run on a clean clone took 1725 s (28.8 minutes) with nothing else running, 1018 s of it in the faults stage (run 47). miller_half_area_model took 256 s there, and the stage now waits on the two faults that the loop testbench catches, miller_half_area (1010 s) and cascode_gate_vbp (903 s), which the sign-off runs at the five corners in turn, 3.5 to 7 minutes a corner.
   * - R35
     - meas/fit.tcl carried its own least-squares solver (modified Gram-Schmidt with its own dot product and norm), while tcllib holds math::linearalgebra.
     - code to keep that a maintained library already carries
     - fit::solve scales each column to unit length and calls math::linearalgebra's leastSquaresSVD, and takes its singular check from determineSVD. .ci/run installs Debian's tcllib where tclsh cannot load the package, and fails with a message where it still cannot.
     - tests/fit.test unchanged, 45 of 45 passed (run 41 and the CI run, run 47).
   * - R36
     - slow_bcs_cold and slow_bcs_hot of the crossings, extracted. With the tap switch phase_margin_low fell to 56.7 deg, while the unity-gain frequency there was 52 MHz against 30 MHz.
     - a binding row with 3 % margin at a corner the ranges allow
     - Miller capacitors at 25.04 um square (1.05 times the area) and nulling resistors at 1 um by 9.5 um (near 2.5 kohm), chosen from seven trials on the schematic for 64.5 deg at every corner and crossing with the least cost in settling time (doc/notes/compensation-crossings.md). tests/faults/miller_half_area.patch now halves the new capacitors.
     - phase_margin_low and phase_margin_high at both gains at every locked corner (run 39) and at every crossing (run 36) on the extracted core, each at least 60.5 deg, the design's own target above the 55 deg of the rows: the least is 64.1 deg at fast_hot among the locked corners and 61.4 deg at slow_bcs_hot among the crossings, and the least unity-gain frequency 52.5 MHz (slow_hot) and 53.5 MHz (slow_bcs_hot). On the schematic the least margin is 65.1 deg at slow_bcs_hot and the least unity-gain frequency 54.3 MHz at slow_hot (run 35).
   * - R37
     - Trim code 00 at slow_cold and 3.0 V. The folding sources kept 93.5 mV over their saturation voltage against the project's own 100 mV row, which was judged at code 01 alone. Run at code 11 as well, the NMOS cascode of the output branch kept 65.1 mV at fast_hot and 3.0 V.
     - the project's own row unmet at pin settings that the datasheet allows
     - The branches of vbpc and vbnc are fed half from the master current and half from an untrimmed copy of the reference, so the cascode biases follow the trim about half as far as the signal path does, and M16 is 1.8 um. Moving vbpc alone, as first planned, failed code 01 at fast_hot before it met code 00, because the PMOS cascode of the output branch loses margin there (doc/notes/vbpc-trim-headroom.md).
     - The rows headroom_trim00 and headroom_trim11 of the project's own beside headroom, in signoff/kenab_headroom.toml at 3.0 V and 3.6 V at every locked corner and in benches/crossings.toml at every crossing. On the schematic the least margins are 111.4 mV at code 01, 113.2 mV at code 00 and 109.0 mV at code 11 (run 37).
   * - R40
     - .ci/run with both configurations, the sign-off configurations run one after another. kenab alone took 27.2 minutes, and kenab_fd's spec stage and a common-mode fault caught by the drive testbench at five corners in turn would add 16 to 31 minutes.
     - CI at 36 to 51 minutes
     - ``make signoff`` starts every configuration in signoff/ side by side, each printing to its own log, which is shown when it ends. The common-mode sign fault aimed at the loop testbench's rows and CI timed with both drivers come with kenab_fd.
     - The CI run with the three configurations of kenab side by side (run 47), 1725 s (28.8 minutes) on 8 cores, 75 s inside the aim. kenab_fd's configuration will add a spec stage and faults of its own beside them, and kenab's two faults of the loop testbench already take about 17 minutes, so CI with both drivers is not timed and stays open with the parts for kenab_fd, which are not built yet and stand in signoff/pending.
   * - R41
     - model_agreement at tt on the extracted core read 12.9 %, because the model's rising tail overshot by 1.3 mV where the transistors overshot by 0.24 mV.
     - the specification's model row 2.1 % from its limit on a 1 mV quantisation of the tail
     - On the core with the mirror_p clamp and the present compensation the rising tail at tt carries no extra millivolt. The model bench compares both tails of the 1 V step by their shape (settle::tail in meas/settle.tcl: peak, its time and rms of the difference over 30 ns, and each output's overshoot). At the fast corners the transistors' tail after the slew is a large-signal recovery of the mirror branch that no linear term of the model carries, and refits of the fit band, the doublet and the slew moved one corner closer only by moving another further away, so the fit was not changed for it (doc/notes/model-large-step-tail.md).
     - tests tail-1 to tail-4 of tests/settle.test. The tails at every locked corner with the fit unchanged (run 42) and in the CI run (run 47): at tt the largest difference is 0.92 mV on the rising edge and 9.86 mV on the falling edge.
   * - R42
     - Falling steps and code 11. The datasheet's slewing time held for rising edges only, its supply peak for code 01 only.
     - datasheet wrong
     - Both edges from the table, peak given at code 01.
     - Code 11 run in doc/layout.rst.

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

16. ``signoff sim signoff/kenab.toml loop --corner fast_cold --schematic``, at gain2_code 0 and 1, 2026-12-25; and copies of the schematic netlist with the tap switch replaced, at the same corner (doc/notes/tap-switch-phase-margin.md).
17. ``make results-schematic``, every testbench at the five locked corners on the schematic of kenab_core with the second gain setting, the gain -2 rows at gain2_code = 1, 2026-12-25.
18. ``signoff run signoff/kenab_core.toml``, extracted layout of kenab_core and kenab, tt, slow_hot and fast_cold, 2026-12-25: SIGNOFF PASS, before and after the Activ and GatPoly fill exclusion. The wiring capacitances are the sums of the Cw capacitors of its extracted netlists.
19. ``signoff sim signoff/kenab.toml loop --corner fast_cold --at gain2_code=0,1``, extracted layout, 2026-12-25.
20. The same in a copy of the project whose benches/fixture.spice adds a capacitor on sum of every Tian copy, ``--at cjoin=0,10f``, extracted layout, 2026-12-25.
21. ``signoff extract signoff/kenab_core.toml kenab kenab_core``, 2026-12-25.
22. The kit's density deck (run_drc.py --density_only) and fill generator (filler.py) on build/layout/kenab_core.gds, the latter on a copy with an EdgeSeal frame, 2026-12-25 (doc/layout.rst).
23. ``signoff sim signoff/kenab.toml model --corner CORNER --schematic`` at the five locked corners, and ``signoff sim signoff/kenab.toml model --corner tt`` on the extracted layout, 2026-12-25.
24. ``copy=$(mktemp -d); git archive HEAD | tar -x -C $copy; patch -d $copy -p1 < tests/patches/PATCH; tclsh $copy/tests/all.tcl`` for model_p2_halved.patch and model_zero_removed.patch, 2026-12-25.
25. model/thd_sweep.tcl at 200 kHz, 1 MHz and 2 MHz on parameter files of run 23 at tt and slow_hot with each distortion term switched off, and ``signoff sim benches/thd_points.toml drive --corner tt,tt_1mhz,tt_2mhz --schematic`` and the same at slow_hot, 2026-12-25.
26. ``signoff sim signoff/kenab.toml offset --corner tt --samples 300 -j 2``, with ``--schematic`` and on the extracted layout, 2026-12-25; ``make blocks`` for benches/blocks/offset_gm.sp.
27. ``make -j3 crossings``, the eight crossings of benches/crossings.toml at both gains, extracted layout (headroom: schematic), on the release with the second gain setting, 2026-12-25.
28. ``signoff sim signoff/kenab.toml idle --corner tt --schematic --samples 30 -j 2``, and ``--at pair_probe=1`` for the output pair's current, 2026-12-25.
29. ``signoff run signoff/kenab.toml`` in the CI run of 2026-12-25 (.ci/run on a clean clone of the release with the second gain setting), extracted layout, all five locked corners: SIGNOFF PASS, spec 21 of 21 and faults 5 of 5.
30. ``signoff sim signoff/kenab.toml model --corner tt`` in a copy of the project whose vpd sources in benches/fixture.spice, benches/step.sp, benches/model_dc.sp, benches/model_slew.sp and benches/model_small.sp were set to vdd, extracted layout, 2026-12-25.
31. ``make thd-sweep``, ``make thd-points``, ``make thd-compare`` and ``make plots`` on a clean clone of the release with the second gain setting, extracted layout and model, 2026-12-25.

32. ``signoff sim signoff/kenab.toml step --corner CORNER --schematic -j 2`` at the five locked corners and ``signoff sim benches/crossings.toml step --corner CORNER --schematic -j 2`` at the eight crossings, with the clamp and without it (removed from the built netlist), Miller capacitors at 1.2 times their first area, 2026-12-25 (doc/notes/mirror-branch-falling-slew.md).
33. ``signoff sim signoff/kenab.toml offset --corner tt --samples 300 -j 2 --schematic`` on the revision before the clamp and on the revision with it, the mean and sigma taken from each sample's log, 2026-12-25.
34. ``signoff sim signoff/kenab.toml offset --corner tt --samples 300 -j 2`` on the extracted layout of the revision before the clamp and of the revision with the clamp, the layout drawn in Magic alone and the Miller capacitors at 1.2 times their first area, 2026-12-25.
35. ``signoff sim signoff/kenab.toml loop --corner ... --schematic -j 2``, ``signoff sim benches/crossings.toml loop --corner ... --schematic -j 2`` and ``signoff sim signoff/kenab.toml step --corner tt,slow_hot --schematic -j 2`` for each of seven compensation trials, 2026-12-25 (doc/notes/compensation-crossings.md).
36. ``make -j3 crossings``, the eight crossings of benches/crossings.toml at both gains, extracted layout (headroom: schematic), on this revision, 2026-12-26 (doc/crossings.rst).
37. ``signoff sim signoff/kenab_headroom.toml headroom --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 2`` and ``signoff sim benches/crossings.toml headroom --corner ... --schematic -j 2`` at codes 00, 01 and 11, before and after the change of the cascode bias feed, 2026-12-25 (doc/notes/vbpc-trim-headroom.md).
38. ``signoff run signoff/kenab_core.toml``, extracted layout of kenab_core and kenab drawn in Magic alone, on this revision, 2026-12-26: SIGNOFF PASS.
39. ``signoff run signoff/kenab.toml`` in the CI run of this revision (.ci/run on a clean clone), extracted layout, all five locked corners, 2026-12-26.

40. ``signoff sim signoff/kenab.toml model --corner tt`` on the revision before the model bench ran its decks side by side and on the revision after it, extracted layout, 2026-12-26.
41. ``tclsh tests/all.tcl`` with fit::solve on tcllib's math::linearalgebra, tests/fit.test unchanged, 2026-12-26.
42. ``signoff sim signoff/kenab.toml model --corner CORNER`` at the five locked corners with the tail figures, extracted layout, and refits of the fit band, the doublet and the slew rates on the records it left, 2026-12-26 (doc/notes/model-large-step-tail.md).
43. ``signoff sim signoff/kenab.toml model --corner CORNER`` at the five locked corners with the knee and the level terms, extracted layout, and the trials of doc/notes/model-level-terms-fit.md, model-knee-from-slew-step.md and model-doublet-knee-fast-cold.md, 2026-12-26.
44. ``make thd-sweep``, ``make thd-points`` and ``make thd-compare`` on this revision, extracted layout and model, tt and slow_hot, 2026-12-26.
45. model/thd_sweep.tcl at 200 kHz, 1 MHz and 2 MHz on the parameter files of run 44 at tt and slow_hot, with b2 and b3 set to 0, and with both slew rates set to 1e6 V/us, 2026-12-26.
46. ``make`` on a clean clone of this revision, timed, 2026-12-26.
47. .ci/run on a clean clone of this revision with an empty HOME, timed, with nothing else running: ``signoff run`` of signoff/kenab.toml, signoff/kenab_core.toml and signoff/kenab_headroom.toml side by side, extracted layout, 2026-12-26.

Design failures met in the first cut are kept in doc/notes.
