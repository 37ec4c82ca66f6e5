# Kenab

Kenab is a class-AB ADC driver for IHP SG13G2. It is an inverting amplifier of gain -1, or -2 with its gain2 pin high, that drives the 10 pF sampling capacitor of a SAR converter, and its main figure is a THD of -66 dBc or better at 2 Vpp and 200 kHz, from a 3.0 V to 3.6 V supply over -40 C to 95 C. It is built from sg13_hv MOS devices, rppd resistors and cap_cmim capacitors.

The first stage is an NMOS-input folded cascode with a wide-swing cascode bias and a high-swing cascode mirror. The output is a class-AB common-source pair. Its quiescent current is set by a floating class-AB control placed in the folded branches (Monticelli, "A quad CMOS single-supply op amp with rail-to-rail output swing", IEEE JSSC, Dec. 1986), with a replica floating source in the mirror branch (Hogervorst et al., "A compact power-efficient 3 V CMOS rail-to-rail input/output operational amplifier for VLSI cell libraries", IEEE JSSC, Dec. 1994). The Miller capacitance is split over the two output gates, each half (0.94 pF) with an rppd nulling resistor of about 2.5 kohm. A diode-connected NMOS from vdd holds the top of the mirror branch (mirror_p) when the input pair takes the whole tail on a falling slew, so the branch cannot starve and the output does not overshoot as it recovers. It is off at rest, because its source sits less than a threshold with body effect below vdd. The cascode biases are fed half from the trimmed master current and half from an untrimmed copy of the reference, so that every device of the signal path keeps its headroom at every trim code. The output stage draws current only as the load asks for it, so slewing into 10 pF does not set the quiescent current as it does in a class-A output.

The feedback network is one chain of twelve equal rppd units from in to out, tapped four units from in (tap_b) and six units from out (tap_a). A CMOS switch in kenab_gain joins one tap to sum, tap_a for gain -1 and tap_b for gain -2, so each gain is a ratio of unit counts (6/6 and 8/4) and tracks over corners. The switches sit between the chain and the amplifier's input and carry only the input gate's charge, so their resistance is outside the gain, and they are sized for least capacitance on the taps and sum.

```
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
```

The datasheet, doc/datasheet.rst, gives the pins, the operating conditions, the electrical characteristics over the five locked corners on the extracted core and the typical performance curves. doc/model.rst describes the real-number SystemVerilog model and how it is fitted to the drawn core.

## Results

The table below is typed out by doc/results_table.py from two runs. The schematic columns are the worst figures of ``make results-schematic`` (every testbench at the five locked corners on the schematic of kenab_core, 2026-12-26). The extracted columns come from ``signoff run signoff/kenab.toml`` in the CI run of 2026-12-26 (.ci/run on a clean clone), which judges every row on the netlist extracted from the drawn core (doc/layout.rst). Both runs were made on the circuits, testbenches and configurations of this revision. Typical is tt, 3.3 V, 27 C; the worst figure is the one nearest its limit over the five locked corners (tt, slow_cold, slow_hot, fast_cold, fast_hot), or over the corners a row names. The margin is the extracted worst figure's distance to its limit. The six rows of the second gain setting (function_gain2_typical, function_gain2, phase_margin_gain2_low, phase_margin_gain2_high, thd_gain2 and settling_gain2) repeat a gain -1 row with gain2 high, and stand in the gain -2 columns of that row with their worst figure and corner; the status covers both. The rows without a gain -2 row were not judged at gain -2 by the sign-off, and ``make crossings`` runs every testbench at both gains (doc/crossings.rst).

