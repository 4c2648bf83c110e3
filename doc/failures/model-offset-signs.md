# Model offsets entered with the wrong sign

The model bench built each mismatch seed's offsets from the block decks and ran the logic's search on them. The amplifiers deck gives an OTA's offset as the input voltage that would make the output imbalance that the OTA shows with its inputs shorted, which is the voltage that its follower output reads in reset. The model's offset is the summing-node voltage at which the output is balanced, which is minus that. The bench passed the block figure on unchanged, so both amplifier offsets entered with the wrong sign against the comparator offset and the FORCE leg mismatch.

The model also turned the Rfb1 mismatch into a current of the wrong sign. The P summing node takes its Rfb1 current from OUTN, so a longer P side brings less of the current that the 0.5 V between the bridge and summing-node common modes drives, and pulls the differential current down.

Each term's residual alone keeps its size, so the budget rows by term did not change, but every seed's untrimmed and trimmed offsets combined the terms wrongly. On the same block figures at tt (the model bench run of the tt study in the calibration logic guide) and with the round unit still at half an LSB, the worst untrimmed offset of the four seeds went from 6.87 to 6.33 mV and the worst trimmed offset from 4.76 to 2.89 mV.

The error showed when the search was compared with the calibration bench sample by sample. With each sample's own follower outputs taken at the block decks' sign, the model's second integrator output at the six decisions missed the transistors' by 70 to 125 mV, and with the sign corrected it agreed within 15 mV.

Fix: the model bench negates the block decks' amplifier offsets, and the model takes the Rfb1 mismatch as the P side less the N side over their mean, the block decks' definition. Two model tests hold the signs. A positive block-deck ota1 offset must give a positive untrimmed offset, and a longer P-side Rfb1 a negative one.
