# ota2 phase margin below 60 degrees

With a nulling resistor of 1.5 kOhm, close to 1/gm of the output driver, the differential loop of the second integrator had 57 degrees of phase margin at typical and 54 degrees at fast_hot. The resistor only cancelled the right half-plane zero, while the light load of ota2 leaves the output pole close to unity gain.

The resistor is now 3.5 kOhm, which places a left half-plane zero a little above unity gain. The margin is then 68 to 79 degrees over the three corners.