| row | limit | schematic, worst | extracted, typical | extracted, worst | worst at | margin | gain -2, schematic worst | gain -2, extracted worst | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| dc_gain_low | at least 80 dB | 97.583 (slow_hot) | 99.275 | 97.584 | slow_hot | 17.584 dB | not a row at gain -2 | not a row at gain -2 | met |
| dc_gain_high | at least 80 dB | 97.3 (fast_hot) | 101.56 | 97.734 | fast_hot | 17.734 dB | not a row at gain -2 | not a row at gain -2 | met |
| phase_margin_low | at least 55 deg | 67.326 (fast_hot) | 68.574 | 64.092 | fast_hot | 9.0917 deg | 74.469 (fast_hot) | 72.121 (fast_hot) | met |
| phase_margin_high | at least 55 deg | 69.786 (fast_hot) | 70.98 | 66.695 | fast_hot | 11.695 deg | 76.241 (fast_hot) | 73.995 (fast_hot) | met |
| unity_gain_frequency | at least 30 MHz | 54.039 (slow_hot) | 71.246 | 52.514 | slow_hot | 22.514 MHz | not a row at gain -2 | not a row at gain -2 | met |
| thd | at most -66 dBc | -96.912 (slow_hot) | -99.923 | -96.928 | slow_hot | 30.928 dBc | -94.369 (slow_hot) | -94.486 (slow_hot) | met |
| settling | at most 150 ns | 51.732 (slow_hot) | 39.459 | 49.438 | slow_hot | 100.56 ns | 68.778 (slow_hot) | 66.259 (slow_hot) | met |
| quiescent_current | at most 1200 uA | 895.32 (tt) | 895.17 | 895.17 | tt | 304.83 uA | not a row at gain -2 | not a row at gain -2 | met |
| function_typical | 0.99 to 1.01 | 0.99997 (tt) | 0.99997 | 0.99997 | tt | 0.009971 | 1.9999 (tt), limit 1.98 to 2.02 | 1.9999 (tt), limit 1.98 to 2.02 | met |
| function | 0.99 to 1.01 | 0.99995 (slow_hot) | 0.99997 | 0.99996 | slow_hot | 0.009957 | 1.9998 (slow_hot), limit 1.98 to 2.02 | 1.9998 (slow_hot), limit 1.98 to 2.02 | met |
| startup | at most 10 us | 0.10787 (fast_hot) | 0.10737 | 0.10872 | slow_hot | 9.8913 us | not a row at gain -2 | not a row at gain -2 | met |
| model_agreement | at most 15 % | not run | 1.0561 | 1.0561 | tt | 13.944 % | not a row at gain -2 | not a row at gain -2 | met |
| offset (stretch) | at most 3 mV | 1.9327 (tt, sigma of 30 samples) | 2.1525 | 2.1525 | tt, sigma of 30 samples | 0.84754 mV | not a row at gain -2 | not a row at gain -2 | met |
| noise (stretch) | at most 30 nV/rtHz | 24.917 (slow_hot) | 20.619 | 24.658 | slow_hot | 5.3416 nV/rtHz | not a row at gain -2 | not a row at gain -2 | met |
| quiescent_current_mismatch | at most 1200 uA | 966.8 (tt sample 4) | 30 samples, 818.73 to 956.37 | 956.37 | tt sample 28 | 243.63 uA | not a row at gain -2 | not a row at gain -2 | met |
| quiescent_current_spread | at most 0.05 | 0.031147 (tt, sigma/mean of 30 samples) | 0.034742 | 0.034742 | tt, sigma/mean of 30 samples | 0.015258 | not a row at gain -2 | not a row at gain -2 | met |
| falling_overshoot | at most 10 mV | 1.712 (fast_hot) | 0 | 8.622 | fast_hot | 1.378 mV | not a row at gain -2 | not a row at gain -2 | met |
| model_phase_margin | at least 55 deg | not run | 68.688 | 63.292 | fast_cold | 8.2921 deg | not a row at gain -2 | not a row at gain -2 | met |
| model_agreement_corners | at most 15 % | not run | 1.0561 | 10.924 | fast_cold | 4.0756 % | not a row at gain -2 | not a row at gain -2 | met |
| model_agreement_fall | at most 15 % | not run | 1.6382 | 13.272 | fast_hot | 1.7277 % | not a row at gain -2 | not a row at gain -2 | met |

model_agreement compares the real-number model with the extracted core: the model command bench fits the model's gain, poles, zero, doublet, slew, input knee, cubic term and output level terms to the core at the run's corner and runs both on the same 1 V step (doc/model.rst). The slew comes from a 1.5 V step that the row does not judge, and the doublet from the tail of a 0.1 V step. It has no schematic column, because the sign-off fits the model to the extracted core alone. At tt it reads 1.1 % against 15 % on the extracted core in the CI run, and the falling edge 1.6 %. quiescent_current_mismatch, quiescent_current_spread, falling_overshoot and model_phase_margin are rows of the project's own. The first holds the supply current at rest of 30 fixed-seed mismatch samples at tt, each within the quiescent limit. The second holds the spread of the same samples, sigma over mean, to at most 0.05, which a starved or runaway output pair moves where the first cannot. The third holds how far the output runs past its low level after the falling edge of the 1 V step to at most 10 mV at every corner, which a mirror branch starved on the falling slew shows and the settling rows do not. On the extracted core it reads 8.6 mV at fast_hot, against 1.7 mV on the schematic, because of the 84 fF of wiring on mirror_p (doc/notes/mirror-branch-falling-slew.md). The fourth holds the phase margin of the model's own loop to the specification's 55 deg at every corner, and catches the Miller capacitors drawn at half area through the model's fitted poles. model_agreement_corners and model_agreement_fall, also the project's own, hold the model's rising and falling edge to the same 15 % at every locked corner. Their worst figures are 10.9 % on the rising edge at fast_cold and 13.3 % on the falling edge at fast_hot, where the transistors' tail after the slew is a large-signal recovery of the mirror branch that the model does not carry (doc/model.rst).

