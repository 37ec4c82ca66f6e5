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
     - signoff sim signoff/kenab.toml model --corner tt on the extracted core, 2026-12-25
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
     - 127449.819
   * - p1_hz
     - 481.205883
   * - p2_hz
     - 113858727
   * - z_hz
     - -149975972
   * - slew_rise_v_per_us
     - 48.0061184
   * - slew_fall_v_per_us
     - 47.5622471
   * - a3_per_v2
     - -0.0240829047
   * - doublet_zero_hz
     - 41070500.5
   * - doublet_pole_hz
     - 43765897.7

.. list-table:: THD at 2 Vpp, tt
   :header-rows: 1

   * - frequency (kHz)
     - thd_db
     - hd2_db
     - hd3_db
     - gain
     - note
   * - 10.0000
     - -140.89
     - -201.47
     - -140.89
     - 0.999984
     -
   * - 16.1878
     - -140.90
     - -206.89
     - -140.90
     - 0.999984
     -
   * - 26.2055
     - -140.88
     - -210.89
     - -140.88
     - 0.999984
     -
   * - 42.4178
     - -140.93
     - -199.98
     - -140.93
     - 0.999984
     -
   * - 68.6577
     - -140.80
     - -188.85
     - -140.80
     - 0.999984
     -
   * - 111.1729
     - -139.22
     - -177.24
     - -139.22
     - 0.999983
     -
   * - 179.8561
     - -131.17
     - -165.74
     - -131.17
     - 0.999982
     -
   * - 200.0000
     - -128.63
     - -163.48
     - -128.63
     - 0.999981
     -
   * - 291.1208
     - -119.08
     - -153.66
     - -119.08
     - 0.999977
     -
   * - 471.6981
     - -106.52
     - -140.96
     - -106.52
     - 0.999967
     -
   * - 763.3588
     - -93.94
     - -128.37
     - -93.94
     - 0.999938
     -
   * - 1000.0000
     - -86.86
     - -121.25
     - -86.86
     - 0.999904
     -
   * - 1234.5679
     - -81.31
     - -115.68
     - -81.31
     - 0.999860
     -
   * - 2000.0000
     - -68.47
     - -102.68
     - -68.47
     - 0.999629
     -
