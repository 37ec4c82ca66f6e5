Headroom of the signal path
===========================

Every device in the signal path keeps at least 100 mV of drain-source voltage over its saturation voltage, with the output held by the loop at 0.5 V and at vdd - 0.5 V, idle and sinking 1 mA. The margin is vds - vdss of the PSP model (its own saturation voltage, printed by ngspice as ``vdss``), taken as a magnitude for PMOS devices. The testbench benches/headroom.sp holds four drivers at the four conditions and prints every margin and the least of them as ``headroom_mv``.

The table gives, for each device, the least margin of the four conditions and the condition that sets it, on the schematic of kenab_core, from these runs of 2026-12-25 (after the class-AB loops were given equal finger widths):

- ``signoff sim signoff/kenab_headroom.toml headroom --corner slow_cold``: ss, -40 C, wcs passives; the log at 3.0 V
- ``signoff sim signoff/kenab_headroom.toml headroom --corner fast_hot``: ff, 95 C, bcs passives; the logs at 3.6 V and at 3.0 V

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
     - 2060 (vdd - 0.5 V)
     - 2155 (vdd - 0.5 V)
     - 1811 (vdd - 0.5 V)
   * - inn (fold)
     - 2061 (0.5 V, sinking)
     - 2156 (0.5 V, sinking)
     - 1812 (0.5 V, sinking)
   * - ncas_m (fold)
     - 464 (0.5 V, sinking)
     - 162 (0.5 V, sinking)
     - 165 (0.5 V, sinking)
   * - ncas_o (fold)
     - 419 (vdd - 0.5 V)
     - 120 (vdd - 0.5 V)
     - 115 (vdd - 0.5 V)
   * - bot_m (fold)
     - 116 (vdd - 0.5 V)
     - 157 (vdd - 0.5 V)
     - 155 (vdd - 0.5 V)
   * - bot_o (fold)
     - 116 (vdd - 0.5 V)
     - 156 (vdd - 0.5 V)
     - 153 (vdd - 0.5 V)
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
     - 109 (vdd - 0.5 V)
     - 127 (vdd - 0.5 V)
     - 123 (vdd - 0.5 V)
   * - src_o (fold)
     - 109 (0.5 V, sinking)
     - 126 (0.5 V, sinking)
     - 122 (0.5 V, sinking)
   * - cas_m (fold)
     - 516 (vdd - 0.5 V)
     - 211 (vdd - 0.5 V)
     - 184 (vdd - 0.5 V)
   * - cas_o (fold)
     - 466 (0.5 V, sinking)
     - 133 (0.5 V, sinking)
     - 125 (0.5 V, sinking)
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

The folding sources, the PMOS cascodes above them and the NMOS mirror share the drop between vdd and gate_p and between gate_n and vss, so their margins trade against each other through the two triode devices of kenab_bias (M17 for the folding sources, M16 for the mirror bottoms). The least margin, 109 mV, is on the folding sources at ss, -40 C, 3.0 V. The project's own row ``headroom`` in signoff/kenab_headroom.toml holds the least margin at 100 mV or more at 3.0 V and 3.6 V at every locked corner.

The margins above are at trim code 01. At code 00 the master current falls to 3/4, and the triode drop of M17 falls faster than the folding sources' vdss, so their margin is 97.8 mV at tt, 93.5 mV at slow_cold and 102.1 mV at fast_hot, all at 3.0 V (``signoff sim signoff/kenab_headroom.toml headroom --corner CORNER --at trim1_code=0 --at trim0_code=0``, for CORNER tt, slow_cold and fast_hot, run on 2026-12-25). The row is judged at code 01, the nominal bias.