The untrimmed offset comes from the input pair (1.24 mV referred to the input from the kit's threshold coefficients), the NMOS mirror bottoms (1.26 mV, at 0.80 times the pair's gm) and the folding sources (0.56 mV, at 1.59 times the pair's gm), from benches/blocks/offset_gm.sp in ``make blocks`` (schematic, tt). The kit's model also draws a 3 nm length deviation once for each instance, not scaled by area. The schematic holds each device as one instance and the extracted netlist one instance a finger, so this term is worth 0.77 mV on the schematic, 0.61 mV of it in the folding sources, and 0.24 mV on the extracted core. Over seeds 1 to 300 (``signoff sim signoff/kenab.toml offset --corner tt --samples 300 -j 2``, 2026-12-25) the sigma is 2.18 mV on the schematic and 1.98 mV on the extracted core, the difference that the instance split predicts. The row holds the sigma of 30 samples, which scatters widely: over ten blocks of 30 consecutive seeds it reads 1.62 mV to 2.82 mV on the schematic and 1.40 mV to 2.22 mV on the extracted core, and seeds 1 to 30, the sign-off's, are the highest block of each. From sampling alone a 30-sample sigma lies within 0.74 to 1.26 times the true sigma at 95 % confidence. doc/notes/offset-first-cut.md gives the figures. The mirror_p clamp sits in the mirror branch, so the offset over seeds 1 to 300 at tt was run before and after it was added. On the schematic the mean and sigma read -0.013 mV and 2.183 mV before and -0.014 mV and 2.183 mV with the clamp at 2 um. On the extracted core they read 0.46 mV and 1.98 mV before and 0.07 mV and 1.93 mV after, with the layout redrawn between the two runs (doc/design_review.rst, runs 33 and 34). The clamp at its present 8 um was not run over 300 seeds. Its current at rest, scaled from the 2 um runs, is under 3 nA at tt.

The project's own rows headroom, headroom_trim00 and headroom_trim11 (signoff/kenab_headroom.toml) hold every signal-path device at least 100 mV above its saturation voltage, with the output at 0.5 V and vdd - 0.5 V, idle and sinking 1 mA, at trim codes 01, 00 and 11 and at 3.0 V and 3.6 V at every locked corner. The least margins are 111.4 mV (code 01, slow_cold), 113.2 mV (code 00, fast_hot) and 109.0 mV (code 11, slow_cold), all at 3.0 V (``signoff run signoff/kenab_headroom.toml`` in the CI run of 2026-12-26, schematic, because the testbench reads device names that extraction renumbers; doc/headroom.rst holds the table at code 01). signoff/kenab_core.toml judges the drawn core and kenab, the cell around it: zero DRC errors in the kit's deck and an LVS match for both, the core's area (22558 um2 against a goal of 25000 um2), and its open-loop unity-gain frequency after extraction (doc/layout.rst).

The crossings outside the locked corners (slow transistors with fast passives and the reverse, fast at 3.0 V, slow at 3.6 V) are run by ``make -j3 crossings``, outside CI, at both gains. Every row is met at all eight crossings on the extracted core of this revision (doc/crossings.rst, 2026-12-26). The least phase margin there is 61.4 deg at gain -1 (slow_bcs_hot) and 69.9 deg at gain -2, against the 60.5 deg that the compensation is sized for, the least unity-gain frequency 53.5 MHz, and the largest falling overshoot 8.3 mV.

The driver's own noise at its in pin, with the feedback chain and the closed loop, is printed by the loop testbench as noise_in_nv beside the amplifier's noise row: 44.1 nV/rtHz at gain -1 and 31.5 nV/rtHz at gain -2 at tt on the schematic (``make results-schematic``), 8.6 nV/rtHz and 6.6 nV/rtHz of it from the testbench's two 1 kohm sources. The datasheet gives both figures on the extracted core, with what each holds.

### Supply current at typical

The operating point of the schematic at tt, 3.3 V, 27 C, code 01, output at rest, from benches/blocks/supply.sp in ``make blocks`` on this revision (2026-12-26), against the budget of the plan.

| branch | planned (uA) | simulated (uA) |
| --- | --- | --- |
| reference (ibias) | 10 | 10.0 |
| bias generator | 50 | 41.5 |
| folding sources (the 91.7 uA tail returns through them) | 220 | 214.7 |
| class-AB chains | 50 | 55.8 |
| output pair | 600 | 573.3 |
| total | 930 | 895.3 |

Each folded branch carries 61.5 uA. The supply current at each trim code, counted with the 10 uA reference as the quiescent row counts it, is 701 uA (00), 895 uA (01), 1086 uA (10) and 1273 uA (11) on the extracted core (the idle testbench at tt in the CI run of 2026-12-26), and 700.6, 895.3, 1085.9 and 1273.5 uA on the schematic (``signoff sim signoff/kenab.toml idle --corner tt --schematic --samples 0``, 2026-12-25). At code 11 the driver draws more than the 1.2 mA quiescent limit of the specification. In power-down the supply current is the 10.0 uA reference and 1 nA more (CI run).

### Bias trim

The trim pins scale the master bias current. Every row of the loop, step and drive testbenches, at both gains, still holds at codes 00 and 11 at slow_hot, fast_cold and fast_hot on the extracted core (``signoff sim signoff/kenab.toml loop step drive --corner slow_hot,fast_cold,fast_hot --at trim1_code=N --at trim0_code=N -j 2`` on this revision, 2026-12-26), the project's own falling_overshoot among them. The worst figures there are 94.98 dB of open-loop gain with the output at vdd - 0.5 V (fast_hot, code 11), 62.7 deg of phase margin at gain -1 (fast_cold, code 11) and 72.0 deg at gain -2 (fast_hot, code 11), 39.0 MHz of unity-gain frequency, 59.9 ns of settling at gain -1 and 80.6 ns at gain -2, and -95.0 dBc of THD at gain -1 and -92.9 dBc at gain -2 (these five at slow_hot, code 00), gains of 0.99995 and 1.99978, and 9.1 mV of falling overshoot (fast_hot, code 00).

## Ports of kenab

| port | direction | function |
| --- | --- | --- |
| vdd, vss | supply | 3.0 V to 3.6 V |
| in | input | signal input, gain -1 to out, or -2 with gain2 high; the specification drives it through 1 kohm |
| vcm | input | mid-supply reference for the non-inverting input |
| out | output | drives the 10 pF sampling capacitor |
| ibias | input | 10 uA sunk from a source tied to vdd; the pin sits at 1.67 V at tt and 1.84 V at slow_cold (``signoff sim signoff/kenab_headroom.toml headroom``, schematic, 2026-12-25) |
| pd | input | power-down, active high. The output floats, ibias is pulled to vss so that the reference keeps its path, and the supply current falls to the reference plus leakage |
| gain2 | input | gain select, static logic level: low for gain -1, high for gain -2. The testbenches drive it through 1 kohm |
| trim1, trim0 | input | static bias trim, master current (3 + code)/4 of nominal, code 01 nominal |

cells/kenab_core.spice has sum and inn as separate ports so that a testbench can break the loop between them. cells/kenab.spice joins them and is the driver as a chip uses it, and the layout script draws it as a cell of its own around kenab_core, with sum joined to inn by a short wire (doc/layout.rst).

## Use

On a fresh machine with the tools below:

    make        # builds the netlists and the layout, and runs every testbench at typical on the extracted core in one signoff sim, printing its figures
    make test   # runs the Tcl tests beside the rule script and signoff run of every configuration in signoff/, the configurations side by side, then prints the open items

On this machine's 8 cores, with nothing else running, ``make`` took 4.5 minutes (268 s) on a fresh clone of this revision, and .ci/run, which calls ``make test``, 28.8 minutes (both on 2026-12-26; the tools paragraph below gives the CI run).

Longer runs, outside CI, whose results are recorded in doc/: ``make -j3 crossings`` (doc/crossings.rst, each crossing a target of its own), ``make results-schematic`` (the schematic column above), ``make blocks`` (the block testbenches in benches/blocks: passives, supply current by branch and the offset's sources). ``make layout`` writes build/layout/kenab_core.gds and build/layout/kenab.gds, ``make layout-png`` draws doc/kenab_core_layout.png from the first, and ``make rules`` runs the project's own LU.b and wide-metal spacing script on it. ``make thd-sweep`` fits the model to the extracted core at tt and slow_hot and sweeps its THD from 10 kHz to 2 MHz (doc/thd_sweep_tt.rst, doc/thd_sweep_slow_hot.rst, about 15 minutes), ``make thd-points`` runs the extracted transistors at 200 kHz, 1 MHz and 2 MHz at both corners, and ``make thd-compare`` writes the table of both (doc/thd_points.rst). ``make plots`` draws the datasheet's curves in doc/plots from runs of its own and from the sweep (about 10 minutes), and installs Debian's gnuplot-nox where gnuplot is missing. ``make model-build`` compiles the model alone.

The project needs ``signoff``, the sign-off command installed on the machine, which judges every row, the layout's DRC and LVS, and the planted faults; only a run whose last line is SIGNOFF PASS is signed off. It needs as well ngspice 45, xschem, Magic, Icarus Verilog 13 (iverilog and vvp, for the model), KLayout's Python module with numpy (.ci/run installs both into a virtual environment where ``${PYTHON_EXE:-python3}`` lacks them), Python 3.11, Tcl 8.6 with tcltest and tcllib (math::linearalgebra, for the model's least squares; .ci/run installs Debian's tcllib where tclsh cannot load it), GNU make and the IHP SG13G2 kit under $PDK_ROOT. In the CI run of 2026-12-26 on a clean clone of this revision with an empty HOME and nothing else running, .ci/run took 28.8 minutes (1725 s) on 8 cores and passed, within the 30 minutes that CI aims at by 75 s. It runs the three configurations' sign-off side by side. In signoff/kenab.toml the spec stage took 698 s and the faults stage 1018 s, which waits on the two faults that the loop testbench catches (miller_half_area and cascode_gate_vbp): the sign-off runs that testbench at the five corners in turn, 3.5 to 7 minutes a corner. The model command bench runs its seven decks side by side, so miller_half_area_model took 256 s. ``signoff run signoff/kenab.toml`` ended in SIGNOFF PASS, with every row met on the extracted core, spec 24 of 24 with the six gain -2 rows and the project's own falling_overshoot, model_agreement_corners and model_agreement_fall among them, and the faults check passing with its five planted faults (miller_half_area, miller_half_area_model, cascode_gate_vbp, output_nmos_ring_removed and gain_switch_polarity). ``signoff run signoff/kenab_core.toml`` (kenab_core and kenab) and ``signoff run signoff/kenab_headroom.toml`` ended in SIGNOFF PASS as well. signoff/pending holds only the fully differential driver, which is not built yet.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells | the six xschem leaves with their symbols, and the two SPICE levels above them. kenab_bias.sch, kenab_fold.sch, kenab_fold.sym and kenab_fb.sch are typed out by the Python scripts beside them (kenab_bias_sch.py, kenab_fold_sch.py, kenab_fold_sym.py, kenab_fb_sch.py) |
| benches | the ngspice testbenches that signoff runs, the fixture that they share, model.tcl with model_loop.sp, model_dc.sp, model_slew.sp, model_small.sp, model_level.sp and model_ramp.sp (the model command bench), crossings.toml and thd_points.toml for ``make crossings`` and ``make thd-points``, and benches/blocks with the block testbenches |
| meas | thd.tcl, the THD measurement run after the drive testbench; settle.tcl and fit.tcl, the settling time and the model's fits, with record.tcl, the record reader they share |
| model | kenab.sv, the real-number model, with its testbench kenab_tb.sv and the text package kenab_text.sv; thd_sweep.tcl and thd_compare.tcl, the THD sweep and its comparison with the transistors |
| layout | kenab_core.tcl, the Magic script that draws the core and kenab around it, with draw.tcl, its drawing helpers, and extblock.py, which adds the EXTBlock that Magic leaves out; rules.tcl and rules.py, the project's own rule script; kenab_core_png.py, which draws the layout plot |
| tests | tcltest tests of the measurements, the model, the plots script and the rule script, with their inputs in tests/cases; tests/faults holds the planted faults that signoff applies, tests/patches the deliberate test bugs of the measurement and model tests |
| signoff | the locked limits, the configurations (kenab.toml, kenab_core.toml, kenab_headroom.toml) and the pending list |
| doc | datasheet.rst, model.rst, design_review.rst, layout.rst, headroom.rst, crossings.rst, the THD sweep pages, the notes on design failures in doc/notes, the plots in doc/plots with plots.tcl that draws them, the layout plot, and the scripts that type out the tables of this page and of doc/ |

![kenab_core layout](doc/kenab_core_layout.png)

The plot is drawn by layout/kenab_core_png.py from build/layout/kenab_core.gds of this revision.
