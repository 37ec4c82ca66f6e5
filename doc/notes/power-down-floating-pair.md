# Power-down current through the floating pair

In the first cut of kenab_ab, power-down clamped gate_p to vdd and gate_n to vss and took the chain currents away, but left the gates of the floating pair (abp and abn) undriven. The idle testbench on the schematic at typical then read 52 uA of supply current 4 us into power-down, 42 uA of it above the 10 uA reference, while an operating point with pd high showed only the reference.

The PMOS chain lost its sink, so abp was left near 1.7 V and charged towards vdd only through the subthreshold current of its own diodes. The floating PMOS, with its source on the clamped gate_p and its gate on abp, stayed on and passed current from the gate_p clamp into the gate_n clamp. The output PMOS also sat 55 mV below its clamp and leaked.

Two clamps were added in kenab_ab: a PMOS from abp to vdd on pdb and an NMOS from abn to vss on pd. Both floating devices are then off in power-down, and the same transient on the schematic reads 10.00 uA, the reference alone, 1 us after pd rises. The idle testbench in `signoff run signoff/kenab.toml` now reads 10.0 uA in power-down at typical, 0.3 nA above the reference.
