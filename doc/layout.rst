Layout of kenab_core and kenab
==============================

kenab_core, the six leaves with the feedback chain and the tap switches, is drawn by one Magic Tcl script, layout/kenab_core.tcl, which also draws kenab, the driver as a chip places it. The script sources layout/draw.tcl, which holds the thin drawing helpers (a rectangle, a via, a port label and a call of the kit's generator) and nothing more. Every device comes from the kit's generators (sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim). Its length, finger width, finger count and terminal nets are read from the leaf netlists in build/netlist when the script runs, so a resized or patched leaf is drawn as it stands after ``make netlists layout``. Finger widths are rounded to 10 nm. The script reads as the floorplan: each group of devices is placed at a left edge and a diffusion base written in the script, and each routing channel holds a track list written out in the order that matching needs. The script has 396 lines. The core measures 110.5 um by 204.2 um, 22558 um2 (figure kenab_core.area_um2 of ``signoff run signoff/kenab_core.toml``, 2026-12-25, held to at most 25000 um2 by a goal of that configuration).

.. image:: kenab_core_layout.png
   :width: 45 %

``make layout`` runs Magic on the script twice, once for each cell, because a second GDS write in one Magic session loses the pSD implant over the rppd bodies (note kenab written by Magic lost the rppd implant). The environment variable LAYOUT_CELL names the cell that a run writes, build/layout/kenab_core.gds or build/layout/kenab.gds. Magic writes every layer of both cells except EXTBlock (111/0) over the rppd devices, which the kit's Magic technology does not produce. A short KLayout step, layout/extblock.py, run by the same target with ``${PYTHON_EXE:-python3}``, then adds to each cell that holds PolyRes (128/0) one EXTBlock rectangle, the box of its poly grown by 0.2 um (Rppd.d asks 0.18 um). No other shape is added outside Magic. ``make layout`` also ``make layout-png`` draws doc/kenab_core_layout.png from the first with layout/kenab_core_png.py. ``make core-netlist`` (part of ``make netlists``) writes the LVS schematics: build/netlist/kenab_core.spice holds the leaf netlists and cells/kenab_core.spice, and build/netlist/kenab.spice holds the same with cells/kenab.spice after them.

Floorplan
---------

The devices stand in eight rows, each with a routing channel above it. A terminal rises on a metal2 drop to a metal3 track of its net in the channel of its own row. A net that leaves its row, and every port, has a metal4 spine in a band on the right, from x = 90 um, except inn, whose spine rises over the input pair between the gate vias of its two halves. The rows, from the bottom, with the diffusion base of each:

.. list-table::
   :header-rows: 1
   :widths: 10 10 80

   * - row
     - base (um)
     - contents
   * - 0
     - 0
     - R1 at x = 18 um, C1 at 22 um, C2 at 51 um and R2 at 79.8 um, below the output pair, each capacitor's top plate led out on TopMetal1 on its outer side. The capacitors are 25.04 um square and the nulling resistors 9.5 um long. The row holds capacitors up to 27 um, where C1 and C2 still stand 0.8 um apart against the 0.6 um that M5.f asks beside their wide bottom plates
   * - 1
     - 39.9
     - the two class-AB loops mirrored about the output pair: Mabp, Mcp2, Mcp1, Moutp, then Moutn and Mcn1, Mcn2, Mabn. Within each loop every finger has one width and one orientation, 8 um for Mcp1, Mcp2, Mabp, Mrpp and Moutp (l = 0.4 um) and 7.5 um for Mcn1, Mcn2, Mabn, Mrpn and Moutn (l = 0.45 um), so that the quiescent current follows the finger counts
   * - 2
     - 65.2
     - the replica Mrpp, Mcns with the PMOS clamps, Mrpn and Mcps with the NMOS clamps, then the folded mirror: the mirror_p clamp of kenab_fold (8 um by 0.45 um in two fingers, drain and gate on vdd), then bot_m and bot_o as a b b a in two-finger units between dummies, with ncas_m and ncas_o. The clamp stands outside the left dummy, so the mirror's units, dummies and cascodes keep the neighbours that they had without it
   * - 3, 4
     - 91.9, 111.5
     - src_m and src_o in alternating three-finger units, the second row starting with src_o, a one-finger dummy at each end; cas_m beside the first row and cas_o beside the second
   * - 5
     - 131.1
     - the feedback chain, the NMOS and PMOS tap switches with the gain2 inverter, then the lower half of the input pair (dummy, inn, inp, dummy) and half of the tail
   * - 6
     - 161.7
     - the bias PMOS (M11 and M12 as one-finger units spread evenly about the middle between dummies, then M17, M18, M14, M27, M20, M22 and M23), then the upper half of the input pair (dummy, inp, inn, dummy) and the other half of the tail
   * - 7
     - 186.9
     - the bias NMOS: M2, M4, M10 and M7 (l = 2 um) and M1, M3, M9 and M6 (l = 0.5 um) as one-finger units spread evenly about the middle of each array between dummies, then M5, M8, M13, M19, M28, M15, M16 and M21, M24, M25, M26

The input pair is a cross-quad: inn sits left in the lower row and right in the upper one, each half device has a two-finger dummy at both ends, and the tail stands beside each half in the same row. Dummies are shorted devices on vss (NMOS) or vdd (PMOS), their columns strapped on metal1 to the tie strip below them. The sign-off's LVS drops them.

The feedback chain is one guard ring of fourteen rppd units of 2 um by 12.625 um, in the order dummy, R1, R2, R7, R8, R9, R10, R3, R4, R5, R6, R11, R12, dummy. The units pair off along the chain, and the pairs of the input side (R1 to R6) and of the output side (R7 to R12) alternate as A B B A A B. The junctions inside a pair, and the two junctions where neighbours meet (R8 with R9, and tap_b between R4 and R5), are metal1 straps at the unit ends, so only in, out, tap_a, tap_b and the two other junctions between pairs rise to the channel. The tap switches stand between the chain and the pair, so the tap_a and tap_b tracks are 44 um and 34 um long.

Channel tracks
~~~~~~~~~~~~~~

Tracks are 0.3 um wide at 0.65 um pitch, and vdd and vss 1 um wide, each listed from the bottom of its channel. The channels of the two pair rows list the pair's nets in mirrored order, so fold_m and fold_o see the same neighbours (the tail between them, inn beside fold_m and vcm beside fold_o, both gate nets).

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - row
     - tracks
   * - 0
     - zp, zn, gate_p, gate_n, out (2 um), vss
   * - 1
     - cp1, abp, gate_p, gate_n, abn, cn1, vdd, out and vss (2 um each)
   * - 2
     - pdb, pd, vbp, abp, mirror_p, gate_p, gate_n, mirror_n, abn, vbn, vbnc, bot_m, bot_o, vdd, vss
   * - 3
     - mirror_p, vbpc, fold_m, vbp, fold_o, vdd
   * - 4
     - gate_p, vbpc, fold_o, vbp, fold_m, vdd
   * - 5
     - n2, n10, tap_a, tap_b, gain2b, gain2, in, out, vss, vdd, vbn, vcm, fold_o, tail, fold_m, inn, sum
   * - 6
     - inn, fold_m, tail, fold_o, vcm, vbn, vss, vdd, vbp, vbpc, vbnc, pstack, ncopy, pd, pdb
   * - 7
     - ref, ibias, fixed, low0, leg0, low1, leg1, nstack, trim0, trim1, pd, pdb, vbn, vbnc, vbp, vbpc, vss

The spines in the band stand from left to right in the order ibias, trim0, trim1, pd, pdb, vbnc, vbn, gain2, in, vcm, vbp, fold_m, tail, fold_o, vbpc, gate_n, abn, abp, gate_p, mirror_p, each 0.3 um wide at 0.55 um pitch, then vss, vdd and out, 2 um wide. fold_m and fold_o stand on either side of the tail, between vbp and vbpc. A track of a net without a pin in its row is left out, which happens only in a patched leaf, and the script stops if a pin finds no track of its net in its row.

sum and inn
~~~~~~~~~~~

sum runs on one 0.3 um track, 26 um long, in the channel of row 5, from the sources of the four tap switches to just past the gate via of the lower inn half, where the inn track lies beside it. kenab_core keeps the two apart, so that a testbench can break the loop between them. kenab is drawn by the same script in Magic, as a cell of its own that places kenab_core at the origin with getcell. It holds one metal3 bridge painted across the two tracks, 0.3 um wide and 0.95 um long, and every port of kenab labelled again on metal4 of its own painted over the port's spine.

Ties and supplies
-----------------

Every NMOS group has a substrate tie strip under it, and every PMOS group its own well with a tie strip on the bulk of its devices, so no N+ area outside a well is farther from a tie than the height of its row. The output devices stand in rings of four separate strips each, drawn on lines of their own after the rows. Tie strips are 0.4 um wide, because the kit's thick-oxide rule (TGO.f, 0.86 um) fails on the oxide grown around a narrower strip.

vdd, vss and out are sized for the peak supply current that the step testbench draws, 1.50 mA at fast_cold for the 1 V output step at gain -1 and code 01 (``signoff sim signoff/kenab.toml step --corner fast_cold --schematic`` in a copy of the project whose step deck adds ``meas tran idd_peak_a max supply``, 2026-12-25, schematic). The same copy gave 1.35 mA at tt and 1.24 mA at slow_hot, and the drive testbench at fast_cold 1.20 mA at gain -1 and 1.33 mA at gain -2. Their tracks in the output row and their spines are 2 um wide, which carries 1.50 mA at 0.75 mA per um. The same measure, taken from 0.9 us to the end of the run, in a copy of this revision gave 1.49 mA at fast_cold at gain -2 and code 01, and at code 11 (``--at trim1_code=1 --at trim0_code=1``) 2.26 mA at gain -1 and 2.25 mA at gain -2 while the output slews, more than these tracks are drawn for (2026-12-26, schematic). Each output finger reaches those tracks through a 0.5 um metal2 drop. vdd and vss tracks elsewhere are 1 um wide.

Ports
-----

Every port is labelled on metal in the top cell of its own cell.

.. list-table::
   :header-rows: 1

   * - port
     - kenab_core
     - kenab
   * - vdd, vss, out
     - metal4 spine, 2 um wide
     - metal4 over the core's spine
   * - in, vcm, ibias, pd, trim1, trim0, gain2
     - metal4 spine, 0.3 um wide
     - metal4 over the core's spine
   * - inn
     - metal4 spine over the input pair, 0.3 um wide
     - joined to sum, no port
   * - sum
     - metal3 track in the channel of row 5
     - joined to inn, no port

Fill exclusion and densities
----------------------------

The script paints the kit's fill exclusion in kenab_core itself with the Magic obstruction types of the kit's technology, which Magic writes at datatype 23 (obsactive, obspoly and obsm1 to obsm7 for Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2). It covers three areas, so that a chip's fill cannot land unevenly on the matched devices: the input pair with its tail (both rows and the channel between them), the feedback chain, and each Miller capacitor. The kit's technology locks these types, so the script unlocks them first.

On the seven metal layers the exclusion is painted over each area whole. The kit's paint rules keep the core's own metal where an obstruction type is painted over it, so the written exclusion leaves out the core's own wires in those areas, where no fill can go in any case. Painted over a via, the obstruction type erases it, and obsm6 replaces TopMetal1 (the kit's rule that keeps the metal names obsm5 for metal6). The helpers of layout/draw.tcl therefore keep a list of every rectangle and via that they draw, and the script paints all of them again after the exclusion.

