rc divider driven by a 200 kHz sine, reference record for meas/thd.tcl
* the pole sits at 159 kHz, so the gain at 200 kHz is 1/sqrt(1 + (2*pi*200k*1u)^2)
vin in 0 sin(1.65 1 200k)
r1 in out 1k
c1 out 0 1n

* tight tolerances and a step ten times finer than the saved grid keep the
* integration and the interpolation of linearize well below -100 dBc
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
tran 31.25n 40u 20u 3.125n
linearize
wrdata rc.txt v(out) v(in)
.endc

.end
