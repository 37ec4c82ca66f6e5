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
     - 42.6530799
   * - slew_fall_v_per_us
     - 28.2869529
   * - a3_per_v2
     - -0.0393671449
   * - doublet_zero_hz
     - 41070500.5
   * - doublet_pole_hz
     - 46039826.7
   * - knee_rise
     - 2.47238281
   * - knee_fall
     - 2.02667695
   * - b2_per_v
     - 0.000910929328
   * - b3_per_v2
     - -0.00176383627

.. list-table:: THD at 2 Vpp, slow_hot
   :header-rows: 1

   * - frequency (kHz)
     - thd_db
     - hd2_db
     - hd3_db
     - gain
     - note
   * - 10.0000
     - -122.92
     - -128.16
     - -124.46
     - 0.999980
     -
   * - 16.1878
     - -118.93
     - -123.97
     - -120.56
     - 0.999980
     -
   * - 26.2055
     - -114.83
     - -119.79
     - -116.50
     - 0.999980
     -
   * - 42.4178
     - -110.69
     - -115.61
     - -112.38
     - 0.999979
     -
   * - 68.6577
     - -106.56
     - -111.42
     - -108.27
     - 0.999978
     -
   * - 111.1729
     - -102.47
     - -107.22
     - -104.24
     - 0.999975
     -
   * - 179.8561
     - -98.52
     - -102.91
     - -100.49
     - 0.999966
     -
   * - 200.0000
     - -97.68
     - -101.91
     - -99.74
     - 0.999963
     -
   * - 291.1208
     - -94.73
     - -97.95
     - -97.57
     - 0.999944
     -
   * - 471.6981
     - -89.78
     - -90.50
     - -98.21
     - 0.999884
     -
   * - 763.3588
     - -79.45
     - -79.70
     - -93.49
     - 0.999726
     -
   * - 1000.0000
     - -72.13
     - -72.89
     - -80.56
     - 0.999538
     -
   * - 1234.5679
     - -66.27
     - -67.40
     - -72.99
     - 0.999293
     -
   * - 2000.0000
     - -52.54
     - -54.28
     - -57.58
     - 0.997963
     -
