* Whole-loop harness

.include ../circuits/karvane.sp
.include ../circuits/logic_buffers.sp

* DAC source resistance
Rdacp dacp INP 1k
Rdacn dacn INN 1k

* Clock through 50 ohm, rising edges at whole periods from tclock
.param tclock=0
Vclk clksrc 0 PULSE(0 {vdd} {tclock} 1n 1n 27.30616n 56.61232n)
Rclk clksrc CLK 50

* Bias current into the chip
Ibias VDD IBIAS 10u

* Line filter and line
Llinep OUTP linep1 20u
Rlinep linep1 LINEP 2.2
Llinen OUTN linen1 20u
Rlinen linen1 LINEN 2.2
Cline LINEP LINEN 2.2n
Rline LINEP LINEN 100

* Pins, with RST_N, EN and CAL rising at treset, tenable and tcal
.param treset=20n tenable=100n tcal=1
Vrst RST_N 0 PWL(0 0 {treset} 0 {treset+1n} {vdd})
Ven ensrc 0 PWL(0 0 {tenable} 0 {tenable+1n} {vdd})
Ren ensrc EN 50
Vcal CAL 0 PWL(0 0 {tcal} 0 {tcal+1n} {vdd})

* Device under test
Xdut INP INN OUTP OUTN CLK IBIAS EN VDD VDDH 0 COMP RESET SHORT FORCE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SIGN ROUND
+ FULL TUNE2 TUNE1 TUNE0 DP1 DP0 DN1 DN0 karvane

* Calibration logic
Apins [CLK RST_N EN CAL COMP] [d_clk d_rst_n d_en d_cal d_comp] logic_in
Alogic [d_comp d_cal d_en d_rst_n d_clk]
+ [d_tune_fail d_dn0 d_dn1 d_dp0 d_dp1 d_tune2 d_tune1 d_tune0 d_full d_done d_round d_sign d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_force d_short d_reset]
+ karvane_cal_logic
Aouts [d_reset d_short d_force d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_sign d_round d_done
+ d_full d_tune2 d_tune1 d_tune0 d_dp1 d_dp0 d_dn1 d_dn0 d_tune_fail]
+ [l_reset l_short l_force l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_sign l_round l_done
+ l_full l_tune2 l_tune1 l_tune0 l_dp1 l_dp0 l_dn1 l_dn0 l_tune_fail] logic_out
Xbuffers l_reset l_short l_force l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_sign l_round l_done
+ l_full l_tune2 l_tune1 l_tune0 l_dp1 l_dp0 l_dn1 l_dn0 l_tune_fail
+ RESET SHORT FORCE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SIGN ROUND DONE FULL TUNE2 TUNE1 TUNE0 DP1 DP0 DN1 DN0 TUNE_FAIL
+ VDD 0 logic_buffers
Cdone DONE 0 5f
Ctune_fail TUNE_FAIL 0 5f

* Bridge models
* The logic samples its pins 100 ps after a 0.9 V crossing and drives each output with 100 ps edges.
.model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model karvane_cal_logic d_cosim simulation="$ROOT/build/cosim/karvane_cal_cosim.so" delay=300p
