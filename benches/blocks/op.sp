* Karvane loop filter operating point

.include $header
.include $netlist
$hierarchy

* Supplies and bias
Vvdd vddsrc 0 {vdd}
Rvdd vddsrc vdd 0.2
Ibias vdd ibias 10u
Ven en 0 {vdd}
Xbias ibias en ib_ota1 ib_cmfb1 ib_ota2 ib_cmfb2 ib_trim vdd 0 bias

* DAC at zero through 1k, bridge at its mean level
Vdac dac 0 0.9
Rdacp dac inp 1k
Rdacn dac inn 1k
Vbridge bridge 0 {vddh/2}
Rbridgep bridge outp 5
Rbridgen bridge outn 5

* Loop filter with the logic inputs low
Xint1 inp inn outn outp sum1p sum1n out1p out1n 0 0 0 0 0 0 0 0 vdd 0 vdd vdd ib_ota1 ib_cmfb1 ib_trim vdd 0 integrator1
Xint2 out1p out1n outn outp sum2p sum2n out2p out2n sum1p sum1n 0 0 vdd vdd ib_ota2 ib_cmfb2 vdd 0 integrator2

* DC paths
* The integrators have no DC feedback without the bridge. A differential transconductance
* of 1 uS from each output pair back to its summing nodes holds the outputs together and
* leaves the common mode to the CMFB.
Gdc1p sum1p 0 out1p out1n 1u
Gdc1n sum1n 0 out1n out1p 1u
Gdc2p sum2p 0 out2p out2n 1u
Gdc2n sum2n 0 out2n out2p 1u

.control
set num_threads=1
op
let input1 = (v(inp) + v(inn)) / 2
let feedback = (v(outp) + v(outn)) / 2
let sum1 = (v(sum1p) + v(sum1n)) / 2
let output1 = (v(out1p) + v(out1n)) / 2
let sum2 = (v(sum2p) + v(sum2n)) / 2
let output2 = (v(out2p) + v(out2n)) / 2
print input1
print feedback
print sum1
print output1
print sum2
print output2
.endc

.end
