# Trim LSB came out at 36 nA in the drawn network

The networks deck of the model bench measures the trim DAC's LSB current as the change from code 0 to code 31 over 31. With the first integrator extracted it read 36.2 nA at tt, 28.8 nA at slow_cold and 43.6 nA at fast_hot, against 50 nA in the schematic, so the LSB was 0.72 mV at the input instead of 1 mV and the trim range about ±22 mV instead of ±31 mV.

The schematic drew each bit as one device of its full width (1 to 16 um) against a reference of 40 um. The layout built each bit from 1 um units but the reference from 10 um fingers, so every bit carried the narrow-width threshold shift of a 1 um device while the reference did not. LVS saw the same total widths and passed.

## Fix

The reference is now 40 separate units of w = 1 um, l = 4 um, the geometry of the bit units. They stand between the bit units in the two rows of the array, mirrored about each row's centre, so the reference shares the bits' centroid and the dummies stay where they were (the first integrator layout guide has the arrangement). The schematic draws the reference and every bit from the same units as separate instances, so it reads the same currents as the layout and each unit gets its own mismatch draw.

## Measured LSB

| Netlist | tt (nA) | slow_cold (nA) | fast_hot (nA) |
|---|---|---|---|
| Extracted layout, reference in 10 um fingers | 36.2 | 28.8 | 43.6 |
| Extracted layout, reference in 1 um units | 52.2 | 48.9 | 54.4 |
| Schematic, each bit and the reference one wide device | 50.0 | 45.6 | 53.1 |
| Schematic, reference and bits in 1 um units | 52.2 | 48.9 | 54.4 |

The figures are trim_lsb_a of the block decks (`python3 -m karvane.blocks`), run as a command bench by `signoff sim CONFIG blocks --corner C -j 1` on copies of signoff/karvane.toml, without mismatch. In the first two rows ota1, cmfb1 and integrator1_network were extracted from the layout built before and after the change. In the last two rows the three cells were schematics. The first row repeats the figures of the model bench in the sign-off run.

The drawn LSB now equals the schematic's at every corner. Through the 20 kOhm input it is 1.04 mV at tt, 0.98 mV at slow_cold and 1.09 mV at fast_hot, so the 31 codes reach ±32.4, ±30.3 and ±33.7 mV. The LSB sits 4% above 50 nA at tt because the bit units work at the summing node's 1.11 V while the diode-connected reference sits at 0.55 V. An ngspice operating point at tt gives 52.5 nA for one unit at 1.11 V against 50.0 nA at the reference's 0.55 V.

The sign-off of the drawn first integrator passed on the new layout (the first integrator layout guide has its figures). The whole-loop benches and the calibration bench have not been run on it yet.
