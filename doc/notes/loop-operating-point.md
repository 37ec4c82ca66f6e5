# Loop testbench without a true operating point at ss, -40 C, bcs passives

The first `make crossings` run on the schematic failed the loop testbench at slow_bcs_cold (ss, -40 C, 3.0 V, bcs resistors and capacitors): dc_gain_low read -118.4 dB and the unity-gain frequency 7.5 MHz, while every other row there was met. The Tian copies sat on their levels, but the open-loop copies sat at 0.003 V and 2.0 V.

The circuit was not at fault. For the nine copies in the deck, dynamic gmin, true gmin and source stepping all failed at that crossing, and ngspice fell back to a transient operating point. The 1 GH inductor that holds the open-loop copies' DC loop has a time constant of days, so the transient never settled them, and the level correction step carried the wrong levels into the second operating point.

The testbench now gives each copy's output and sum node its level as a .nodeset, with which the first operating point converges by gmin stepping at that crossing. After the second operating point it checks that every copy sits within 5 mV of its level and prints no figure otherwise, so a wrong operating point fails its rows instead of giving wrong figures. The same deck with the hints removed prints "an output missed its level" and no figure at slow_bcs_cold. With the hints it gives 99.1 dB, 63.4 deg and 73.2 MHz there, and every figure at tt is unchanged (`signoff sim benches/crossings.toml loop --corner slow_bcs_cold`, `signoff sim signoff/kenab.toml loop --corner tt`, schematic).
