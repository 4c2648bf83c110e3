# Bank switch gates shorted to their diffusion

The first drawing of the C1 bank switches with the NMOS at l = 0.15 failed LVS. Every finger of the multi-finger NMOS switches (10, 3 and 2 fingers) was extracted with its gate on the OUTP or OUTN net, so the part nets merged into the OTA outputs and the layout had six nets fewer than the schematic.

At l = 0.15 the fingers are too close for their gate contacts to stand side by side, so Magic's generator puts every other finger's contact below the diffusion, even with botc = 0. The layout script joins the gate contacts above the device and runs the drain and source columns down through the space below it to their metal2 bars, where they landed on the lower gate contacts. Single-finger devices at l = 0.15 and multi-finger devices at l = 0.35 have every gate contact on top and were not affected.

Each NMOS finger of the bank switches is now drawn as a single-finger device, placed side by side in the switch row. LVS merges them into the schematic's devices, and the extracted count is the same as with fingers.
