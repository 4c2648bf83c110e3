# Output common mode of ota1 sat 23 mV high

In the first cut of ota1, the PMOS bias diode set the gate of the folded-cascode top sources. The diode runs at a source-drain voltage of about 1.2 V while the top sources run at 0.35 V, so the top sources carried 40 uA instead of 44 uA. The sinks then needed less current than cmfb1 delivers at balance, and the error amplifier settled 23 mV away from VDD/2 to make up the difference.

The fix is a cascoded reference (XMPREFERENCE with XMPREFCASCODE on the cascode bias), which holds the reference at the same drain voltage as the top sources. The output common mode at typical then moved to 0.906 V. ota2 uses the same reference.
