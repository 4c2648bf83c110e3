# Trim LSB came out at 36 nA in the drawn network

The networks deck of the model bench measures the trim DAC's LSB current as the change from code 0 to code 31 over 31. With the first integrator extracted it reads 36.2 nA at tt, 28.8 nA at slow_cold and 43.6 nA at fast_hot, against 50 nA in the schematic, so the LSB is 0.72 mV at the input instead of 1 mV and the trim range is about ±22 mV instead of ±31 mV.

The schematic draws each bit as one device of its full width (1 to 16 um) against a reference of 40 um. The layout builds each bit from 1 um units but the reference from 10 um fingers, so every bit carries the narrow-width threshold shift of a 1 um device while the reference does not. LVS sees the same total widths and passes.

The fix is to draw the reference from 40 units of 1 um, the same geometry as the bit units, and to write the schematic the same way. It has not been made yet, because it changes the drawn network and needs a whole sign-off run. The search itself is not hurt by a smaller LSB (its rounding step shrinks with it), but the range no longer covers the plan's ±31 mV.
