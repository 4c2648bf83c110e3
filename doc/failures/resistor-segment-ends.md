# Resistor segments and their end resistance

The first cmfb1 layout drew the sense and divider resistors shorter than the schematic, on the assumption that the kit's width model (sky130_fd_pr__res_high_po_0p35), which Magic names for a segment drawn at 0.35 um, reads higher than the general model at the same width. LVS failed, because it compares the summed length of the series segments within 1%. The kit defines each width model as the general res_high_po at that width, and an ngspice operating point at tt gives the same 250.7 kOhm for both at 251 um.

The resistors are now drawn at the schematic's total lengths, and LVS matches. The difference that remains is the end resistance of each extra segment, 1.2% for the four-segment sense resistor and 2.9% for the four-segment Rfb1 (the section on resistor values of the first integrator layout has the table).
