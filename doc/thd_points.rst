THD of the transistors beside the model
=======================================

The drive testbench runs the extracted core at 2 Vpp at each point (``make thd-points``, ``signoff sim benches/thd_points.toml drive``), and the model runs on the parameters fitted to the extracted core at the same corner (``make thd-sweep``, doc/thd_sweep_tt.rst and doc/thd_sweep_slow_hot.rst). Both are measured by meas/thd.tcl over ten harmonics. A negative difference means that the model reads optimistic. This page is written by model/thd_compare.tcl (``make thd-compare``) from the records of runs made on 2026-12-25.

.. list-table:: THD at 2 Vpp, extracted transistors against the model (dBc)
   :header-rows: 1

   * - corner
     - frequency (kHz)
     - transistors, THD
     - transistors, HD2
     - transistors, HD3
     - model, THD
     - model, HD2
     - model, HD3
     - model less transistors (dB)
     - note
   * - tt
     - 200
     - -99.7
     - -100.3
     - -109.0
     - -129.4
     - -154.6
     - -129.4
     - -29.7
     - model optimistic
   * - tt
     - 1000
     - -86.3
     - -86.4
     - -102.9
     - -87.7
     - -112.5
     - -87.7
     - -1.4
     - model optimistic
   * - tt
     - 2000
     - -73.6
     - -78.9
     - -75.2
     - -69.4
     - -94.0
     - -69.4
     - 4.3
     -
   * - slow_hot
     - 200
     - -96.8
     - -99.2
     - -101.2
     - -125.6
     - -144.8
     - -125.6
     - -28.8
     - model optimistic
   * - slow_hot
     - 1000
     - -85.3
     - -85.7
     - -105.9
     - -84.1
     - -102.7
     - -84.1
     - 1.2
     -
   * - slow_hot
     - 2000
     - -69.3
     - -75.1
     - -70.8
     - -65.7
     - -84.2
     - -65.8
     - 3.5
     -
