inverting stage into a 5 ns rc pole, step record for meas/settle.tcl and meas/fit.tcl
* input edges of 1 ns from 2 us and 4 us, as in the step testbench
vin in 0 pwl(0 2.2 2u 2.2 2.001u 1.1 4u 1.1 4.001u 2.2)
einv flip vcm vcm in 1
vcm vcm 0 1.65
r1 flip out 1k
c1 out 0 5p

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
tran 0.1n 6u 1.5u 0.5n
wrdata step_rc.txt v(out) v(in)
.endc

.end
