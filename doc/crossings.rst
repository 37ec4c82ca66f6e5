Figures at the crossings
========================

The locked corners pair slow transistors with slow passives at 3.0 V and fast transistors with fast passives at 3.6 V. The specification's ranges allow the crossings between them as well, and ``make crossings`` runs the driver's testbenches there once, outside CI, from benches/crossings.toml:

- slow_bcs_hot, slow_bcs_cold: ss transistors with bcs resistors, capacitors and HBTs, 3.0 V, at 95 C and -40 C
- fast_wcs_cold, fast_wcs_hot: ff transistors with wcs passives, 3.6 V, at -40 C and 95 C
- fast_hot_low, fast_cold_low: ff with bcs passives at 3.0 V, at 95 C and -40 C
- slow_cold_high, slow_hot_high: ss with wcs passives at 3.6 V, at -40 C and 95 C

Each crossing runs the loop, drive, step, idle and wake testbenches on the netlist extracted from the drawn core (``signoff sim benches/crossings.toml BENCH --corner CORNER``), and the headroom testbench on the schematic of kenab_core (``--schematic``), because it reads device names that extraction renumbers. The rows are the locked rows of the specification and the project's own headroom row, judged at each crossing's own supply. The rows of the second gain setting run the loop, drive and step testbenches once more at gain2_code = 1, and idle, wake and headroom are run once more with ``--at gain2_code=1``, so that every testbench is seen at both gains; those three give the rows named "at gain -2". quiescent_current, function_typical and function_gain2_typical are judged at tt alone by the specification; their figures here are printed, not judged.

The table is typed out by doc/crossings_table.py from the logs in build/crossings of ``make -j3 crossings`` on a clean clone of this revision, 2026-12-25. Every row is met at every crossing at both gains.

