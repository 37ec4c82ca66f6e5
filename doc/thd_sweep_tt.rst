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
     - 127449.627
   * - p1_hz
     - 480.963371
   * - p2_hz
     - 134793687
   * - z_hz
     - -153879594
   * - slew_rise_v_per_us
     - 49.5250051
   * - slew_fall_v_per_us
     - 50.9364129
   * - a3_per_v2
     - -0.0240828438

.. list-table:: THD at 2 Vpp, tt
   :header-rows: 1

   * - frequency (kHz)
     - thd_db
     - hd2_db
     - hd3_db
     - gain
     - note
   * - 10.0000
     - -140.91
     - -195.04
     - -140.91
     - 0.999984
     -
   * - 16.1878
     - -140.87
     - -195.14
     - -140.87
     - 0.999984
     -
   * - 26.2055
     - -140.90
     - -196.05
     - -140.90
     - 0.999984
     -
   * - 42.4178
     - -140.92
     - -189.66
     - -140.92
     - 0.999984
     -
   * - 68.6577
     - -140.78
     - -181.15
     - -140.78
     - 0.999984
     -
   * - 111.1729
     - -139.49
     - -170.51
     - -139.49
     - 0.999983
     -
   * - 179.8561
     - -131.92
     - -157.14
     - -131.93
     - 0.999981
     -
   * - 200.0000
     - -129.42
     - -154.60
     - -129.44
     - 0.999981
     -
   * - 291.1208
     - -119.92
     - -144.81
     - -119.93
     - 0.999977
     -
   * - 471.6981
     - -107.37
     - -132.23
     - -107.38
     - 0.999966
     -
   * - 763.3588
     - -94.79
     - -119.62
     - -94.80
     - 0.999937
     -
   * - 1000.0000
     - -87.71
     - -112.52
     - -87.73
     - 0.999902
     -
   * - 1234.5679
     - -82.17
     - -106.94
     - -82.18
     - 0.999858
     -
   * - 2000.0000
     - -69.35
     - -93.99
     - -69.37
     - 0.999626
     -
