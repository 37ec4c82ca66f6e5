# Activ and GatPoly fill exclusion hide the devices from extraction

The fill exclusion was first drawn on all nine nofill layers of the kit's NoFillerStack (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, datatype 23) over the input pair, the feedback chain and the Miller capacitors. LVS of kenab_core then found 2 rppd devices in the layout against 5 in the schematic, and 61 NMOS against 36. Magic's GDS input maps 1/23 and 5/23 to its obsactive and obspoly types, which live in the same plane as diffusion, poly and the resistor types and replace them where they are painted, so the devices under the exclusion vanished from the extraction. The metal nofill layers have paint rules that keep the metal, and extract cleanly.

Only the metal nofill layers are drawn now. Activ and GatPoly fill must be kept off the matched devices by the chip.
