# kenab written by Magic lost the rppd implant

kenab was first drawn in the same Magic session as kenab_core, as a new cell holding kenab_core, and written with a second `gds write`. The sign-off's DRC of kenab reported 12 EXTB.c errors (EXTBlock space to pSD) at the Miller resistors, and its LVS found no rppd device, while kenab_core, written first, passed both. The pSD area of kenab.gds was 530 um2 smaller than that of kenab_core.gds, which is about the implant of the fourteen chain units and the two Miller resistors.

kenab was then written for a while as binary GDS records appended to a copy of kenab_core.gds, which no layout engineer could read or change.

kenab is now drawn in Magic again (getcell of kenab_core, the sum-inn bridge painted, the ports labelled). Written in one session with kenab first, it was kenab_core, the second write, that lost the implant: each of the three rppd cells held one pSD shape over its body in kenab.gds (534.7 um2 for the feedback chain) and four small ones in kenab_core.gds (36.0 um2). Resetting the output style with `cif ostyle gdsii` between the writes did not help. Any second write in one session loses it, whichever cell it writes.

`make layout` now runs Magic on the script once for each cell, and LAYOUT_CELL names the one that a run writes. The two files hold kenab_core with the same count of shapes on every layer and datatype (read with KLayout, 2026-12-25), and `signoff run signoff/kenab_core.toml` (2026-12-25) passed DRC and LVS of both cells.
