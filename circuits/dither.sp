* Comparator dither

.subckt dither DP1 DP0 DN1 DN0 SUMP SUMN VDD VSS

* Unit capacitor Cd, 32 fF
* One unit moves the second integrator's output by Cd*VDD/C2, 6.7 mV differential against
* 8.6 pF, so the levels -3 to +3 span +-20 mV at the comparator. A larger dither costs in-band
* SNDR at slow_cold (0.7 dB at 20 mV, 2 dB at 30 mV in the loop model).
* The 2*Cd pairs are two separate units, because a copy made with m shares one mismatch draw.
XCP1A SUMP cp1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCP1B SUMP cp1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCP0 SUMP cp0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCN1A SUMN cn1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCN1B SUMN cn1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCN0 SUMN cn0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

* Edge resistors, 58k for the pairs and 116k for the units
* A logic edge straight onto the capacitors lifts a summing node and its output together by up
* to 0.3 V before ota2 recovers. Through these resistors both pairs charge with about the same
* time constant, the output jumps by 50 to 70 mV at most against the step, and the step is
* within 2 % of its final value when the comparator decides. Longer resistors leave more of the
* step for the next decision, because their own capacitance slows the edge further.
XRP1 DP1 cp1 VSS sky130_fd_pr__res_high_po w=1 l=175
XRP0 DP0 cp0 VSS sky130_fd_pr__res_high_po w=1 l=350
XRN1 DN1 cn1 VSS sky130_fd_pr__res_high_po w=1 l=175
XRN0 DN0 cn0 VSS sky130_fd_pr__res_high_po w=1 l=350

* Wire estimates
* The drive tracks run 150 um from the logic buffers, the summing node taps are short.
Cwire_dp1 DP1 VSS 25f
Cwire_dp0 DP0 VSS 25f
Cwire_dn1 DN1 VSS 25f
Cwire_dn0 DN0 VSS 25f
Cwire_cp1 cp1 VSS 2f
Cwire_cp0 cp0 VSS 2f
Cwire_cn1 cn1 VSS 2f
Cwire_cn0 cn0 VSS 2f
Cwire_sump SUMP VSS 3f
Cwire_sumn SUMN VSS 3f

.ends dither
