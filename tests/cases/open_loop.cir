two poles and a zero from controlled sources, open-loop records for meas/fit.tcl
* A0 = 1e5, p1 = 700 Hz, p2 = 150 MHz, zero at 400 MHz in either half plane
vin in 0 dc 0 ac 1
.param pi=3.141592653589793

* first stage, 1 mS into 100 Mohm and 2.2736 pF
g1 0 first in 0 1m
r1 first 0 100meg
c1 first 0 {1/(2*pi*700*100meg)}

* second pole, 1 kohm and 1.061 pF behind a buffer
ebuffer second 0 first 0 1
r2 second lag 1k
c2 lag 0 {1/(2*pi*150meg*1k)}

* lag*(1 + k) - k*second = lag*(1 - k*s/w2), so k = -p2/z sets the zero
.param k_lhp={-150/400} k_rhp={150/400}
elhp_lag out_lhp mid_lhp lag 0 {1 + k_lhp}
elhp_second mid_lhp 0 second 0 {-k_lhp}
erhp_lag out_rhp mid_rhp lag 0 {1 + k_rhp}
erhp_second mid_rhp 0 second 0 {-k_rhp}

.control
set num_threads=1
ac dec 40 1 2g
wrdata open_loop_lhp.txt v(out_lhp)
wrdata open_loop_rhp.txt v(out_rhp)
.endc

.end
