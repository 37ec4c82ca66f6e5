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
     - -100.1
     - -100.7
     - -108.9
     - -128.6
     - -163.5
     - -128.6
     - -28.6
     - model optimistic
   * - tt
     - 1000
     - -87.6
     - -87.8
     - -102.9
     - -86.9
     - -121.3
     - -86.9
     - 0.7
     -
   * - tt
     - 2000
     - -74.4
     - -83.2
     - -75.1
     - -68.5
     - -102.7
     - -68.5
     - 6.0
     -
   * - slow_hot
     - 200
     - -97.1
     - -99.7
     - -101.1
     - -124.7
     - -160.3
     - -124.7
     - -27.7
     - model optimistic
   * - slow_hot
     - 1000
     - -88.1
     - -89.1
     - -105.4
     - -83.1
     - -118.2
     - -83.1
     - 5.0
     -
   * - slow_hot
     - 2000
     - -69.0
     - -75.3
     - -70.4
     - -64.7
     - -99.5
     - -64.7
     - 4.3
     -
