# First integrator layout

The first integrator is drawn as three leaf cells, ota1, cmfb1 and integrator1_network, each its own top cell with every port labelled on metal. The script scripts/layout_integrator1.py places and wires them with gdstk. Each transistor, poly resistor segment and MIM capacitor comes from Magic's device generators of the kit, run once in batch, and the script adds all wiring, taps and wells itself.

You build the three GDS files into build/layout/ with:

    make layout

This needs Magic and the kit under `$PDK_ROOT`, and gdstk (`pip install gdstk==1.0.2`). The generated devices are kept in build/layout/devices/ and reused. `make layout_figure` redraws the picture below with KLayout.

![ota1, cmfb1 and integrator1_network, left to right](integrator1_layout.png)

## Floorplan

Every cell is a stack of rows, with a wiring channel under each row. In a transistor row the gate contacts are joined at the top of each device, and the drain and source columns drop to two metal2 bars below it. From each terminal a metal3 wire runs straight down into the channel, where each net has one metal2 track. Nets that reach more than one channel are joined by metal3 spines to the right of the rows they pass, and the ports are labelled on their spine or track. A tap strip runs along the top of each transistor row, and rows taller than 12 um get a second strip below the devices to stay within the 15 um latch-up distance. The PMOS rows sit in one n-well each.

| Cell | Rows, bottom to top |
|---|---|
| ota1 | Miller capacitors, resistors (XRZEROP/N, XRCASCODE), input pair in two rows, NMOS bias, sinks and output drivers, PMOS sources, cascodes, bias and loads |
| cmfb1 | Sense and reference capacitors, sense and divider resistors, XMSENSE/XMREFERENCE in two rows, NMOS bias, tail and CMC diode, PMOS loads and mirror |
| integrator1_network | C1 in two rows, Rin, Rfb1 and the gate filter resistor, trim bit and reference units in two rows, half-LSB unit with bit and sign steering, NMOS inverters and reset switches, PMOS inverters and reset switches |

## Matching structures

| Devices | Arrangement |
|---|---|
| ota1 XMINP/XMINN | Two units of w = 12 um per side, crossed over two rows (A B above B A), a w = 6 um dummy at each row end |
| cmfb1 XMSENSE/XMREFERENCE | The same quad with units of w = 5 um |
| Rin (XRINP/XRINN) | Two straight segments of 28.65 um per side, interleaved P N P N, a dummy segment at each end |
| Rfb1 (XRFBP/XRFBN) | Four straight segments of 30.5 um per side, interleaved, a dummy segment at each end |
| C1 (XC1P0..3, XC1N0..3) | Eight 51.4 um units in two rows, P N N P above N P P N |
| Trim bits (XMU0, XMU1_0..XMU4_15) | 31 units of w = 1 um, l = 4 um in two rows of 16 bit slots, placed point-symmetric about the array centre |
| Trim reference (XMREF0..XMREF39) | 40 units of the same w = 1 um, l = 4 um, 20 in each row between the bit units, mirrored about the row centre |

All resistors are w = 1 um segments of res_high_po in the network, and segments of one resistor are joined at alternate ends in metal, so LVS merges them into the schematic's device. The segments of the sense and divider resistors of cmfb1 and the XRZEROP/XRZERON pair of ota1 are interleaved in the same way. The dummy segments and dummy transistors are tied to VSS.

In the trim array each bit occupies pairs of slots mirrored through the centre: bit 4 eight pairs, bit 3 four, bit 2 two and bit 1 one. The centre pair holds bit 0 and the only dummy inside the array. A reference unit stands between every two neighbouring bit units, and two stand at each row end and at the row centre, so the reference is mirrored about the centre of each row and shares the bits' centroid. A dummy unit closes each row end. Because the reference and the bits are the same 1 um unit, the narrow-width threshold shift of so narrow a device is common to both and drops out of the mirror ratio (see the failure note on the trim LSB). XMUH (w = 1 um, l = 8 um) is a single device in the steering row.

## Sign-off figures

The figures below come from `signoff run` on a copy of signoff/integrator.toml that reads the layout from a separate build folder (`make layout BUILD=...`), with the trim reference drawn in units. It ended SIGNOFF PASS with zero DRC errors in the KLayout deck and in Magic's full rules, an LVS match for all three cells and the planted Rfb1 segment fault caught by LVS. The phase margins are simulated on the netlists extracted from the layout (capacitance only), in the int1_loop bench with the rest of the loop as schematics.

| Cell | Size (um) | Area (um2) | Wiring capacitance (fF) |
|---|---|---|---|
| ota1 | 54.9 x 163.3 | 8968 | 643 |
| cmfb1 | 67.1 x 173.3 | 11628 | 315 |
| integrator1_network | 224.2 x 282.2 | 63270 | 3896 |

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| First integrator differential phase margin (int1_pm) | at least 45 degrees | 68.0 | 71.7 | 65.0 |
| Common-mode phase margin, printed by the same bench | | 68.9 | 71.1 | 66.9 |

About 1.9 pF of the network's wiring capacitance lies between the plates of C1, about 4.6% of C1 on each side. The extracted netlist holds about 0.09 fF/um2 between the plates of every MIM capacitor on top of the device itself, which matches the metal4-to-metal3 overlap capacitance of Magic's extraction rules, and the Miller capacitors of ota1 carry the same share.

The extracted netlists hold more devices than the schematics, because each finger, unit and resistor segment is extracted as a device, and the dummies stay in. Wide transistors are drawn with few, wide fingers to keep the count down.

| Cell | Transistors, extracted (schematic) | Resistors | Capacitors | Shorted dummies among them |
|---|---|---|---|---|
| ota1 | 42 (19) | 10 (3) | 2 (2) | 4 transistors, 4 resistors |
| cmfb1 | 14 (8) | 24 (4) | 3 (3) | 4 transistors, 4 resistors |
| integrator1_network | 115 (108) | 20 (5) | 8 (8) | 5 transistors, 6 resistors |

## Resistor values after extraction

Each resistor is drawn as straight segments at the schematic's total length, and LVS merges the segments into the schematic's device. Magic names a segment drawn at a standard width by the kit's width model (sky130_fd_pr__res_high_po_0p35 and so on), which is the general res_high_po model at that width, so the name alone changes nothing. Each segment carries its own end resistance, so a resistor of several segments reads a little higher than the schematic's single body. The values at tt below come from an ngspice operating point of the kit's models, one body against the drawn segments.

| Resistor | Drawn | Schematic (kOhm) | Drawn segments (kOhm) |
|---|---|---|---|
| XRSENSEP/N (cmfb1) | 4 x 62.75 um at w = 0.35 | 250.7 | 253.6 |
| XRREFTOP/BOTTOM (cmfb1) | 6 x 67 um at w = 0.35 | 400.9 | 405.7 |
| XRCASCODE (ota1) | 4 x 18.25 um at w = 0.69 | 34.9 | 36.5 |
| XRZEROP/N (ota1) | 1 x 2.3 um at w = 1.41 | 0.808 | 0.808 |
| XRINP/N | 2 x 28.65 um at w = 1 | 18.99 | 19.37 |
| XRFBP/N | 4 x 30.5 um at w = 1 | 40.01 | 41.15 |
| XRGATE | 2 x 30.2 um at w = 1 | 20.00 | 20.38 |

The ratio of Rfb1 to Rin plus the 1 kOhm source rises by 0.9%, which raises the line gain by 0.08 dB.
