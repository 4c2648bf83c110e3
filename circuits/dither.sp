* Comparator dither

.subckt dither DP1 DP0 DN1 DN0 SUMP SUMN VDD VSS

* Unit capacitor Cd, 41 fF
* One unit moves the second integrator's output by Cd*VDD/C2, 8.6 mV differential against
* 8.6 pF, so the levels -3 to +3 span +-26 mV at the comparator.
* The 2*Cd pairs are two separate units, because a copy made with m shares one mismatch draw.
XCP1A SUMP cp1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCP1B SUMP cp1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCP0 SUMP cp0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCN1A SUMN cn1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCN1B SUMN cn1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCN0 SUMN cn0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* Edge resistors, 40k
* A logic edge straight onto the capacitors lifts both summing nodes by up to 0.3 V before
* ota2 recovers, past its input pair's linear range. Through 40k the charge arrives over about
* 4 ns, each summing node moves by 70 mV at most and the step settles 20 ns before the decision.
XRP1 DP1 cp1 VSS sky130_fd_pr__res_high_po w=1 l=120
XRP0 DP0 cp0 VSS sky130_fd_pr__res_high_po w=1 l=120
XRN1 DN1 cn1 VSS sky130_fd_pr__res_high_po w=1 l=120
XRN0 DN0 cn0 VSS sky130_fd_pr__res_high_po w=1 l=120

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
