# Activ and GatPoly fill exclusion hide the devices from extraction

The fill exclusion was first drawn on all nine nofill layers of the kit's NoFillerStack (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, datatype 23) as whole rectangles over the input pair, the feedback chain and the Miller capacitors. LVS of kenab_core then found 2 rppd devices in the layout against 5 in the schematic, and 61 NMOS against 36. Magic's GDS input maps 1/23 and 5/23 to its obsactive and obspoly types, which live in the same plane as diffusion, poly and the resistor types. The kit's input rules take Activ and GatPoly out of these types, but the exclusion is read in a read-only cell of its own that holds neither, and in the flattened layout it replaced the devices under it. The metal nofill layers have paint rules that keep the metal, and extract cleanly.

The metal exclusion still covers each area whole. Activ and GatPoly exclusion is now drawn as each area less the box of every device cell, tie strip and resistor guard ring in it, each box grown by 0.2 um, so that no exclusion shape touches a device. The rest of each area lies within 0.7 um of Activ, GatPoly or a resistor body, and the kit's fill generator places no fill there.

`signoff run signoff/kenab_core.toml` (2026-12-25, extracted layout) ended in SIGNOFF PASS with the new exclusion. Magic extracted 309 devices from kenab_core and from kenab (2 cap_cmim, 16 rppd, 115 sg13_hv_nmos, 176 sg13_hv_pmos), the same counts as in the run before the change, and the unity-gain frequencies and wiring capacitance did not change.

The exclusion is now painted in kenab_core itself with the kit's obstruction types, and no longer read back from a cell of its own. In a copy of the project with obsactive and obspoly painted over each area whole, `signoff run signoff/kenab_core.toml --only lvs,drc` (2026-12-25) found 2 rppd against 5 and 62 NMOS against 37 in both cells, as before, and three LU.b errors at the input pair, because obsactive painted in the cell replaced the pair's tie strips, which are painted in kenab_core too. Activ and GatPoly exclusion therefore stays cut around every device, tie strip and guard ring, painted as obsactive and obspoly slabs.