.. list-table:: Figures at the crossings, extracted layout (headroom: schematic)
   :header-rows: 1

   * - row
     - limit
     - slow_bcs_hot
     - slow_bcs_cold
     - fast_wcs_cold
     - fast_wcs_hot
     - fast_hot_low
     - fast_cold_low
     - slow_cold_high
     - slow_hot_high
   * - dc_gain_low
     - at least 80 dB
     - 97.22025 dB
     - 99.16509 dB
     - 101.9941 dB
     - 98.82775 dB
     - 96.03698 dB
     - 99.92699 dB
     - 100.1996 dB
     - 98.39448 dB
   * - dc_gain_high
     - at least 80 dB
     - 99.45805 dB
     - 102.2347 dB
     - 102.5002 dB
     - 97.99645 dB
     - 98.12308 dB
     - 102.8184 dB
     - 102.4804 dB
     - 99.50285 dB
   * - phase_margin_low
     - at least 55 deg
     - 56.7834 deg
     - 56.671 deg
     - 69.11 deg
     - 68.4322 deg
     - 58.6924 deg
     - 58.3587 deg
     - 67.4679 deg
     - 66.3114 deg
   * - phase_margin_high
     - at least 55 deg
     - 58.7506 deg
     - 59.1307 deg
     - 71.9097 deg
     - 70.7219 deg
     - 60.7181 deg
     - 60.8545 deg
     - 70.2412 deg
     - 68.545 deg
   * - unity_gain_frequency
     - at least 30 MHz
     - 52.34086 MHz
     - 71.97234 MHz
     - 86.55325 MHz
     - 55.70169 MHz
     - 57.23936 MHz
     - 80.07381 MHz
     - 74.37521 MHz
     - 49.56701 MHz
   * - noise
     - at most 30 nV/rtHz
     - 24.65373 nV/rtHz
     - 18.41336 nV/rtHz
     - 16.89899 nV/rtHz
     - 22.6664 nV/rtHz
     - 23.03722 nV/rtHz
     - 17.17157 nV/rtHz
     - 18.11751 nV/rtHz
     - 24.25095 nV/rtHz
   * - phase_margin_gain2_low
     - at least 55 deg
     - 66.1636 deg
     - 66.2915 deg
     - 76.3909 deg
     - 75.4123 deg
     - 67.7751 deg
     - 67.7678 deg
     - 74.9826 deg
     - 73.6796 deg
   * - phase_margin_gain2_high
     - at least 55 deg
     - 67.6476 deg
     - 68.1905 deg
     - 78.3687 deg
     - 77.0215 deg
     - 69.2759 deg
     - 69.655 deg
     - 76.9802 deg
     - 75.2757 deg
   * - thd
     - at most -66 dBc
     - -97.5691 dBc
     - -100.1128 dBc
     - -102.1119 dBc
     - -99.8732 dBc
     - -97.4408 dBc
     - -100.0833 dBc
     - -102.0855 dBc
     - -100.0566 dBc
   * - function_typical
     - at least 0.99, at most 1.01
     - 0.999976
     - 0.99998
     - 0.999977
     - 0.999967
     - 0.99997
     - 0.999981
     - 0.999976
     - 0.99997
   * - function
     - at least 0.99, at most 1.01
     - 0.999976
     - 0.99998
     - 0.999977
     - 0.999967
     - 0.99997
     - 0.999981
     - 0.999976
     - 0.99997
   * - function_gain2_typical
     - at least 1.98, at most 2.02
     - 1.9999
     - 1.99992
     - 1.9999
     - 1.99986
     - 1.99989
     - 1.99993
     - 1.9999
     - 1.99986
   * - function_gain2
     - at least 1.98, at most 2.02
     - 1.9999
     - 1.99992
     - 1.9999
     - 1.99986
     - 1.99989
     - 1.99993
     - 1.9999
     - 1.99986
   * - thd_gain2
     - at most -66 dBc
     - -95.6001 dBc
     - -98.3165 dBc
     - -100.0931 dBc
     - -97.8019 dBc
     - -95.3766 dBc
     - -98.1261 dBc
     - -100.284 dBc
     - -98.1744 dBc
   * - settling
     - at most 150 ns
     - 43.526 ns
     - 35.172 ns
     - 37.751 ns
     - 40.569 ns
     - 34.191 ns
     - 29.361 ns
     - 37.692 ns
     - 38.648 ns
   * - settling_gain2
     - at most 150 ns
     - 33.52 ns
     - 30.517 ns
     - 48.777 ns
     - 56.134 ns
     - 35.159 ns
     - 31.953 ns
     - 49.338 ns
     - 56.006 ns
   * - quiescent_current
     - at most 1200 uA
     - 819.2466 uA
     - 805.6961 uA
     - 1006.712 uA
     - 969.5238 uA
     - 879.3778 uA
     - 883.8963 uA
     - 915.0453 uA
     - 902.0625 uA
   * - startup
     - at most 10 us
     - 0.110777 us
     - 0.107728 us
     - 0.106233 us
     - 0.108706 us
     - 0.109667 us
     - 0.10759 us
     - 0.107772 us
     - 0.109919 us
   * - headroom
     - at least 100 mV
     - 116.8464 mV
     - 109.1538 mV
     - 120.1997 mV
     - 120.9089 mV
     - 115.1326 mV
     - 116.3557 mV
     - 113.0001 mV
     - 120.7261 mV
   * - quiescent_current at gain -2
     - at most 1200 uA
     - 819.2466 uA
     - 805.6947 uA
     - 1006.71 uA
     - 969.5227 uA
     - 879.376 uA
     - 883.8934 uA
     - 915.0444 uA
     - 902.063 uA
   * - startup at gain -2
     - at most 10 us
     - 0.112491 us
     - 0.10907 us
     - 0.107824 us
     - 0.109574 us
     - 0.110939 us
     - 0.108719 us
     - 0.108945 us
     - 0.111174 us
   * - headroom at gain -2
     - at least 100 mV
     - 116.8497 mV
     - 109.1555 mV
     - 120.2024 mV
     - 122.0832 mV
     - 116.6419 mV
     - 116.3582 mV
     - 113.0021 mV
     - 120.7296 mV

No run failed.
