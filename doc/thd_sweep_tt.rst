THD of the model at tt
======================

The model of the driver is run in its testbench with the source at 1.1 V amplitude about half the supply, so that the output swings 2 Vpp into the 10 pF sampling capacitor. Each run settles for at least two periods and 5 us before its record of whole periods, and meas/thd.tcl measures the record at the frequency that the testbench reports. That frequency is the nearest one whose period holds a whole number of samples of whole time steps. The gain is taken from the in pin to out, as in the drive testbench of the transistors.

This page is written by model/thd_sweep.tcl (``make thd-sweep``), which keeps the records and logs of the runs in build/model/thd/tt.

.. list-table:: Run and parameters of the model
   :header-rows: 1

   * - setting
     - value
   * - corner
     - tt
   * - run
     - signoff sim signoff/kenab.toml model --corner tt on the extracted core, 2026-12-26
   * - time step (s)
     - 1e-11
   * - samples a period
     - 500
   * - periods recorded
     - 2
   * - vdd
     - 3.3
   * - vmid
     - 1.65
   * - a0
     - 127236.744
   * - p1_hz
     - 460.025065
   * - p2_hz
     - 170498795
   * - z_hz
     - -127728565
   * - slew_rise_v_per_us
     - 45.8030804
   * - slew_fall_v_per_us
     - 33.1212951
   * - a3_per_v2
     - -0.0241146376
   * - doublet_zero_hz
     - 52832966.4
   * - doublet_pole_hz
     - 60744589.2

.. list-table:: THD at 2 Vpp, tt
   :header-rows: 1

   * - frequency (kHz)
     - thd_db
     - hd2_db
     - hd3_db
     - gain
     - note
   * - 10.0000
     - -140.88
     - -196.47
     - -140.88
     - 0.999984
     -
   * - 16.1878
     - -140.86
     - -190.48
     - -140.86
     - 0.999984
     -
   * - 26.2055
     - -140.86
     - -181.65
     - -140.86
     - 0.999984
     -
   * - 42.4178
     - -140.85
     - -169.18
     - -140.86
     - 0.999984
     -
   * - 68.6577
     - -140.43
     - -156.22
     - -140.54
     - 0.999983
     -
   * - 111.1729
     - -136.37
     - -143.68
     - -137.28
     - 0.999982
     -
   * - 179.8561
     - -125.62
     - -131.16
     - -127.08
     - 0.999977
     -
   * - 200.0000
     - -122.91
     - -128.39
     - -124.40
     - 0.999976
     -
   * - 291.1208
     - -113.18
     - -118.60
     - -114.69
     - 0.999967
     -
   * - 471.6981
     - -100.58
     - -105.98
     - -102.10
     - 0.999939
     -
   * - 763.3588
     - -87.97
     - -93.34
     - -89.49
     - 0.999865
     -
   * - 1000.0000
     - -80.84
     - -86.20
     - -82.38
     - 0.999777
     -
   * - 1234.5679
     - -75.24
     - -80.56
     - -76.79
     - 0.999664
     -
   * - 2000.0000
     - -62.13
     - -67.31
     - -63.76
     - 0.999083
     -
