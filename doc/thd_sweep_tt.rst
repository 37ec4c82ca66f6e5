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
     - 46.4632496
   * - slew_fall_v_per_us
     - 33.2392272
   * - a3_per_v2
     - -0.0241146376
   * - doublet_zero_hz
     - 52832966.4
   * - doublet_pole_hz
     - 60937195.7
   * - knee_rise
     - 2.61031381
   * - knee_fall
     - 3.04681248
   * - b2_per_v
     - 0.00116271224
   * - b3_per_v2
     - -0.000875348184

.. list-table:: THD at 2 Vpp, tt
   :header-rows: 1

   * - frequency (kHz)
     - thd_db
     - hd2_db
     - hd3_db
     - gain
     - note
   * - 10.0000
     - -126.98
     - -128.38
     - -132.58
     - 0.999984
     -
   * - 16.1878
     - -122.92
     - -124.20
     - -128.85
     - 0.999984
     -
   * - 26.2055
     - -118.78
     - -120.02
     - -124.84
     - 0.999984
     -
   * - 42.4178
     - -114.62
     - -115.83
     - -120.74
     - 0.999984
     -
   * - 68.6577
     - -110.44
     - -111.65
     - -116.58
     - 0.999983
     -
   * - 111.1729
     - -106.26
     - -107.46
     - -112.42
     - 0.999981
     -
   * - 179.8561
     - -102.09
     - -103.29
     - -108.29
     - 0.999977
     -
   * - 200.0000
     - -101.18
     - -102.36
     - -107.40
     - 0.999976
     -
   * - 291.1208
     - -97.95
     - -99.10
     - -104.30
     - 0.999967
     -
   * - 471.6981
     - -93.92
     - -94.91
     - -100.84
     - 0.999939
     -
   * - 763.3588
     - -90.27
     - -90.72
     - -100.34
     - 0.999865
     -
   * - 1000.0000
     - -88.34
     - -88.36
     - -112.61
     - 0.999779
     -
   * - 1234.5679
     - -85.96
     - -86.50
     - -95.59
     - 0.999671
     -
   * - 2000.0000
     - -71.53
     - -79.47
     - -72.41
     - 0.999138
     -
