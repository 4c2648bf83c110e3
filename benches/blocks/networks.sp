* Karvane integrator networks

.include $header
.include $netlist

* Supplies and bias
Vvdd vdd 0 {vdd}
Ibias vdd ibias 10u
Ven en 0 {vdd}
Xbias ibias en ib_ota1 ib_cmfb1 ib_ota2 ib_cmfb2 ib_trim vdd 0 bias

* First network at its operating voltages
* The outputs carry an antiphase AC drive, so each summing node current gives the
* capacitance that a differential output swing sees.
Vin1p in1p 0 $input1
Vin1n in1n 0 $input1
Vfb1p fb1p 0 $feedback
Vfb1n fb1n 0 $feedback
Vsum1p sum1p 0 $sum1
Vsum1n sum1n 0 $sum1
Vout1p out1p 0 dc $output1 ac 1 180
Vout1n out1n 0 dc $output1 ac 1
Vtrim trim 0 0
Vsign sign 0 {vdd}
Vround round 0 0
Xnetwork1 in1p in1n fb1p fb1n sum1p sum1n out1p out1n 0 trim trim trim trim trim sign round vdd 0 vdd vdd ib_trim vdd 0 integrator1_network

* Second network at its operating voltages, resonator ends held at the first summing nodes
Vin2p in2p 0 $output1
Vin2n in2n 0 $output1
Vfb2p fb2p 0 $feedback
Vfb2n fb2n 0 $feedback
Vsum2p sum2p 0 $sum2
Vsum2n sum2n 0 $sum2
Vout2p out2p 0 dc $output2 ac 1 180
Vout2n out2n 0 dc $output2 ac 1
Vres2p res2p 0 $sum1
Vres2n res2n 0 $sum1
Xnetwork2 in2p in2n fb2p fb2n sum2p sum2n out2p out2n res2p res2n 0 0 vdd vdd vdd 0 integrator2_network

.control
set num_threads=1
$steps
.endc

.end
