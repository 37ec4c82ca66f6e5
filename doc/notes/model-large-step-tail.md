# Model tail after the slew on the drawn core

On an earlier drawn core the model's rising 1 V step overshot its end level by 1.3 mV where the extracted transistors overshot by 0.24 mV, so its last exit from the 1 mV band came 3.7 ns late and model_agreement read 12.9 % at tt (Design review of the Kenab plan, section Review of the plan of kenab_fd after the second release review). On the present core, with the mirror_p clamp and the present compensation, the same fit reads 1.1 % on the rising edge and 2.1 % on the falling edge at tt. Neither figure says how the two outputs approach the band, so the tails were compared directly.

Every figure below is the model against the extracted core, from `signoff sim signoff/kenab.toml model --corner CORNER` at the five locked corners (2026-12-26), whose settling figures equal those of the CI run of the same day. The records of each run were kept, and the trials further down were made offline on them, the model run by vvp on changed parameter files and measured by meas/settle.tcl. The closed-loop step of the loop gain was computed offline with numpy from the run's model_loop.txt, as the inverse Fourier integral of L/(1 + L), L the loop gain times 11/21.

## Shape of the tails

Distances are past the output's own end level in the direction of its step, so negative values have not yet arrived. The tail is entered where the output last leaves 20 mV, and the tail time runs from there to the last exit from 1 mV.

| Corner | Edge | Settling, transistors / model (ns) | Into 20 mV (ns) | Tail time (ns) | Peak difference, model less transistors | rms (mV) | Overshoot, transistors / model (mV) |
|---|---|---|---|---|---|---|---|
| tt | rising | 39.46 / 39.89 | 27.30 / 27.74 | 12.14 / 12.14 | +0.62 mV at 31.1 ns | 0.18 | 0 / 0 |
| tt | falling | 45.86 / 46.84 | 33.38 / 35.00 | 12.48 / 11.82 | -13.17 mV at 34.6 ns | 3.98 | 0 / 0 |
| fast_hot | rising | 31.40 / 28.67 | 23.88 / 24.60 | 7.48 / 4.06 | -2.14 mV at 25.5 ns | 0.65 | 0 / 0 |
| fast_hot | falling | 41.38 / 36.83 | 31.26 / 32.34 | 10.10 / 4.48 | -12.95 mV at 33.6 ns | 5.18 | 8.62 / 0 |

The peak and rms are taken over 30 ns from the transistors' last exit from 10 mV, as the bench now prints them.

At tt the rising tail carries no extra millivolt. Both tails take 12.14 ns from 20 mV to the last exit from 1 mV. From 30 ns, where both are about 10 mV short, the model is at most 0.62 mV ahead (31 ns) and 0.12 mV behind (38 ns), and neither output overshoots. The 0.43 ns by which the model settles late comes from the slew. Through the rising slew the model runs 37 mV (0.8 ns) behind. Its slew limits the state x1, and its output follows x1 through the second pole, the right-half-plane zero and the doublet, which together delay a ramp by 1.8 ns at tt. The zero also steps the model's output 22 mV the wrong way within 0.5 ns of the edge, where the transistors move by 0.3 mV. The slow corners behave alike (into 20 mV 0.56 ns late at slow_cold and 0.08 ns early at slow_hot, tail times within 0.22 ns).

On the falling edge the transistors leave the slew more abruptly, at 6.2 V/us 10 mV before their end level at tt against the model's 2.9 V/us, and the model enters the 20 mV band 1.6 ns late. The transistors then turn back by 1.2 mV (from 1.06 mV short of the end level at 38 ns to 2.28 mV at 42 ns), the mirror branch recovering after the falling slew (note on the mirror branch held through the falling slew), and their last exit from 1 mV lies on that bump. The model has neither the abrupt exit nor the bump, and its settling time agrees within 2.1 % because the two offset each other. At fast_hot the same recovery is an overshoot of 8.62 mV, and the transistors' tail from 20 mV is 5.6 ns longer than the model's.

At the fast corners the transistors' tail after the slew is slower than their own small-signal loop. At fast_hot the rising edge approaches with a time constant of about 2.4 ns over its last 10 mV (4.1 V/us at 10 mV) against the model's 1.6 ns. The closed-loop step computed from the same run's loop gain overshoots by 1.5 % and stays within 0.01 % of its end from 28 ns after its edge, and the rising edge of the 0.1 V transistor step follows that computed step within 0.02 % of its step from 18 ns after the start of the input's ramp. The 1.5 V step of benches/model_slew.sp, simulated in the same run, has the same tails as the 1 V step. From the moment each enters 30 mV they stay within 0.53 mV of each other over the next 30 ns on both edges at fast_hot (3.57 mV and 4.03 mV short 5 ns later on the rising edge, falling overshoots of 8.62 mV and 8.80 mV), within 0.67 mV at fast_cold and within 0.25 mV at tt and the slow corners. The tail is therefore set in large signal by the recovery after the slew, which no linear term of the model carries.

