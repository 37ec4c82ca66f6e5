# Testbench levels at gain -2

The first cut of the second gain setting ran the testbenches unchanged at gain2_code = 1. Their source levels were scaled by 1.1, the factor that gives 1 V at the output for 1.1 V at the source at gain -1, where the 1 kohm source and the 10 kohm Rin divide. At gain -2 the same source drove the output to 3.3 Vpp, which clipped at both rails: the drive testbench read a gain of 1.876 and a THD of -23.7 dBc at tt (`signoff sim signoff/kenab.toml drive --corner tt --schematic --at gain2_code=1`, schematic, 2026-12-25).

With gain G = 1 + gain2_code, Rin is 20 kohm/(1 + G) and Rf is 20 kohm G/(1 + G), so the source must move (21 + G)/(20 G) times the wanted output change, which is 1.1 at gain -1 and 0.575 at gain -2. The fixture now gives this factor as source_scale, and every testbench scales its source levels and its ideal output levels by it. The same run then reads a gain of 1.9999 and a THD of -98.1 dBc, and with pd held high it writes no record and prints no THD.
