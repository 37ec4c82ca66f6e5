THD of the model
================

The model of the driver is run in its testbench with the source at 1.1 V amplitude about half the supply, so that the output swings 2 Vpp into the 10 pF sampling capacitor. Each run settles for at least two periods and 5 us before its record of whole periods, and meas/thd.tcl measures the record at the frequency that the testbench reports. That frequency is the nearest one whose period holds a whole number of samples of whole time steps. The gain is taken from the in pin to out, as in the drive testbench of the transistors.

This page is written by model/thd_sweep.tcl (``make thd-sweep``), which keeps the records and logs of the runs in build/model/thd/tt.

.. list-table:: Run and parameters of the model
   :header-rows: 1

   * - setting
     - value
   * - corner
     - tt
   * - run
     - model on tests/cases/model_typical.txt at e3306af
   * - time step (s)
     - 1e-11
   * - samples a period
     - 512
   * - periods recorded
     - 2
   * - vdd
     - 3.3
   * - vmid
     - 1.65
   * - a0
     - 92000
   * - p1_hz
     - 700
   * - p2_hz
     - 110000000
   * - z_hz
     - 200000000
   * - slew_rise_v_per_us
     - 55
   * - slew_fall_v_per_us
     - 50
   * - a3_per_v2
     - 0.02

.. list-table:: THD at 2 Vpp, tt
   :header-rows: 1

   * - frequency (kHz)
     - thd_db
     - hd2_db
     - hd3_db
     - gain
     - note
   * - 10.0001
     - -107.66
     - -200.28
     - -107.66
     - 0.999979
     -
   * - 16.1870
     - -103.48
     - -199.94
     - -103.48
     - 0.999978
     -
   * - 26.2024
     - -99.29
     - -203.56
     - -99.30
     - 0.999978
     -
   * - 42.4224
     - -95.11
     - -182.84
     - -95.11
     - 0.999978
     -
   * - 68.6753
     - -90.92
     - -173.43
     - -90.92
     - 0.999977
     -
   * - 111.1625
     - -86.73
     - -160.23
     - -86.73
     - 0.999974
     -
   * - 180.0115
     - -82.53
     - -147.97
     - -82.53
     - 0.999967
     -
   * - 291.0768
     - -78.32
     - -135.45
     - -78.32
     - 0.999949
     -
   * - 471.7693
     - -74.02
     - -122.85
     - -74.02
     - 0.999902
     -
   * - 762.9395
     - -69.58
     - -110.28
     - -69.58
     - 0.999778
     -
   * - 1236.1551
     - -64.73
     - -97.59
     - -64.73
     - 0.999448
     -
   * - 1992.9847
     - -59.03
     - -84.84
     - -59.04
     - 0.998569
     -