On Activ and GatPoly the exclusion covers each area less the box of every device cell, tie strip and resistor guard ring in it, each box grown by 0.2 um, cut out of the area as horizontal slabs. In a copy of the project with obsactive and obspoly painted over each area whole, ``signoff run signoff/kenab_core.toml --only lvs,drc`` (2026-12-25) found 2 rppd against 5 and 62 NMOS against 37 in both cells, and three LU.b errors, because the exclusion had replaced the tie strips of the pair, which are painted in kenab_core, and hid the devices under it from extraction (note Activ and GatPoly fill exclusion hide the devices from extraction).

The areas and their exclusion, read from build/layout/kenab_core.gds with KLayout's Python module after ``make layout`` on 2026-12-25, are given below. 1/23 and 5/23 have the same shapes. They overlap no Activ (1/0), no GatPoly (5/0) and no PolyRes (128/0), and keep at least 0.2 um from each. Every part of an area that they leave out lies within 0.7 um of Activ, GatPoly or PolyRes. On each metal layer, the exclusion together with the core's own shapes of that layer covers every area whole. kenab.gds holds kenab_core with the same count of shapes on every layer and datatype as kenab_core.gds, the exclusion included.

.. list-table::
   :header-rows: 1

   * - area
     - size (um2)
     - Activ and GatPoly exclusion (um2)
     - Metal1 exclusion (um2)
   * - input pair and tail
     - 972.4
     - 464.1
     - 952.0
   * - feedback chain
     - 563.4
     - 11.3
     - 556.9
   * - C1
     - 782.3
     - 782.3
     - 782.3
   * - C2
     - 782.3
     - 782.3
     - 782.3

