# Round unit carries 0.64 LSB instead of half

The round unit of the trim DAC (XMUH, w = 1 um, l = 8 um, twice the length of a bit unit) should shift each magnitude step of the search by half an LSB, so that the search rounds to the nearest code. An operating point of the first integrator network at tt, with the DAC at its summing-node operating voltages, gives:

| Network | Bit 0 (nA) | Mean LSB over codes 0 to 31 (nA) | Round unit (nA) | Round unit (LSB) |
|---|---|---|---|---|
| Extracted layout, reference in 10 um fingers | 36.5 | 36.2 | 23.1 | 0.64 |
| Schematic, reference and bits in 1 um units | 52.7 | 52.2 | 33.0 | 0.63 |

The model bench's block decks now print the unit's current as trim_round_a. At slow_cold on the extracted layout with the 1 um reference it is 0.68 LSB. Doubling the length of a 1 um wide device does not halve its current, because the threshold and the mobility of the long device differ from the unit's, so the search tests each trial code against 0.64 LSB below it. It keeps a bit that it should have cleared whenever the offset lies between 0.5 and 0.64 LSB above a code, which biases the kept code by up to 0.14 LSB away from zero (about 0.1 mV at the input).

The loop model's search now takes the round unit's share from the block decks, so its offset budget carries the bias. The circuit has not been changed. A half unit that matches by construction is one bit unit whose drain current is split in two by a matched pair of cascodes, one half to the round bus and one to VDD. It needs a new cell in the DAC array and a check of the summing-node kick through the extra devices.
