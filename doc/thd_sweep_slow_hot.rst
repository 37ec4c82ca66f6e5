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
     - signoff sim signoff/kenab.toml model --corner slow_hot on the extracted core, 2026-12-26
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
     - 103013.597
   * - p1_hz
     - 435.649158
   * - p2_hz
     - 155563874
   * - z_hz
     - -111289861
   * - slew_rise_v_per_us
     - 41.662312
   * - slew_fall_v_per_us
     - 27.3699783
   * - a3_per_v2
     - -0.0393671449
   * - doublet_zero_hz
     - 41816000.8
   * - doublet_pole_hz
     - 47173262.2

.. list-table:: THD at 2 Vpp, slow_hot
   :header-rows: 1

   * - frequency (kHz)
     - thd_db
     - hd2_db
     - hd3_db
     - gain
     - note
   * - 10.0000
     - -134.79
     - -192.60
     - -134.79
     - 0.999980
     -
   * - 16.1878
     - -134.78
     - -183.94
     - -134.78
     - 0.999980
     -
   * - 26.2055
     - -134.78
     - -174.36
     - -134.78
     - 0.999980
     -
   * - 42.4178
     - -134.75
     - -161.45
     - -134.76
     - 0.999979
     -
   * - 68.6577
     - -134.38
     - -149.07
     - -134.54
     - 0.999978
     -
   * - 111.1729
     - -130.49
     - -136.56
     - -131.75
     - 0.999975
     -
   * - 179.8561
     - -119.81
     - -124.02
     - -121.94
     - 0.999966
     -
   * - 200.0000
     - -117.10
     - -121.24
     - -119.28
     - 0.999963
     -
   * - 291.1208
     - -107.38
     - -111.44
     - -109.60
     - 0.999944
     -
   * - 471.6981
     - -94.77
     - -98.82
     - -97.00
     - 0.999884
     -
   * - 763.3588
     - -82.12
     - -86.15
     - -84.37
     - 0.999726
     -
   * - 1000.0000
     - -74.96
     - -78.96
     - -77.23
     - 0.999538
     -
   * - 1234.5679
     - -69.31
     - -73.28
     - -71.60
     - 0.999294
     -
   * - 2000.0000
     - -55.95
     - -59.77
     - -58.38
     - 0.998013
     -
