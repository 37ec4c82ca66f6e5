THD of the model at slow_hot
============================

The model of the driver is run in its testbench with the source at 1.1 V amplitude about half the supply, so that the output swings 2 Vpp into the 10 pF sampling capacitor. Each run settles for at least two periods and 5 us before its record of whole periods, and meas/thd.tcl measures the record at the frequency that the testbench reports. That frequency is the nearest one whose period holds a whole number of samples of whole time steps. The gain is taken from the in pin to out, as in the drive testbench of the transistors.

This page is written by model/thd_sweep.tcl (``make thd-sweep``), which keeps the records and logs of the runs in build/model/thd/slow_hot.

.. list-table:: Run and parameters of the model
   :header-rows: 1

   * - setting
     - value
   * - corner
     - slow_hot
   * - run
     - signoff sim signoff/kenab.toml model --corner slow_hot on the extracted core, 2026-12-25
   * - time step (s)
     - 1e-11
   * - samples a period
     - 500
   * - periods recorded
     - 2
   * - vdd
     - 3
   * - vmid
     - 1.5
   * - a0
     - 104850.519
   * - p1_hz
     - 449.616948
   * - p2_hz
     - 120746634
   * - z_hz
     - -138160773
   * - slew_rise_v_per_us
     - 45.3361543
   * - slew_fall_v_per_us
     - 48.0117161
   * - a3_per_v2
     - -0.0392637275

.. list-table:: THD at 2 Vpp, slow_hot
   :header-rows: 1

   * - frequency (kHz)
     - thd_db
     - hd2_db
     - hd3_db
     - gain
     - note
   * - 10.0000
     - -134.96
     - -209.64
     - -134.96
     - 0.999980
     -
   * - 16.1878
     - -134.95
     - -199.81
     - -134.95
     - 0.999980
     -
   * - 26.2055
     - -134.97
     - -195.10
     - -134.97
     - 0.999980
     -
   * - 42.4178
     - -134.95
     - -185.46
     - -134.95
     - 0.999980
     -
   * - 68.6577
     - -134.90
     - -172.01
     - -134.91
     - 0.999979
     -
   * - 111.1729
     - -134.08
     - -160.13
     - -134.09
     - 0.999977
     -
   * - 179.8561
     - -127.93
     - -147.63
     - -127.98
     - 0.999973
     -
   * - 200.0000
     - -125.59
     - -144.80
     - -125.64
     - 0.999971
     -
   * - 291.1208
     - -116.28
     - -135.05
     - -116.34
     - 0.999960
     -
   * - 471.6981
     - -103.74
     - -122.45
     - -103.80
     - 0.999926
     -
   * - 763.3588
     - -91.17
     - -109.85
     - -91.23
     - 0.999837
     -
   * - 1000.0000
     - -84.09
     - -102.74
     - -84.15
     - 0.999732
     -
   * - 1234.5679
     - -78.54
     - -97.16
     - -78.61
     - 0.999598
     -
   * - 2000.0000
     - -65.72
     - -84.16
     - -65.79
     - 0.998921
     -
