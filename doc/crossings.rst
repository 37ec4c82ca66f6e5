Figures at the crossings
========================

The locked corners pair slow transistors with slow passives at 3.0 V and fast transistors with fast passives at 3.6 V. The specification's ranges allow the crossings between them as well, and ``make crossings`` runs the driver's testbenches there once, outside CI, from benches/crossings.toml:

- slow_bcs_hot, slow_bcs_cold: ss transistors with bcs resistors, capacitors and HBTs, 3.0 V, at 95 C and -40 C
- fast_wcs_cold, fast_wcs_hot: ff transistors with wcs passives, 3.6 V, at -40 C and 95 C
- fast_hot_low, fast_cold_low: ff with bcs passives at 3.0 V, at 95 C and -40 C
- slow_cold_high, slow_hot_high: ss with wcs passives at 3.6 V, at -40 C and 95 C

Each crossing runs the loop, drive, step, idle and wake testbenches on the netlist extracted from the drawn core (``signoff sim benches/crossings.toml BENCH --corner CORNER``), and the headroom testbench on the schematic of kenab_core (``--schematic``), because it reads device names that extraction renumbers. The rows are the locked rows of the specification and the project's own headroom row, judged at each crossing's own supply. The rows of the second gain setting run the loop, drive and step testbenches once more at gain2_code = 1, and idle, wake and headroom are run once more with ``--at gain2_code=1``, so that every testbench is seen at both gains; those three give the rows named "at gain -2". quiescent_current, function_typical and function_gain2_typical are judged at tt alone by the specification; their figures here are printed, not judged.

