# Model distortion terms credited to the wrong harmonics

The model page credited the model's third harmonic below 1 MHz to its cubic term, said that the term fades above the dominant pole, and held the slew asymmetry to give the model a second harmonic. Runs of the model with each term switched off in its parameter file showed otherwise. At 200 kHz and tt the model's third harmonic is -128.6 dBc with every term and -128.9 dBc without the cubic term, so it comes from the tanh of the input stage. The cubic term alone gives -140.2 dBc of third harmonic at every frequency from 200 kHz to 2 MHz, because it is summed with a0 e ahead of the dominant pole and so acts as an input-referred error of a3 x1^3/a0 at every frequency. The second harmonic of the fitted slew asymmetry is -168 dBc at 200 kHz and -107 dBc at 2 MHz, far below the transistors' -101 dBc and -83 dBc (model/thd_sweep.tcl on parameter files of the model command bench at tt, schematic, 2026-12-25, and ``signoff sim benches/thd_points.toml drive --corner tt,tt_1mhz,tt_2mhz --schematic``, 2026-12-25).

The transistors' second harmonic rises about 20 dB a decade, as an output-stage error under a loop gain falling as 1/f would. A term b2 i_out^2 at the model's output was tried in a copy of the model that is not kept in the project, with the load current taken from the testbench through a 1 ns filter. In that copy at tt and 1 MHz, b2 of 10 kV/A2 gave -107.9 dBc of second harmonic and 100 kV/A2 gave -87.1 dBc, against -87.9 dBc on the transistors. Two DC readings of the schematic at tt, with the loop closed at mid-supply and a load current swept from -150 uA to 150 uA at the output, gave no usable b2. The mean of the two output gates bends by 7.8 kV/A2, which as b2 puts the second harmonic near -110 dBc at 1 MHz. The input difference bends by -11.1 V/A2, which times the loop's a0 is 1.42 MV/A2 at the output, and with that b2 the copy's output did not hold a sine, because the term closes a loop through the load capacitor. The DC transfer does not carry the mechanism, so the term is not in the model. The model page now states which term gives which harmonic and that the model carries no second harmonic of its own.
