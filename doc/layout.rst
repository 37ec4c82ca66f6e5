Layout of kenab_core
====================

kenab_core, the five leaves with the feedback network, is drawn by one Magic Tcl script, layout/kenab_core.tcl. Every device comes from the kit's generators (sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim), with its length, finger width and finger count read from the leaf netlists in build/netlist when the script runs, so that a resized leaf needs only ``make layout``. The script stops if a device of the netlists is not drawn with all its fingers, if a device does not land in the top cell, or if two metal2 drops in one channel come closer than the spacing rule. Finger widths are rounded to 10 nm, which moves no total width by more than 0.03 % (ab.Mcns, 76.7 um in 9 fingers). The drawn core measures 40695 um2 (figure kenab_core.area_um2 of ``signoff run signoff/kenab_core.toml``, 2026-12-25).

.. image:: kenab_core_layout.png
   :width: 45 %

``make layout`` writes build/layout/kenab_core.gds, and ``make layout-png`` draws doc/kenab_core_layout.png from it with layout/kenab_core_png.py. The LVS schematic, build/netlist/kenab_core.spice, is written by ``make core-netlist`` from the leaf netlists and cells/kenab_core.spice.

Floorplan
---------

The devices stand in rows, each with a routing channel above it. Every terminal rises on metal2 to a metal3 track of its net in the channel of its own row, and a net that leaves its row runs on a metal4 spine in a band on the right-hand side. The rows are right-aligned against that band, so the devices that are most sensitive to wiring (the input pair, the feedback array and the tail) sit next to it. The rows, from the bottom:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - row
     - contents
   * - Miller
     - R1, C1, C2 and R2 of kenab_comp, each half mirrored about the middle, below the output pair
   * - output
     - the two class-AB loops mirrored about the output pair (Mabp, Mcp2, Mcp1, Moutp, then Moutn, Mcn1, Mcn2, Mabn), each chain beside its output device. Within each loop every finger has one width and one orientation: 8 um for Mcp1, Mcp2, Mabp, Mrpp and Moutp (2, 2, 2, 2 and 30 fingers, l = 0.4 um), 7.5 um for Mcn1, Mcn2, Mabn, Mrpn and Moutn (1, 2, 2, 2 and 18 fingers, l = 0.45 um), so that the quiescent current follows the finger counts
   * - class-AB
     - the replica pair Mrpp and Mrpn, Mcns, Mcps and the power-down clamps
   * - folding (two rows)
     - src_m and src_o in alternating units, the second row starting with the other device, with a dummy at each end; cas_m beside the first row and cas_o beside the second
   * - mirror
     - bot_m and bot_o as a b b a in two-finger units with a dummy at each end, then ncas_m and ncas_o
   * - feedback
     - the tail, the feedback array and the dummy row below the input pair
   * - pair (two rows)
     - inp and inn as a cross-quad of half devices (inp, inn over inn, inp), with a dummy at each end of both rows
   * - bias
     - the dummy row above the input pair, the small bias devices and the power-down switches
   * - bias mirrors
     - M2, M4, M7 and M10 (l = 2 um) and M1, M3, M6 and M9 (l = 0.5 um) as one-finger units spread evenly about the middle of each array, dummies at both ends
   * - bias PMOS
     - M11, M12 and M14 in the same way, then M17, M18, M20, M22 and M23

The feedback array holds twelve rppd units of 2 um by 15.205 um in one guard ring, in the order dummy, Rin1, Rf5, Rf4, Rin2, Rin3, Rf3, Rf2, Rin4, Rin5, Rf1, dummy. The two ends of every unit are wired through the channel, except the sum ends of Rin5 and Rf1, which are adjacent and joined by a short metal1 strap that carries the sum label.

Dummies are shorted devices, gate, source and drain on vss (NMOS) or vdd (PMOS). The sign-off's LVS drops them and reports the 67 devices of the schematic matched.

Ties and supplies
-----------------

Every row of NMOS devices has a substrate tie strip under it, and every PMOS group its own well with a tie strip, so no N+ area outside a well is farther from a tie than the height of its row, about 12 um, against the 20 um of LU.b. The output devices sit in guard rings of four separate strips each (moutn_south, moutn_west, moutn_north, moutn_east, and the same for moutp), which the script draws on lines of their own. Tie strips are 0.4 um wide, because the kit's thick-oxide rule (TGO.f, 0.86 um) fails on the oxide grown around a narrower strip.

