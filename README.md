# Kenab

Kenab is a class-AB ADC driver for IHP SG13G2. It is an inverting amplifier of gain -1 that drives the 10 pF sampling capacitor of a SAR converter, and its main figure is a THD of -66 dBc or better at 2 Vpp and 200 kHz, from a 3.0 V to 3.6 V supply over -40 C to 95 C. It is built from sg13_hv MOS devices, rppd resistors and cap_cmim capacitors.

The first stage is an NMOS-input folded cascode with a wide-swing cascode bias and a high-swing cascode mirror. The output is a class-AB common-source pair. Its quiescent current is set by a floating class-AB control placed in the folded branches (Monticelli, "A quad CMOS single-supply op amp with rail-to-rail output swing", IEEE JSSC, Dec. 1986), with a replica floating source in the mirror branch (Hogervorst et al., "A compact power-efficient 3 V CMOS rail-to-rail input/output operational amplifier for VLSI cell libraries", IEEE JSSC, Dec. 1994). The Miller capacitance is split over the two output gates, each half with an rppd nulling resistor. The output stage draws current only as the load asks for it, so slewing into 10 pF does not set the quiescent current as it does in a class-A output.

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
 in ───────►┌──────────┐ sum ───────────┘ (joined in kenab)                      │
            │ kenab_fb ├◄────────────────────────────────────────────────────────┘
            └──────────┘
```

## Results

Every figure below comes from the schematic (xschem leaves with estimated wire loads, no layout yet), in the run `signoff run signoff/kenab.toml` of this revision on 2026-12-25. Typical is tt, 3.3 V, 27 C. The worst figure is taken over the five locked corners (tt, slow_cold, slow_hot, fast_cold, fast_hot).

| row | limit | typical | worst | worst at | status |
| --- | --- | --- | --- | --- | --- |
| open-loop DC gain, output at 0.5 V | at least 80 dB | 95.5 dB | 87.7 dB | fast_hot | met |
| open-loop DC gain, output at vdd - 0.5 V | at least 80 dB | 97.9 dB | 90.9 dB | fast_hot | met |
| phase margin, output at 0.5 V | at least 55 deg | 70.9 deg | 66.9 deg | fast_cold | met |
| phase margin, output at vdd - 0.5 V | at least 55 deg | 73.2 deg | 69.8 deg | fast_hot | met |
| open-loop unity-gain frequency | at least 30 MHz | 65.8 MHz | 50.1 MHz | slow_hot | met |
| THD, 2 Vpp, 200 kHz | at most -66 dBc | -99.3 dBc | -96.3 dBc | slow_hot | met |
| settling of the 1 V step to 1 mV | at most 150 ns | 37.7 ns | 48.0 ns | slow_hot | met |
| quiescent supply current | at most 1200 uA | 903.6 uA | (typical only) | tt | met |
| gain magnitude at typical | 0.99 to 1.01 | 0.99996 | (typical only) | tt | met |
| gain magnitude | 0.99 to 1.01 | 0.99996 | 0.99993 | fast_hot | met |
| start-up from the supply ramp | at most 10 us | 0.11 us | 0.18 us | fast_hot | met |
| model against transistors, 0.1 % settling | at most 15 % | | | | not built |
| offset sigma, 30 samples (stretch) | under 3 mV | 2.84 mV | (typical only) | tt | met |
| input noise at 100 kHz (stretch) | under 30 nV/rtHz | 20.7 nV/rtHz | 24.7 nV/rtHz | slow_hot | met |

The model row is open because the SystemVerilog model and the layout do not exist yet. signoff/pending lists it with every other part of the specification that is not built, and `make test` prints that list.

### Supply current at typical

The operating point of the schematic at tt, 3.3 V, 27 C, code 01, output at rest, from benches/blocks/supply.sp in `make blocks`, against the budget of the plan.

| branch | planned (uA) | simulated (uA) |
| --- | --- | --- |
| reference (ibias) | 10 | 10.0 |
| bias generator | 50 | 40.7 |
| folding sources (the 91.2 uA tail returns through them) | 220 | 214.0 |
| class-AB chains | 50 | 51.1 |
| output pair | 600 | 587.7 |
| total | 930 | 903.6 |

Each folded branch carries 61.4 uA. The supply current at each trim code, counted with the 10 uA reference as the quiescent row counts it, is 705 uA (00), 904 uA (01), 1098 uA (10) and 1289 uA (11). At code 11 the driver draws more than the 1.2 mA quiescent limit of the specification. In power-down the supply current is the 10.0 uA reference and 0.3 nA more. These figures come from the idle testbench on the schematic (`signoff sim signoff/kenab.toml idle --corner tt`, 2026-12-25).

### Bias trim

The trim pins scale the master bias current, and every row of the loop, step and drive testbenches still holds at codes 00 and 11 at slow_hot, fast_cold and fast_hot (`signoff sim signoff/kenab.toml BENCH --corner CORNER --at trim1_code=N --at trim0_code=N`, schematic). The worst figures there are 81.7 dB of gain with the output at 0.5 V (fast_hot, code 11), 65.3 deg of phase margin (fast_cold, code 11), 38.8 MHz of unity-gain frequency, 59.7 ns of settling and -94.4 dBc of THD (all three at slow_hot, code 00).

## Ports of kenab

| port | direction | function |
| --- | --- | --- |
| vdd, vss | supply | 3.0 V to 3.6 V |
| in | input | signal input, gain -1 to out; the specification drives it through 1 kohm |
| vcm | input | mid-supply reference for the non-inverting input |
| out | output | drives the 10 pF sampling capacitor |
| ibias | input | 10 uA sunk from a source tied to vdd; the pin sits at 1.67 V at tt and 1.84 V at slow_cold (benches/headroom.sp, schematic) |
| pd | input | power-down, active high. The output floats, ibias is pulled to vss so that the reference keeps its path, and the supply current falls to the reference plus leakage |
| trim1, trim0 | input | static bias trim, master current (3 + code)/4 of nominal, code 01 nominal |

cells/kenab_core.spice has sum and inn as separate ports so that a testbench can break the loop between them. cells/kenab.spice joins them and is the driver as a chip uses it.

## Use

On a fresh machine with the tools below:

    make        # builds the netlists and runs every testbench at typical, printing its figures
    make test   # runs the Tcl tests, then signoff run signoff/kenab.toml, then prints the open items

`make blocks` runs the block testbenches in benches/blocks (passives and supply current by branch).

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45, xschem, Tcl 8.6 with tcltest, GNU make and the IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. The current verdict is SIGNOFF OPEN, because the items in signoff/pending are still open.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells | the five xschem leaves with their symbols, and the two SPICE levels above them. kenab_bias.sch, kenab_fold.sch and kenab_fold.sym are typed out by the Python scripts beside them (kenab_bias_sch.py, kenab_fold_sch.py, kenab_fold_sym.py) |
| benches | the ngspice testbenches that signoff runs, and benches/blocks with the block testbenches |
| meas | thd.tcl, the THD measurement run after the drive testbench |
| tests | tcltest tests of the measurement, with their input records in tests/cases |
| signoff | the locked limits, the configuration and the pending list |
| doc | design_review.rst and the notes on design failures in doc/notes |
