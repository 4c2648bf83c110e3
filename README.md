# Karvane

Karvane is a switching line driver for the upstream transmitter of an ADSL customer-premises modem, in SKY130. It is a continuous-time, second-order, one-bit delta-sigma loop whose quantizer is a full H-bridge on the 3.3 V supply. Both integrators take their feedback through resistors from the bridge outputs, so supply ripple, dead time and on-resistance imbalance are shaped like quantization noise instead of reaching the line. The loop is clocked at 17.664 MHz, 128 times the 138 kHz band edge, and the gain from the differential input to the line is 2.

```
 INP/INN --[Rin]--+--[ ota1 + cmfb1, C1 ]--[R2]--+--[ ota2 + cmfb2, C2 ]--> comparator --> bridge_mux --> level_shifter --> driver
       trim DAC --+          |                   |         |                 (StrongARM,   (FORCE, EN)   (break-before-make,    |
       input_switch          +<---- resonator ---+---------+                  SR latch)                   VDDH-domain hold)      |
                  +--[Rfb1]--+                   +--[Rfb2]--+                                                                    |
 OUTP/OUTN <------+------------------------------+--------------------------- H-bridge (g5v0d10v5, VDDH) <--------------------+
     |
     +--> LC low-pass and 100 ohm line          karvane_cal (SystemVerilog): RESET, SHORT, FORCE, TRIM, SIGN, ROUND <-- COMP
```

## Results

RESULTS_TABLE

## Using it

The project needs ngspice, Verilator (for `vlnggen`), the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy, and `signoff`, the sign-off command that judges every row of the specification. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. The list of rows that are still unmet or not yet built is signoff/pending.

Run the whole loop at typical and plot the line spectrum (doc/line_spectrum.png):

    make loop

Run the tests of the measurement code:

    make test

`make all` builds the gm/ID tables, the cosimulation library of the calibration logic and the DAC stimuli, and `make signoff` runs the whole sign-off at every corner, which takes about an hour on 8 cores. `bash .ci/run` does what CI does.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One subcircuit per block, and the netlists of the integrators and the top level |
| logic/ | Calibration logic and its cosimulation wrapper |
| benches/ | ngspice decks of the whole loop and the stability benches |
| karvane/ | Measurement code (sine fit, SQNDR, gain, efficiency, offset, phase margin) |
| scripts/ | gm/ID tables, DAC stimuli, cosimulation build, spectrum plot |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| doc/ | Design review, calibration, gm/ID tables, simulation cost and design failures |
