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
| integrator1_network | C1 bank in seven rows of ten units, NMOS and PMOS bank switches with their inverters, Rin, Rfb1 and the gate filter resistor, trim bit and reference units in two rows, half-LSB unit with bit and sign steering, NMOS inverters and reset switches, PMOS inverters and reset switches |

## Matching structures

| Devices | Arrangement |
|---|---|
| ota1 XMINP/XMINN | Two units of w = 12 um per side, crossed over two rows (A B above B A), a w = 6 um dummy at each row end |
| cmfb1 XMSENSE/XMREFERENCE | The same quad with units of w = 5 um |
| Rin (XRINP/XRINN) | Two straight segments of 28.65 um per side, interleaved P N P N, a dummy segment at each end |
| Rfb1 (XRFBP/XRFBN) | Four straight segments of 30.5 um per side, interleaved, a dummy segment at each end |
| C1 bank (XC1PF0..XC1NT0_0) | 38 units of 26.45 um in a common-centroid array of five rows of eight, inside a ring of 32 dummy units (see C1 bank) |
| Trim bits (XMU0, XMU1_0..XMU4_15) | 31 units of w = 1 um, l = 4 um in two rows of 16 bit slots, placed point-symmetric about the array centre |
| Trim reference (XMREF0..XMREF39) | 40 units of the same w = 1 um, l = 4 um, 20 in each row between the bit units, mirrored about the row centre |

All resistors are w = 1 um segments of res_high_po in the network, and segments of one resistor are joined at alternate ends in metal, so LVS merges them into the schematic's device. The segments of the sense and divider resistors of cmfb1 and the XRZEROP/XRZERON pair of ota1 are interleaved in the same way. The dummy segments and dummy transistors are tied to VSS.

In the trim array each bit occupies pairs of slots mirrored through the centre: bit 4 eight pairs, bit 3 four, bit 2 two and bit 1 one. The centre pair holds bit 0 and the only dummy inside the array. A reference unit stands between every two neighbouring bit units, and two stand at each row end and at the row centre, so the reference is mirrored about the centre of each row and shares the bits' centroid. A dummy unit closes each row end. Because the reference and the bits are the same 1 um unit, the narrow-width threshold shift of so narrow a device is common to both and drops out of the mirror ratio (see the failure note on the trim LSB). XMUH (w = 1 um, l = 8 um) is a single device in the steering row.

## C1 bank

Each side of C1 is 19 units of 1.42 pF (26.45 um square) in four parts: 12 units behind the FULL switch and 4, 2 and 1 units behind the TUNE2, TUNE1 and TUNE0 switches. Every unit's top plate (metal4) is on its summing node, and the bottom plates of a part are joined on their own net (CPF, CP2, CP1 and CP0 on the P side, CNF to CN0 on the N side), which reaches the OTA output through the part's switch. In operation FULL is high and TUNE is 3, so C1 is 15 units, the 21.3 pF of the earlier four 51.4 um units.

The active array is five rows of eight units. Every part except the TUNE0 units is made of pairs mirrored through the array centre, so its centroid is the array's. The two TUNE0 units (P0, N0) take the two centre positions and sit half a column either side of it. P and N units alternate along each row, and two dummies close the middle row. One row of dummies below and above the array and one dummy at each row end make the ring. Dummies have both plates on VSS.

| Row | Units, left to right (P or N side, then part) |
|---|---|
| 5 | NF PF N2 PF NF P2 NF PF |
| 4 | PF NF P2 NF PF N2 PF NF |
| 3 | dummy N1 P1 P0 N0 P1 N1 dummy |
| 2 | NF PF N2 PF NF P2 NF PF |
| 1 | PF NF P2 NF PF N2 PF NF |

The channel under each bank row carries the P-side plate tracks, SUMP, VSS, SUMN and the N-side plate tracks in that order, so no track of one side runs beside a track of the other. In the differential loop a coupling across the sides counts twice. With the tracks in alphabetical order, removing every coupling across the sides from the extracted netlist raised the differential phase margin at fast_hot by 6 degrees, and the order above recovered 2.6 of them. The switch rows keep OUTN and OUTP apart in the same way, with the supplies and gate nets between them.

The switches stand in one NMOS and one PMOS row directly above the array, with the four gate inverters at the left end of each row. They are low-threshold transmission gates with the NMOS at l = 0.15 and the PMOS at l = 0.35. Each NMOS finger is drawn as a device of its own, because the kit's generator puts the gate contacts of a multi-finger device at l = 0.15 on both sides of the diffusion (see the failure note on the bank switch gates).

