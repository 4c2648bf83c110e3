# Switches near mid-supply at slow_cold

The integrator reset switches and the input short were transmission gates of standard-threshold devices. Near 0.9 to 1 V, at ss, -40 C and VDD 1.71 V, both devices of such a gate sit at or below threshold, so a gate of 1 um NMOS and 2 um PMOS measured 323 kOhm at 0.9 V and 126 kOhm at 1.0 V (ngspice .op of the kit's models). The 4 um first-integrator reset switch was therefore about 30 kOhm, a time constant of about 420 ns against 14 pF, while a search step resets for only 2 clocks (113 ns). In the calibration bench at slow_cold this left 15 to 30 mV on the first integrator output after each step reset, and sample 4 kept code 3 against an untrimmed offset of 7 mV. The input short, rated for 200 ohm, was about 30 kOhm at the same corner.

The switches now use the kit's low-threshold devices at L 0.35 um, which measure at most 8.3 kOhm um at the same corner and voltages. The first-integrator reset is 12 um and 24 um (under 700 ohm, 15 ns against 21 pF), the second-integrator reset is 6 um and 12 um (under 1.4 kOhm against 8.6 pF), and the input short is 42 um and 84 um (under 200 ohm).
