# Obstruction types locked, and metal exclusion that erased vias

The fill exclusion was first painted in kenab_core with the kit's obstruction types (obsactive, obspoly, obsm1 to obsm7) by a plain `paint`. In a scratch cell the written GDS then held no shape at datatype 23 on any layer, and Magic printed no warning. The kit's technology marks these types as locked, and Magic paints no locked type. `tech unlock` on each type before painting mends it.

With the types unlocked, the same scratch cell (Metal1 and Metal2 with a Via1 made by the kit's via procedure, and a substrate tie) lost its Via1 under obsm1 and obsm2, and its tie under obsactive. The kit's paint rules keep Metal1 to Metal5 where an obstruction type is painted over them, but not a via, and the rule for metal6 names obsm5, so obsm6 replaces TopMetal1 (the top-plate strips of the Miller capacitors). Diffusion contacts kept.

The drawing helpers now keep a list of every rectangle and via they draw, and the script paints the whole list again after the metal exclusion, so every via and strip is restored over it. The written metal exclusion then leaves out the core's own wires in each area, where fill cannot go anyway. Activ and GatPoly exclusion stays around the devices and ties (note Activ and GatPoly fill exclusion hide the devices from extraction).

`signoff run signoff/kenab_core.toml` (2026-12-25, extracted layout) ended in SIGNOFF PASS, and Magic extracted 310 devices from each cell, the 309 of the layout before and the new mirror_p clamp. KLayout found the nine exclusion layers at datatype 23 over the four areas, and, on each metal layer, the exclusion and the core's own shapes together cover every area whole.
