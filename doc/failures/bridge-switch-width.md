# Bridge switch width

The starting sizes of 300 um (NMOS) and 800 um (PMOS) at L 0.5 um gave 6.7 ohm and 8.2 ohm at slow_cold (ss, -40 C, gates at 3.0 V, 0.1 V across the switch), against the limit of 5 ohm. The switches were widened to 420 um and 1400 um.

A single 1400 um instance with nf=140 then failed to load, because no model bin of pfet_g5v0d10v5 covers that width. Each switch is therefore built from m cells of two 10 um fingers, with the junction areas of a two-finger cell.
