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
     - 104838.896
   * - p1_hz
     - 449.881324
   * - p2_hz
     - 95096126.2
   * - z_hz
     - -132929452
   * - slew_rise_v_per_us
     - 43.7174567
   * - slew_fall_v_per_us
     - 44.0942552
   * - a3_per_v2
     - -0.0392545728
   * - doublet_zero_hz
     - 42575033.2
   * - doublet_pole_hz
     - 45513025.5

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
     - -199.03
     - -134.96
     - 0.999980
     -
   * - 16.1878
     - -134.95
     - -189.26
     - -134.95
     - 0.999980
     -
   * - 26.2055
     - -134.95
     - -194.31
     - -134.95
     - 0.999980
     -
   * - 42.4178
     - -134.96
     - -203.29
     - -134.96
     - 0.999980
     -
   * - 68.6577
     - -134.89
     - -191.90
     - -134.89
     - 0.999979
     -
   * - 111.1729
     - -133.88
     - -175.92
     - -133.88
     - 0.999978
     -
   * - 179.8561
     - -127.13
     - -163.28
     - -127.13
     - 0.999974
     -
   * - 200.0000
     - -124.71
     - -160.28
     - -124.71
     - 0.999972
     -
   * - 291.1208
     - -115.31
     - -150.49
     - -115.31
     - 0.999963
     -
   * - 471.6981
     - -102.76
     - -137.92
     - -102.76
     - 0.999936
     -
   * - 763.3588
     - -90.18
     - -125.29
     - -90.18
     - 0.999862
     -
   * - 1000.0000
     - -83.09
     - -118.17
     - -83.09
     - 0.999775
     -
   * - 1234.5679
     - -77.54
     - -112.57
     - -77.54
     - 0.999663
     -
   * - 2000.0000
     - -64.67
     - -99.51
     - -64.68
     - 0.999086
     -