The model's tail at fast_hot is its own small-signal loop. With the second pole and the zero from the fit band alone the model overshoots the rising edge by 4.85 mV and settles 15.0 % late. The doublet, fitted to the 0.1 V step whose falling edge overshoots by 3.72 mV and rising edge by 0.71 mV, damps that ring and leaves a slow residue of 0.85 mV at 35 ns and 0.63 mV at 40 ns where the transistors are 0.35 mV and 0.07 mV short. The computed closed-loop step of the same loop has no such residue. The model's last exit from 1 mV falls where its fast part comes in, 2.7 ns ahead of the transistors.

## Trials

Each row changes one term and is measured on the records of the runs above. The doublet was refitted after every change to the band, and kept as fitted in the two trials of the slew.

| Trial | tt rising (%) | tt falling (%) | fast_hot rising (%) | fast_hot falling (%) | tail rms, tt rising / fast_hot rising (mV) |
|---|---|---|---|---|---|
| as fitted | 1.1 | 2.1 | 8.7 | 11.0 | 0.18 / 0.65 |
| no doublet | 18.5 | 12.5 | 15.0 | 5.7 | 2.21 / 2.87 |
| doublet on the rising 0.1 V edge only | 1.5 | 2.6 | 17.9 | 7.4 | 0.20 / 0.60 |
| doublet on the falling 0.1 V edge only | 0.3 | 1.3 | 27.2 | 11.9 | 0.45 / 0.92 |
| fit band 0.1 to 1.0 | 0.6 | 1.7 | 5.6 | 9.1 | 0.08 / 0.60 |
| fit band 0.3 to 2.0 | 1.3 | 2.4 | 9.9 | 11.8 | 0.24 / 0.75 |
| slew rates times 0.95 | 3.4 | 5.1 | 5.6 | 7.6 | 0.52 / 1.64 |
| slew rates times 1.05 | 1.0 | 0.5 | 11.5 | 14.1 | 0.61 / 1.08 |
| doublet on the tails of the 1.5 V step | 2.0 | 1.0 | 10.1 | 11.9 | 0.88 / 0.83 |
| p2, zero and doublet on the computed closed-loop step | 2.0 | 3.1 | 10.1 | 12.0 | 0.19 / 0.75 |

The fit band moves fast_hot's rising edge by a few points either way and leaves tt within 1.6 %, but at slow_cold the band of 0.1 to 1.0 puts the second pole at 1.65 GHz, and at fast_cold it reads 7.9 % and 9.4 % against 1.1 % and 5.0 %. Fitting p2, the zero and the doublet to the computed closed-loop step brings the 0.1 V step at fast_hot within 2.8 % and 5.3 % (21.5 % and 12.2 % as fitted), yet the 1 V step no closer, which again places the 1 V tail outside the small-signal loop. No trial brought both edges closer at every corner, so the fit was left as it was.

## Fix

The bench now prints the shape of both tails at every corner (tail_peak_mv, tail_peak_ns, tail_rms_mv and each output's overshoot, with _fall for the falling edge; doc/model.rst gives them at the five corners). The model, its parameters and its fit are unchanged, and with them both edges agree within 5 % at tt and within 11.0 % at every locked corner.

A term for the recovery after the slew is not worth its cost yet. It would be a state excited by the slew with at least an amplitude and a time constant for each edge, fitted from the tails of the 1.5 V step, which match the 1 V step's. Even a term that matched the tails exactly would leave fast_hot at the 0.7 ns and 1.1 ns of its late entry into the band, about 2 % and 3 %, against 8.7 % and 11.0 % now, and would change nothing at tt. The recovery changes form between corners (a turn back of 1.2 mV at tt, an overshoot with an undershoot of 2.6 mV after it at fast_cold, a single overshoot at fast_hot), so two parameters for each edge would not follow it everywhere. Its fit is estimated to cost about as much as the doublet's, about 12 s a corner, five times over in the fault miller_half_area_model. The shorter mirror_p route that the note on the mirror branch leaves open would shrink the overshoot in the circuit, and any model term would have to be fitted again after it. The late entry into the band comes from the model placing its slew ahead of the second pole and the zero. Moving it would also move the model's third harmonic, which the tanh sets, so it was not tried here.

The knee of the input stage and the output stage's level terms came after this note, and the tanh that the last paragraph names gave way to the knee. The figures above are of the model before them; the model page, Behavioural model, section Fitting to the transistors, gives both edges at the five locked corners from the sign-off's run of the model with them.
