Figures at the crossings
========================

The locked corners pair slow transistors with slow passives at 3.0 V and fast transistors with fast passives at 3.6 V. The specification's ranges allow the crossings between them as well, and ``make crossings`` runs the driver's testbenches there once, outside CI, from benches/crossings.toml:

- slow_bcs_hot, slow_bcs_cold: ss transistors with bcs resistors, capacitors and HBTs, 3.0 V, at 95 C and -40 C
- fast_wcs_cold, fast_wcs_hot: ff transistors with wcs passives, 3.6 V, at -40 C and 95 C
- fast_hot_low, fast_cold_low: ff with bcs passives at 3.0 V, at 95 C and -40 C
- slow_cold_high, slow_hot_high: ss with wcs passives at 3.6 V, at -40 C and 95 C

Each crossing runs the loop, drive, step, idle and wake testbenches on the netlist extracted from the drawn core (``signoff sim benches/crossings.toml BENCH --corner CORNER``), and the headroom testbench on the schematic of kenab_core (``--schematic``), because it reads device names that extraction renumbers. The rows are the locked rows of the specification and the project's own headroom row, judged at each crossing's own supply. quiescent_current and function_typical are judged at tt alone by the specification; their figures here are printed, not judged.

The table is typed out by doc/crossings_table.py from the logs in build/crossings of the run of 2026-12-25. The idle testbench at slow_bcs_hot and slow_bcs_cold, and the headroom testbench at all eight crossings, were run again by hand with the same commands after their testbenches' guards for a dead driver were changed during the run; the figures are those of the second runs.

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
     - 97.21996 dB
     - 99.16322 dB
     - 101.9943 dB
     - 98.82888 dB
     - 96.03672 dB
     - 99.92529 dB
     - 100.1997 dB
     - 98.39586 dB
   * - dc_gain_high
     - at least 80 dB
     - 99.4579 dB
     - 102.234 dB
     - 102.5003 dB
     - 97.99715 dB
     - 98.12295 dB
     - 102.8178 dB
     - 102.4805 dB
     - 99.50344 dB
   * - phase_margin_low
     - at least 55 deg
     - 60.0235 deg
     - 59.5354 deg
     - 71.2352 deg
     - 70.6838 deg
     - 61.3076 deg
     - 60.7319 deg
     - 69.892 deg
     - 69.0168 deg
   * - phase_margin_high
     - at least 55 deg
     - 62.0687 deg
     - 62.0548 deg
     - 74.0936 deg
     - 73.0286 deg
     - 63.385 deg
     - 63.27 deg
     - 72.7579 deg
     - 71.3398 deg
   * - unity_gain_frequency
     - at least 30 MHz
     - 52.73749 MHz
     - 72.27441 MHz
     - 87.00916 MHz
     - 56.06895 MHz
     - 57.43587 MHz
     - 80.17668 MHz
     - 75.13116 MHz
     - 50.249 MHz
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
   * - thd
     - at most -66 dBc
     - -97.3487 dBc
     - -99.8255 dBc
     - -101.7047 dBc
     - -99.5433 dBc
     - -97.2297 dBc
     - -99.8184 dBc
     - -101.6016 dBc
     - -99.6147 dBc
   * - function_typical
     - at least 0.99, at most 1.01
     - 0.999973
     - 0.999979
     - 0.999976
     - 0.999964
     - 0.999968
     - 0.99998
     - 0.999974
     - 0.999966
   * - function
     - at least 0.99, at most 1.01
     - 0.999973
     - 0.999979
     - 0.999976
     - 0.999964
     - 0.999968
     - 0.99998
     - 0.999974
     - 0.999966
   * - settling
     - at most 150 ns
     - 36.561 ns
     - 31.15 ns
     - 39.844 ns
     - 43.292 ns
     - 34.433 ns
     - 28.723 ns
     - 39.99 ns
     - 42.687 ns
   * - quiescent_current
     - at most 1200 uA
     - 819.2466 uA
     - 805.6961 uA
     - 1006.712 uA
     - 969.5237 uA
     - 879.3778 uA
     - 883.8963 uA
     - 915.0453 uA
     - 902.0625 uA
   * - startup
     - at most 10 us
     - 0.110393 us
     - 0.107501 us
     - 0.106437 us
     - 0.108376 us
     - 0.109265 us
     - 0.107332 us
     - 0.107444 us
     - 0.109579 us
   * - headroom
     - at least 100 mV
     - 116.8464 mV
     - 109.1538 mV
     - 120.1997 mV
     - 120.9109 mV
     - 115.1325 mV
     - 116.3557 mV
     - 113.0001 mV
     - 120.7261 mV

No run failed.

Every row is met at every crossing. The least margins are phase_margin_low, 59.5 deg against 55 deg at slow_bcs_cold, and headroom, 109.2 mV against 100 mV at slow_bcs_cold, the same crossing as the locked slow_cold except for its passives. No block was mended for a crossing in this run. The first run of ``make crossings`` on the schematic missed the loop testbench's rows at slow_bcs_cold through a wrong operating point of the testbench, not of the circuit; doc/notes/loop-operating-point.md gives the cause and the fix.
