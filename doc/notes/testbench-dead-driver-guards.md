# Testbench guards: a dead driver passed one, a live sample failed another

The headroom testbench printed its least saturation margin without checking that the four drivers were alive. With pd held high every device is off, its saturation voltage is small, and the margins read wide, so the headroom row would pass a powered-down driver. The testbench now prints headroom_mv only if every output sits within 20 mV of its level and the supply current is above 800 uA for the four drivers; with pd_hold=1 at tt it prints none, and the row is not measured (``signoff sim signoff/kenab_headroom.toml headroom --corner tt --at pd_hold=1``, 2026-12-25). benches/blocks/supply.sp got the same check for its single driver.

The idle testbench held the output at rest and after its input step to 20 mV of their ideal levels. At slow_cold, mismatch sample 27 moved the output by 21.6 mV through its own offset, so a live driver printed no figure and the sampled row was not measured (``signoff sim signoff/kenab.toml idle --corner slow_cold --schematic``). Idle now holds the change after the step to 20 mV of the ideal change, which the offset does not move, as the offset testbench does, and the rest level to 50 mV. The same run then gives all 30 samples, and pd held high still gives no figure.