The rows are those of the specification, the project's own falling_overshoot of signoff/kenab.toml, and the project's own headroom rows at trim codes 01, 00 and 11. The table is typed out by doc/crossings_table.py from the logs in build/crossings of ``make -j3 crossings`` on this revision, 2026-12-26. Every row is met at every crossing at both gains. The least phase margin is 61.4 deg at slow_bcs_hot, above the 60.5 deg that the compensation was sized for, and the least unity-gain frequency 53.5 MHz.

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
     - 97.04999 dB
     - 99.16169 dB
     - 102.1232 dB
     - 98.81221 dB
     - 95.98987 dB
     - 99.96512 dB
     - 100.3023 dB
     - 98.3082 dB
   * - dc_gain_high
     - at least 80 dB
     - 99.322 dB
     - 102.25 dB
     - 102.589 dB
     - 97.98978 dB
     - 98.10494 dB
     - 102.8626 dB
     - 102.5752 dB
     - 99.43855 dB
   * - phase_margin_low
     - at least 55 deg
     - 61.4325 deg
     - 61.7327 deg
     - 74.8721 deg
     - 73.7891 deg
     - 63.4118 deg
     - 63.5525 deg
     - 73.1397 deg
     - 71.5172 deg
   * - phase_margin_high
     - at least 55 deg
     - 63.4205 deg
     - 64.2379 deg
     - 77.7456 deg
     - 76.0922 deg
     - 65.4645 deg
     - 66.103 deg
     - 75.9633 deg
     - 73.7465 deg
   * - unity_gain_frequency
     - at least 30 MHz
     - 53.54218 MHz
     - 77.58822 MHz
     - 112.5496 MHz
     - 62.96229 MHz
     - 59.58902 MHz
     - 88.96191 MHz
     - 90.80116 MHz
     - 53.56833 MHz
   * - noise
     - at most 30 nV/rtHz
     - 24.65843 nV/rtHz
     - 18.41339 nV/rtHz
     - 16.90684 nV/rtHz
     - 22.66591 nV/rtHz
     - 23.03302 nV/rtHz
     - 17.17431 nV/rtHz
     - 18.12498 nV/rtHz
     - 24.25655 nV/rtHz
   * - phase_margin_gain2_low
     - at least 55 deg
     - 69.9055 deg
     - 70.5815 deg
     - 81.48202 deg
     - 79.71 deg
     - 71.5819 deg
     - 72.213 deg
     - 79.8712 deg
     - 77.8307 deg
   * - phase_margin_gain2_high
     - at least 55 deg
     - 71.375 deg
     - 72.4813 deg
     - 83.45574 deg
     - 81.29108 deg
     - 73.0739 deg
     - 74.1073 deg
     - 81.86003 deg
     - 79.3926 deg
   * - thd
     - at most -66 dBc
     - -97.4557 dBc
     - -99.9513 dBc
     - -102.0019 dBc
     - -99.754 dBc
     - -97.2787 dBc
     - -99.9348 dBc
     - -101.9657 dBc
     - -99.9606 dBc
   * - function_typical
     - at least 0.99, at most 1.01
     - 0.99997
     - 0.999977
     - 0.999971
     - 0.999958
     - 0.999965
     - 0.999978
     - 0.999969
     - 0.99996
   * - function
     - at least 0.99, at most 1.01
     - 0.99997
     - 0.999977
     - 0.999971
     - 0.999958
     - 0.999965
     - 0.999978
     - 0.999969
     - 0.99996
   * - function_gain2_typical
     - at least 1.98, at most 2.02
     - 1.99988
     - 1.99991
     - 1.99988
     - 1.99983
     - 1.99987
     - 1.99991
     - 1.99988
     - 1.99983
   * - function_gain2
     - at least 1.98, at most 2.02
     - 1.99988
     - 1.99991
     - 1.99988
     - 1.99983
     - 1.99987
     - 1.99991
     - 1.99988
     - 1.99983
   * - thd_gain2
     - at most -66 dBc
     - -95.4302 dBc
     - -98.1667 dBc
     - -100.006 dBc
     - -97.6982 dBc
     - -95.2203 dBc
     - -97.9921 dBc
     - -100.1855 dBc
     - -97.9088 dBc
   * - settling
     - at most 150 ns
     - 34.842 ns
     - 31.285 ns
     - 44.971 ns
     - 49.327 ns
     - 30.003 ns
     - 31.75 ns
     - 45.375 ns
     - 48.949 ns
   * - settling_gain2
     - at most 150 ns
     - 43.814 ns
     - 39.658 ns
     - 56.293 ns
     - 64.841 ns
     - 44.944 ns
     - 39.858 ns
     - 57.215 ns
     - 65.367 ns
   * - falling_overshoot
     - at most 10 mV
     - 8.342 mV
     - 8.093 mV
     - 0.001 mV
     - 0 mV
     - 8.286 mV
     - 5.385 mV
     - 0 mV
     - 0 mV
   * - quiescent_current
     - at most 1200 uA
     - 819.4857 uA
     - 806.2709 uA
     - 1007.573 uA
     - 970.022 uA
     - 879.7255 uA
     - 884.5732 uA
     - 915.7971 uA
     - 902.4545 uA
   * - startup
     - at most 10 us
     - 0.109968 us
     - 0.107059 us
     - 0.105293 us
     - 0.107429 us
     - 0.108876 us
     - 0.106551 us
     - 0.106432 us
     - 0.10837 us
   * - headroom
     - at least 100 mV
     - 116.7042 mV
     - 111.3722 mV
     - 122.3285 mV
     - 121.9208 mV
     - 119.2004 mV
     - 118.4757 mV
     - 115.2366 mV
     - 120.5228 mV
   * - headroom_trim00
     - at least 100 mV
     - 120.1069 mV
     - 114.5246 mV
     - 125.4152 mV
     - 117.1015 mV
     - 113.2012 mV
     - 121.6575 mV
     - 118.2758 mV
     - 123.7934 mV
   * - headroom_trim11
     - at least 100 mV
     - 114.8207 mV
     - 109.0392 mV
     - 119.975 mV
     - 121.9095 mV
     - 119.8104 mV
     - 115.9749 mV
     - 113.0902 mV
     - 118.8959 mV
   * - quiescent_current at gain -2
     - at most 1200 uA
     - 819.4883 uA
     - 806.2697 uA
     - 1007.571 uA
     - 970.0211 uA
     - 879.7243 uA
     - 884.5705 uA
     - 915.7962 uA
     - 902.4565 uA
   * - startup at gain -2
     - at most 10 us
     - 0.111123 us
     - 0.108036 us
     - 0.106127 us
     - 0.107635 us
     - 0.109599 us
     - 0.107675 us
     - 0.107243 us
     - 0.108926 us
   * - headroom at gain -2
     - at least 100 mV
     - 116.7075 mV
     - 111.3739 mV
     - 122.3312 mV
     - 123.095 mV
     - 120.71 mV
     - 118.4781 mV
     - 115.2386 mV
     - 120.5263 mV
   * - headroom_trim00 at gain -2
     - at least 100 mV
     - 120.1086 mV
     - 114.5254 mV
     - 125.4166 mV
     - 118.3349 mV
     - 113.481 mV
     - 121.6587 mV
     - 118.2768 mV
     - 123.7951 mV
   * - headroom_trim11 at gain -2
     - at least 100 mV
     - 114.8286 mV
     - 109.0435 mV
     - 119.9802 mV
     - 122.9725 mV
     - 119.9774 mV
     - 115.9801 mV
     - 113.0946 mV
     - 118.9035 mV

No run failed.
