# gm/ID table showed nonsense values for pfet_01v8 at L 0.15

The first version of scripts/gmid_tables.py interpolated every curve from its global gm/ID maximum upward in VGS. The pfet_01v8 curve at L 0.15 has a second maximum in deep weak inversion, so the branch was not monotonic and the table listed 0.001 uA/um at gm/ID 16.

The script now walks down from the top of the sweep and stops at the first maximum, and it prints n/a where that branch does not reach a gm/ID value. Note that pfet_01v8 has a flat region near gm/ID 17 at L 0.5 and above, so current densities at gm/ID 16 and 20 are far apart for that device.