The kit's fill generator (``klayout -n sg13g2 -zz -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/scripts/filler.py -rd output_file=OUT.gds IN.gds`` with PDK=ihp-sg13g2, 2026-12-25) was run on a copy of kenab_core.gds with an EdgeSeal (39/0) frame drawn 20 um outside the cell, because the generator fills only inside EdgeSeal. It placed fill on all nine layers around the cell and none on any layer over any of the four areas, counted with KLayout as the area of fill shapes (datatype 22) inside each area.

The densities of kenab_core alone, from the kit's deck (``$PYTHON_EXE run_drc.py --path=kenab_core.gds --topcell=kenab_core --density_only --density_thr=1 --mp=1`` in $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc, 2026-12-25, over the cell's extent of 22558 um2), are below every minimum of the deck. They are figures that the chip's fill must raise around the cell. The deck counts drawn shapes only, so the exclusion does not change them.

.. list-table::
   :header-rows: 1

   * - layer
     - density
     - kit's range
   * - Activ
     - 14.17 %
     - 35 % to 55 %
   * - GatPoly
     - 8.93 %
     - at least 15 %
   * - Metal1
     - 5.40 %
     - 35 % to 60 %
   * - Metal2
     - 7.98 %
     - 35 % to 60 %
   * - Metal3
     - 9.93 %
     - 35 % to 60 %
   * - Metal4
     - 5.17 %
     - 35 % to 60 %
   * - Metal5
     - 7.08 %
     - 35 % to 60 %
   * - TopMetal1
     - 6.32 %
     - 25 % to 70 %
   * - TopMetal2
     - 0 %
     - 25 % to 70 %

