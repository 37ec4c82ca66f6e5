Headroom of the signal path
===========================

Every device in the signal path keeps at least 100 mV of drain-source voltage over its saturation voltage, with the output held by the loop at 0.5 V and at vdd - 0.5 V, idle and sinking 1 mA. The margin is vds - vdss of the PSP model (its own saturation voltage, printed by ngspice as ``vdss``), taken as a magnitude for PMOS devices. The testbench benches/headroom.sp holds four drivers at the four conditions and prints every margin and the least of them as ``headroom_mv``.

The table gives, for each device, the least margin of the four conditions and the condition that sets it, on the schematic of kenab_core, at trim code 01, from the logs of one run of 2026-12-25 with the cascode biases fed from a partly untrimmed current:

- ``signoff sim signoff/kenab_headroom.toml headroom --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 2``: the log at ss, -40 C, wcs passives, 3.0 V, and the logs at ff, 95 C, bcs passives, 3.6 V and 3.0 V

The table is typed out by doc/headroom_table.py from those run logs (``run.log`` under build/signoff/kenab_headroom.sim.headroom/spec/headroom/), one column a log.

.. list-table:: Least vds - vdss (mV), schematic
   :header-rows: 1

   * - device (leaf)
     - ss, -40 C, 3.0 V
     - ff, 95 C, 3.6 V
     - ff, 95 C, 3.0 V
   * - tail (fold)
     - 340 (vdd - 0.5 V)
     - 682 (vdd - 0.5 V)
     - 432 (vdd - 0.5 V)
   * - inp (fold)
     - 2058 (vdd - 0.5 V)
     - 2156 (vdd - 0.5 V)
     - 1811 (vdd - 0.5 V)
   * - inn (fold)
     - 2059 (0.5 V, sinking)
     - 2156 (0.5 V, sinking)
     - 1812 (0.5 V, sinking)
   * - ncas_m (fold)
     - 464 (0.5 V, sinking)
     - 163 (0.5 V, sinking)
     - 169 (0.5 V, sinking)
   * - ncas_o (fold)
     - 420 (vdd - 0.5 V)
     - 121 (vdd - 0.5 V)
     - 119 (vdd - 0.5 V)
   * - bot_m (fold)
     - 116 (vdd - 0.5 V)
     - 156 (vdd - 0.5 V)
     - 150 (vdd - 0.5 V)
   * - bot_o (fold)
     - 115 (vdd - 0.5 V)
     - 155 (vdd - 0.5 V)
     - 149 (vdd - 0.5 V)
   * - mabn (ab)
     - 1071 (vdd - 0.5 V)
     - 1989 (vdd - 0.5 V)
     - 1432 (vdd - 0.5 V)
   * - mrpn (ab)
     - 1141 (0.5 V, sinking)
     - 2066 (0.5 V, sinking)
     - 1501 (0.5 V, sinking)
   * - moutn (ab)
     - 288 (0.5 V, sinking)
     - 241 (0.5 V, sinking)
     - 243 (0.5 V, sinking)
   * - mcps (ab)
     - 928 (0.5 V)
     - 1950 (0.5 V)
     - 1356 (0.5 V)
   * - src_m (fold)
     - 112 (vdd - 0.5 V)
     - 127 (vdd - 0.5 V)
     - 123 (vdd - 0.5 V)
   * - src_o (fold)
     - 111 (0.5 V, sinking)
     - 126 (0.5 V, sinking)
     - 122 (0.5 V, sinking)
   * - cas_m (fold)
     - 513 (vdd - 0.5 V)
     - 211 (vdd - 0.5 V)
     - 184 (vdd - 0.5 V)
   * - cas_o (fold)
     - 464 (0.5 V, sinking)
     - 134 (0.5 V, sinking)
     - 126 (0.5 V, sinking)
   * - mabp (ab)
     - 1001 (0.5 V, sinking)
     - 1946 (0.5 V, sinking)
     - 1364 (0.5 V, sinking)
   * - mrpp (ab)
     - 1067 (0.5 V, sinking)
     - 2020 (0.5 V, sinking)
     - 1439 (0.5 V, sinking)
   * - moutp (ab)
     - 300 (vdd - 0.5 V)
     - 256 (vdd - 0.5 V)
     - 270 (vdd - 0.5 V)
   * - mcns (ab)
     - 1061 (0.5 V)
     - 2023 (0.5 V)
     - 1425 (0.5 V)

The folding sources, the PMOS cascodes above them and the NMOS mirror share the drop between vdd and gate_p and between gate_n and vss, so their margins trade against each other through the two triode devices of kenab_bias (M17 for the folding sources, M16 for the mirror bottoms). The least margin at code 01, 111.4 mV, is on the folding sources at ss, -40 C, 3.0 V.

The trim codes scale the master current from 3/4 to 3/2 of nominal. The branches that set vbnc and vbpc carry half the master current and half an untrimmed copy of the reference, so the cascode biases move with the code about half as far as they would on the master current alone, while the room left by the class-AB gates hardly moves. The least margin is then 113.2 mV at code 00 (the output branch's PMOS cascode at ff, 95 C, 3.0 V, output at 0.5 V and sinking) and 109.0 mV at code 11 (the folding sources at ss, -40 C, 3.0 V), from the same run.

The project's rows ``headroom``, ``headroom_trim00`` and ``headroom_trim11`` in signoff/kenab_headroom.toml hold the least margin at 100 mV or more at codes 01, 00 and 11, at 3.0 V and 3.6 V at every locked corner, and the same rows in benches/crossings.toml at the eight crossings.
