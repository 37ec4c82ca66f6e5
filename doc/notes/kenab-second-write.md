# kenab written by Magic lost the rppd implant

kenab was first drawn in the same Magic session as kenab_core, as a new cell holding kenab_core, and written with a second `gds write`. The sign-off's DRC of kenab reported 12 EXTB.c errors (EXTBlock space to pSD) at the Miller resistors, and its LVS found no rppd device, while kenab_core, written first, passed both. The pSD area of kenab.gds was 530 um2 smaller than that of kenab_core.gds, which is about the implant of the fourteen chain units and the two Miller resistors.

The script now writes kenab as one more GDS structure appended to a copy of kenab_core.gds: an SREF of kenab_core, the metal3 bridge from sum to inn, and the ports on metal4. The cells under kenab are then exactly those that kenab_core's checks passed.
