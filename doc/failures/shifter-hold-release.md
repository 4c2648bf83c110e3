# Level shifter hold released too early

The first VDDH-domain hold was a plain inverter from VDDH with VDD as its input, driving a pull-down on the shifter node. With 100 ns supply ramps at tt, VDDH first, both legs went high for about 8 ns while VDD rose through 1.1 V. The hold let go at about 1 V, but the long-gate input chain of the shifter was still passing wrong states at that supply, so the shifter was pulled the wrong way, and about 29 mA flowed into the bridge.

The fix slows the release. The sense node now has a 100 fF MIM capacitor to VDDH and a long, narrow pull-down, so the hold stays on for tens of ns after VDD arrives. The capacitor also lifts the sense node at once when VDDH ramps quickly. With 100 ns and 5 us ramps in both orders, the legs stay low at tt, slow_cold and fast_hot, and the current through both switches of a leg stays below 0.01 uA.
