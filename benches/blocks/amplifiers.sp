* Karvane OTA open-loop gain and offset

.include $header
.include $netlist

* Supplies and bias
Vvdd vddsrc 0 {vdd}
Rvdd vddsrc vdd 0.2
Ibias vdd ibias 10u
Ven en 0 {vdd}
Xbias ibias en ib_ota1 ib_cmfb1 ib_ota2 ib_cmfb2 ib_trim vdd 0 bias

* Network terminals held at their operating voltages
Vin1 in1 0 $input1
Vfeedback fb 0 $feedback
Vsum1 sum1 0 $sum1
Vsum2 sum2 0 $sum2
Vout2 out2 0 $output2

* First OTA with its CMFB, loaded by its own network and by the second network
Xota1 a1p a1n o1p o1n cmc1 ib_ota1 vdd 0 ota1
Xcmfb1 o1p o1n cmc1 ib_cmfb1 vdd 0 cmfb1
Xnetwork1 in1 in1 fb fb sum1 sum1 o1p o1n 0 0 0 0 0 0 0 0 vdd 0 vdd vdd ib_trim vdd 0 integrator1_network
Xload1 o1p o1n fb fb sum2 sum2 out2 out2 sum1 sum1 0 0 vdd vdd vdd 0 integrator2_network
Cwire_o1p o1p 0 50f
Cwire_o1n o1n 0 50f

* Second OTA with its CMFB, loaded by its own network and the comparator
Xota2 a2p a2n o2p o2n cmc2 ib_ota2 vdd 0 ota2
Xcmfb2 o2p o2n cmc2 ib_cmfb2 vdd 0 cmfb2
Xnetwork2 in2 in2 fb fb sum2 sum2 o2p o2n sum1 sum1 0 0 vdd vdd vdd 0 integrator2_network
Vin2 in2 0 $output1
Xcomp o2p o2n 0 q qb vdd 0 comparator
Cwire_o2p o2p 0 30f
Cwire_o2n o2n 0 30f

* Each OTA again with its own bias, loaded only by its wiring (and the comparator for the
* second). Its response is the amplifier's own; the ratio of the two responses gives the
* output resistance that the network's capacitor and resistor load.
Ibias_own vdd ibias_own 10u
Xbias_own ibias_own en ib_ota1_own ib_cmfb1_own ib_ota2_own ib_cmfb2_own ib_trim_own vdd 0 bias
Rtrim_own ib_trim_own 0 1k
Xota1_own b1p b1n u1p u1n cmc1_own ib_ota1_own vdd 0 ota1
Xcmfb1_own u1p u1n cmc1_own ib_cmfb1_own vdd 0 cmfb1
Cwire_u1p u1p 0 50f
Cwire_u1n u1n 0 50f
Xota2_own b2p b2n u2p u2n cmc2_own ib_ota2_own vdd 0 ota2
Xcmfb2_own u2p u2n cmc2_own ib_cmfb2_own vdd 0 cmfb2
Xcomp_own u2p u2n 0 q_own qb_own vdd 0 comparator
Cwire_u2p u2p 0 30f
Cwire_u2n u2n 0 30f

* DC servos
* A servo of gain 1000 behind a 1e9 s time constant sets the input difference that
* nulls the output difference, at the summing node common mode, and is open above 1 nHz.
* The AC drive sits between the servo and the inputs.
Eservo1 servo1 0 o1n o1p 1000
Rservo1 servo1 hold1 1G
Cservo1 hold1 0 1
Edrive1p d1p sum1 hold1 0 0.5
Edrive1n d1n sum1 hold1 0 -0.5
Vac1p a1p d1p dc 0 ac 0.5
Vac1n a1n d1n dc 0 ac 0.5 180
Eservo2 servo2 0 o2n o2p 1000
Rservo2 servo2 hold2 1G
Cservo2 hold2 0 1
Edrive2p d2p sum2 hold2 0 0.5
Edrive2n d2n sum2 hold2 0 -0.5
Vac2p a2p d2p dc 0 ac 0.5
Vac2n a2n d2n dc 0 ac 0.5 180
Eservo1_own servo1_own 0 u1n u1p 1000
Rservo1_own servo1_own hold1_own 1G
Cservo1_own hold1_own 0 1
Edrive1p_own e1p sum1 hold1_own 0 0.5
Edrive1n_own e1n sum1 hold1_own 0 -0.5
Vac1p_own b1p e1p dc 0 ac 0.5
Vac1n_own b1n e1n dc 0 ac 0.5 180
Eservo2_own servo2_own 0 u2n u2p 1000
Rservo2_own servo2_own hold2_own 1G
Cservo2_own hold2_own 0 1
Edrive2p_own e2p sum2 hold2_own 0 0.5
Edrive2n_own e2n sum2 hold2_own 0 -0.5
Vac2p_own b2p e2p dc 0 ac 0.5
Vac2n_own b2n e2n dc 0 ac 0.5 180

.control
set num_threads=1
op
let ota1_offset = v(a1n) - v(a1p)
let ota2_offset = v(a2n) - v(a2p)
let ota1_output = (v(o1p) + v(o1n)) / 2
let ota2_output = (v(o2p) + v(o2n)) / 2
print ota1_offset
print ota2_offset
print ota1_output
print ota2_output
$analysis
.endc

.end
