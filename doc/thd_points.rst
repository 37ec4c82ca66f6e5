THD of the transistors beside the model
=======================================

The drive testbench runs the extracted core at 2 Vpp at each point (``make thd-points``, ``signoff sim benches/thd_points.toml drive``), and the model runs on the parameters fitted to the extracted core at the same corner (``make thd-sweep``, doc/thd_sweep_tt.rst and doc/thd_sweep_slow_hot.rst). Both are measured by meas/thd.tcl over ten harmonics. A negative difference means that the model reads optimistic. This page is written by model/thd_compare.tcl (``make thd-compare``) from the records of runs made on 2026-12-26.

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
     - -99.9
     - -100.6
     - -108.7
     - -101.2
     - -102.4
     - -107.4
     - -1.3
     - model optimistic
   * - tt
     - 1000
     - -87.1
     - -87.5
     - -98.8
     - -88.3
     - -88.4
     - -112.6
     - -1.2
     - model optimistic
   * - tt
     - 2000
     - -71.7
     - -78.9
     - -72.7
     - -71.5
     - -79.5
     - -72.4
     - 0.2
     -
   * - slow_hot
     - 200
     - -96.9
     - -99.5
     - -101.0
     - -97.7
     - -101.9
     - -99.7
     - -0.7
     - model optimistic
   * - slow_hot
     - 1000
     - -76.4
     - -77.0
     - -86.2
     - -72.1
     - -72.9
     - -80.6
     - 4.3
     -
   * - slow_hot
     - 2000
     - -50.4
     - -52.6
     - -55.3
     - -52.5
     - -54.3
     - -57.6
     - -2.1
     - model optimistic
