# Model cubic term acting at every frequency

The first cut of the model added its cubic term to the output, vout = vmid + u + a3 u^3, after both poles. A term there is suppressed only by the loop gain at its harmonic, so its third harmonic rose with frequency as (a3/4)/|T(3f)|. With the test values of tests/cases/model_typical.txt (a3 of 0.02 per V2) the model's THD at 2 Vpp was -59.0 dBc at 1.99 MHz (model/thd_sweep.tcl on that file, 2026-12-25), against -73.6 dBc on the extracted core at tt (``signoff sim benches/thd_points.toml drive --corner tt_2mhz``, 2026-12-25).

The cubic term is fitted to the slow closed-loop transfer, where it is the curvature of the DC gain. Above the dominant pole the Miller integrator alone sets the gain, so that curvature has no hold there.

The term now bends the dominant pole's leak, drive = w1 (a0 e - x1 + a3 x1^3), which gives the same DC transfer to first order in a3. The test cubic-1 of tests/model.test checks the exact DC point of that form. With the parameters then fitted at tt, the model's THD at 2 MHz was -69.4 dBc, set by its slew term. This note first said that the term fades above the pole. Later runs with each term switched off showed that it does not: summed with a0 e ahead of the dominant pole, it acts as an input-referred error at every frequency, and its third harmonic is about -140 dBc from 200 kHz to 2 MHz (the note Model distortion terms credited to the wrong harmonics).