Sign-off
--------

signoff/kenab_core.toml judges kenab_core and kenab, at tt, slow_hot and fast_cold with the values of the locked corners. Both cells must pass the kit's DRC deck and LVS against their schematics, and kenab_core must meet its area goal and its one row, the open-loop unity-gain frequency of benches/core.sp, which breaks the loop between sum and inn with 1 GH and loads out with 10 pF. In ``signoff run signoff/kenab_core.toml`` of 2026-12-25, on the extracted layout, DRC finds no error in either cell, LVS matches both, and the verdict is SIGNOFF PASS. Magic extracted 310 devices from each cell (2 cap_cmim, 16 rppd, 116 sg13_hv_nmos and 176 sg13_hv_pmos) in the run with the 4 um clamp, the 309 of the layout before the clamp and the clamp itself, so the exclusion painted in the cell hides no device. With the cascode biases fed from a partly untrimmed current and the clamp at 8 um in two fingers, the run of this revision extracted 312 devices from each cell (119 sg13_hv_nmos and 175 sg13_hv_pmos, one a finger) and ended in SIGNOFF PASS, and its figures are those of the table.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - fast_cold
   * - open-loop unity-gain frequency (MHz, at least 30)
     - 71.2
     - 52.5
     - 94.4
   * - open-loop DC gain at mid-supply (dB)
     - 102.1
     - 100.3
     - 103.9

The wiring capacitance of the nets near the loop's input, from the extracted netlists of the same run (build/signoff/kenab_core/netlists/kenab_core.spice and kenab.spice, their Cw capacitors summed), is given below. The netlist that ``signoff sim signoff/kenab.toml loop`` extracted for its run below (build/signoff/kenab.sim.loop/netlists/kenab_core.spice) holds the same values. The joined node of kenab holds 24.176 fF against 16.319 fF and 7.855 fF on sum and inn of kenab_core, so the join adds 0.002 fF. The testbenches join sum and inn with the core's own wiring on both, so they already carry all of kenab's capacitance there.

.. list-table::
   :header-rows: 1

   * - net
     - wiring capacitance (fF)
   * - sum
     - 16.3 (4.5 to vss, 3.4 to tap_b, 3.1 to gain2, 2.9 to tap_a)
   * - inn
     - 7.9 (7.2 to vss)
   * - sum and inn joined, in kenab
     - 24.2
   * - tap_a
     - 14.9
   * - tap_b
     - 14.7
   * - fold_m
     - 167.4
   * - fold_o
     - 172.0, 2.8 % above fold_m
   * - tail
     - 18.4 (8.2 to fold_o, 7.5 to fold_m)
   * - mirror_p
     - 83.9 on this revision, 84.2 with the 4 um clamp (22.7 to fold_m). The falling overshoot of the 1 V step grows with it (note on the mirror branch held through the falling slew)