The supplies and out leave the output row on metal3 tracks 10 um wide and run to the ports on metal4 spines 10 um wide, so that 10 mA of output current loads them with 1 mA per um of width. Each output finger reaches those tracks through a 0.5 um metal2 drop.

Ports
-----

Every port is labelled on metal in the top cell, in the order of cells/kenab_core.spice.

.. list-table::
   :header-rows: 1

   * - port
     - label
   * - vdd, vss, out
     - metal4 spine, 10 um wide
   * - in, inn, vcm, ibias, pd, trim1, trim0
     - metal4 spine, 0.3 um wide
   * - sum
     - metal1 strap between the sum ends of Rin5 and Rf1

The sum node is the most sensitive node of the loop (review finding R9), so it has no track of its own, and the strap lies at the top of the feedback array below the input pair. inn rises from the gate bars of the pair halves to the channels of the two pair rows and to a short spine. In the extracted netlist of ``signoff run signoff/kenab_core.toml`` of 2026-12-25 (build/signoff/kenab_core/netlists/kenab_core.spice, its Cw capacitors summed), the wiring capacitance of sum is 1.0 fF and that of inn is 27.4 fF, 9.6 fF of it to vss, 8.6 fF to the tail and 4.7 fF to vcm.

Sign-off
--------

signoff/kenab_core.toml judges the drawn core on its own, at tt, slow_hot and fast_cold with the values of the locked corners. Its one row is the open-loop unity-gain frequency of benches/core.sp, which breaks the loop between sum and inn with 1 GH and loads out with 10 pF, with the output at mid-supply. In ``signoff run signoff/kenab_core.toml`` of 2026-12-25, on the extracted layout, DRC finds no error, LVS matches, the verdict is SIGNOFF PASS, and the row reads 64.7 MHz at tt, 49.0 MHz at slow_hot and 84.3 MHz at fast_cold against the specification's 30 MHz. The open-loop DC gain in the same runs is 102.1 dB, 100.4 dB and 103.8 dB.

Rule script and planted layout faults
-------------------------------------

``make rules`` runs the project's own rule script, layout/rules.tcl with layout/rules.py, on build/layout/kenab_core.gds. On 2026-12-25 it printed lu_b_max_um = 12.500 (margin 7.500 um to the 20 um of LU.b) and wide-metal margins of 0.010 um (Metal2), 0.110 um (Metal3) and 0.760 um (Metal4); Metal1, Metal5 and TopMetal2 have no line that the wide-metal rules judge.

Two patches of layout/kenab_core.tcl, each marked as a deliberate test bug in its first lines, were run through ``make rules`` on a copy of the project on 2026-12-25:

- tests/faults/output_nmos_ring_removed.patch deletes all four substrate strips of the ring around the output NMOS. The rule script reports LU.b broken, 22.137 um from an N+ area of the output row to the nearest tie. It is the [[fault]] output_nmos_ring_removed of signoff/kenab.toml.
- tests/faults/output_nmos_strip_removed.patch deletes only the south strip. The largest distance stays 12.500 um, because the strip under the row and the other three sides still lie within 20 um of every N+ area, so the rule script passes it. This is a listed miss: LU.b, which asks only for a tie within 20 um, does not require a closed ring, and no rule of the script checks that the ring is closed. It is not a [[fault]] entry.

Traps met
---------

- The generator names each cell after a short hash of its parameters, and two different devices can meet on one name (a 5 um two-finger NMOS and a 1 um one-finger NMOS of the same length did), the second being drawn into the first. The script varies a parameter that the generator ignores until the name is free.
- The kit's via procedures read the box in internal units, so the script switches units around each call.
- Magic writes no EXTBlock (111/0) over rppd, and without it the resistor reads as plain poly. The script writes the blocks as a small GDS of their own and reads it back read-only, so that Magic copies it into the output unchanged.
- A cell may not be placed twice on one spot, so each device is generated off to the side and then moved to its place.