| Part | Units per side | NMOS | PMOS | On-resistance at ss, -40 C, VDD 1.71 V, output at 0.9 V | Times its part |
|---|---|---|---|---|---|
| FULL | 12 | 10 x 20 um | 5 x 20 um | 54 ohm (limit 59) | 0.91 ns |
| TUNE2 | 4 | 3 x 22 um | 2 x 17 um | 164 ohm (limit 177) | 0.92 ns |
| TUNE1 | 2 | 2 x 16.5 um | 17 um | 332 ohm (limit 354) | 0.93 ns |
| TUNE0 | 1 | 17 um | 8.5 um | 658 ohm (limit 708) | 0.92 ns |

The on-resistances come from an ngspice operating point of the schematic devices at ss, -40 C and VDD 1.71 V, with 10 uA through each switch. At an output of 0.6 V they fall to about an eighth, and at 1.2 V they rise by about 40% (77 ohm for FULL). The NMOS carries about two thirds of each switch because its gate and junction capacitance per ohm is lower, and the switches load the OTA output. With the NMOS and PMOS of equal conductance at l = 0.35, the first integrator's differential phase margin at fast_hot was 5 degrees lower (55.9 against 61.2 degrees, int1_loop with the network as a schematic and ota1 and cmfb1 extracted).

The FULL inverter (w = 4 and 8 um) drives the 200 um of FULL PMOS gate at each search step. The TUNE inverters are the trim bits' minimum size, because TUNE changes only in a calibration.

## Sign-off figures

The figures below come from `signoff run` on a copy of signoff/integrator.toml that reads the layout from a separate build folder (`make layout BUILD=...`), with the C1 bank and its switches drawn. It ended SIGNOFF PASS with zero DRC errors in the KLayout deck and in Magic's full rules, an LVS match for all three cells and the planted Rfb1 segment fault caught by LVS. The phase margins are simulated on the netlists extracted from the layout (capacitance only), with the rest of the loop as schematics: int1_loop with FULL high and TUNE at 3, and int1_search_loop with FULL low, as in a search step.

| Cell | Size (um) | Area (um2) | Wiring capacitance (fF) |
|---|---|---|---|
| ota1 | 54.9 x 163.3 | 8968 | 643 |
| cmfb1 | 67.1 x 173.3 | 11628 | 315 |
| integrator1_network | 311.9 x 498.8 | 155570 | 6836 |

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| First integrator differential phase margin (int1_pm) | at least 45 degrees | 55.8 | 60.0 | 52.8 |
| Common-mode phase margin, printed by the same bench | | 64.0 | 67.1 | 61.8 |
| Differential phase margin, FULL low (int1_search_pm) | at least 45 degrees | 67.3 | 68.2 | 66.3 |
| Common-mode phase margin, FULL low (int1_search_cm_pm) | at least 45 degrees | 65.7 | 68.3 | 63.5 |

With the bank, int1_pm fell from 68.0, 71.7 and 65.0 degrees (four 51.4 um units, no switches). At fast_hot the network as a schematic gives 61.2 degrees against 52.8 extracted, so about 8 degrees go to the wiring of the bank. Most of it is the plate tracks, which run the width of the array in each channel to their spines at its right. Most of the rest is the switches' gate and junction capacitance at the OTA output.

About 2.6 pF of the network's wiring capacitance lies between the summing nodes and their own part plates, about 4.4% of each part on each side, so the parts keep their ratios. A part whose switch is open keeps this capacitance on its summing node in series with its plate net's capacitance to the rest of the cell (about 0.2 pF to VSS for CPF and CNF). The extracted netlist holds about 0.09 fF/um2 between the plates of every MIM capacitor on top of the device itself, which matches the metal4-to-metal3 overlap capacitance of Magic's extraction rules, and the Miller capacitors of ota1 carry the same share.

The extracted netlists hold more devices than the schematics, because each finger, unit and resistor segment is extracted as a device, and the dummies stay in. Wide transistors are drawn with few, wide fingers to keep the count down.

| Cell | Transistors, extracted (schematic) | Resistors | Capacitors | Shorted dummies among them |
|---|---|---|---|---|
| ota1 | 42 (19) | 10 (3) | 2 (2) | 4 transistors, 4 resistors |
| cmfb1 | 14 (8) | 24 (4) | 3 (3) | 4 transistors, 4 resistors |
| integrator1_network | 173 (134) | 20 (5) | 70 (38) | 5 transistors, 6 resistors, 32 capacitors |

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
