# Leg pulse-width mismatch from delay lines

The first switching path placed its padding delay (a current-limited inverter into a 200 fF MIM capacitor) at the input of each level shifter, and made the dead time with a second such stage in the VDDH domain. In the calibration bench at tt, with mismatch, force_error_mv reached 20 mV and the trimmed offset 27 mV, against 2 mV. A delay of several ns built from small devices has a mismatch of hundreds of ps between its rising and falling edges, and in FORCE that difference becomes a DC difference between the legs, which the search trims out and the closed loop then shows as an offset of the other sign.

The padding delay now sits in bridge_mux on the Q and QB paths only, which FORCE bypasses, because in operation the loop shapes a leg's timing error like dead time. The dead time is now made in the driver from the bridge gates themselves: each switch turns on once the driver sees the other gate off. The shifter's cross-coupled pair was widened for matching. In a test of the switching path alone in FORCE at tt, run by hand with ngspice, five mismatch seeds gave a leg difference of -1.8 to 0.7 mV at the bridge, which is about 17 ps of pulse width (one sigma).