The loop testbench on the extracted core of this revision (``signoff run signoff/kenab.toml`` in the CI run of 2026-12-26) gives the phase margins below against the specification's 55 deg, and a unity-gain frequency of 94.4 MHz at fast_cold and 52.5 MHz at slow_hot at either gain. The least phase margin over all five locked corners is 64.1 deg at fast_hot.

.. list-table::
   :header-rows: 1

   * - figure (deg)
     - fast_cold
     - slow_hot
   * - phase_margin_low, gain -1
     - 64.6
     - 71.1
   * - phase_margin_high, gain -1
     - 67.8
     - 72.9
   * - phase_margin_gain2_low, gain -2
     - 73.1
     - 77.6
   * - phase_margin_gain2_high, gain -2
     - 75.4
     - 78.8

Rule script and planted layout faults
-------------------------------------

``make rules`` runs the project's own rule script, layout/rules.tcl with layout/rules.py, on build/layout/kenab_core.gds. On 2026-12-25 it printed lu_b_max_um = 12.500 (margin 7.500 um to the 20 um of LU.b) and wide-metal margins of 0.010 um (Metal2), 0.110 um (Metal3), 0.760 um (Metal4), 0.790 um (Metal5, M5.e) and 0.430 um (Metal5, M5.f, between the bottom plates of C1 and C2). Metal1 and TopMetal2 have no line that the wide-metal rules judge.

Two patches of layout/kenab_core.tcl, each marked as a deliberate test bug in its first lines, were run through ``make netlists layout`` and ``make rules`` in copies of the project on 2026-12-25:

- tests/faults/output_nmos_ring_removed.patch leaves out all four substrate strips of the ring around the output NMOS. The rule script reports LU.b broken, 20.839 um from an N+ area of Moutn to the nearest tie. It is the [[fault]] output_nmos_ring_removed of signoff/kenab.toml.
- tests/faults/output_nmos_strip_removed.patch leaves out only the south strip. The largest distance stays 12.500 um, because the other three strips and the strips of the neighbouring groups still lie within 20 um of every N+ area, so the rule script passes it. This is a listed miss: LU.b asks only for a tie within 20 um and not for a closed ring, and no rule of the script checks that the ring is closed. It is not a [[fault]] entry.

tests/faults/cascode_gate_vbp.patch was applied in a copy in the same way, and ``make netlists layout`` drew the patched core. tests/faults/miller_half_area.patch draws both capacitors at half their area (17.71 um square). Before it was written for the present capacitors, a copy with both capacitors of 26.77 um set by hand to half their area (18.93 um square) was drawn by ``make netlists layout``, and ``signoff run signoff/kenab_core.toml`` in that copy (2026-12-25) matched both cells in LVS with each capacitor's top plate on zp and zn, and ended in SIGNOFF PASS. The sign-off's faults check builds the patched core with every run.

Traps met
---------

- The generator names each cell after a short hash of its parameters, and two devices can meet on one name, the second being drawn into the first. Every new cell is renamed to its instance name at once, which leaves the hashed name free. The 131 devices are 131 cells, and LVS matches every one, including the four tap switches of two equal sizes.
- The kit's via procedures read the box in internal units, so the helpers switch units around each call.
- Magic writes no EXTBlock (111/0) over rppd, and without it the resistor reads as plain poly. layout/extblock.py adds it to the written GDS.
- The kit's technology locks its obstruction types, and a locked type is not painted, without a warning. The script unlocks them (note Obstruction types locked, and metal exclusion that erased vias).
- A metal obstruction type painted over a via erases the via, and obsm6 replaces TopMetal1. Every rectangle and via drawn before the exclusion is painted again after it (same note).
- Activ and GatPoly obstruction over a device or a tie strip replaces it or hides the device from extraction, so those two layers are painted only around the devices (note Activ and GatPoly fill exclusion hide the devices from extraction).
- A second GDS write in one Magic session loses the pSD implant over the rppd bodies, in whichever cell is written second, so Magic runs once for each cell (note kenab written by Magic lost the rppd implant).
- Metal5 beside the wide bottom plate of a Miller capacitor must keep 0.6 um (M5.f), which the kit's DRC deck does not check and the rule script does (note Miller capacitors placed closer than M5.f allows).
- A cell may not be placed twice on one spot, so each device is generated off to the side and then moved to its place.
