# Model amplifiers taken from their loaded response

The first loop model took each OTA's gain and unity-gain frequency from its open-loop response with its own network on the output and the network's far ends held, and drove the summing node from an ideal source with that response. Held at its far end, the integrating capacitor loads the output like a capacitor to ground, which halves the unity-gain frequency (26 MHz against about 62 MHz at fast_hot) and hides the output resistance. In the loop the capacitor's far end is the summing node, so the amplifier does not carry that load, and the current of each bridge edge flows through the capacitor into the output resistance and lifts the output for a few ns.

The model therefore rounded every corner of the second integrator's output over about 10 ns, where the transistors turn within 2 ns and carry a 20 to 60 mV step at each bridge edge. Against transistor runs with a 1 ns largest step, its peak-to-peak swing read 7 % low at tt, 11 % low at slow_cold and 8 % low at fast_hot (medians over eight noise seeds), so the agreement row could not be met with margin.

Fix: the amplifiers deck now also runs a copy of each OTA with its own bias and only its wiring (and, for the second, the comparator) on the output. The copy gives the amplifier's own gain and unity-gain frequency, and the ratio of the two responses gives the output resistance over 5 to 30 MHz (about 0.5 to 0.6 kohm for ota1 and 1.4 to 1.5 kohm for ota2). The model puts each amplifier's single pole behind that resistance, which carries the capacitor's current and the resistive load.
