* Karvane integrator noise

.include $header
.include $netlist
$hierarchy

* KLU gives wrong .noise results in this ngspice, and the header selects it, so the
* default sparse solver is selected again here.
.option sparse

* Supplies
Vvdd vddsrc 0 {vdd}
Rvdd vddsrc vdd 0.2
Ven en 0 {vdd}

* Bridge mean level and held summing nodes
* The bridge switches stay out of this deck, because the kit gives a fully-on
* nfet_g5v0d10v5 negative thermal noise.
Vbridge bridge 0 {vddh/2}
Vsum1 sum1 0 $sum1
Vsum2 sum2 0 $sum2
Vout1 out1 0 $output1
Vout2 out2 0 $output2

* First integrator, driven from the DAC through 1k per side
* One source drives both sides in antiphase, so the input-referred density is that of
* the differential DAC voltage.
Ibias1 vdd ibias1 10u
Xbias1 ibias1 en ib_ota1 ib_cmfb1 ib1_ota2 ib1_cmfb2 ib_trim vdd 0 bias
Vdac1 dac1 0 dc 0 ac 1
Vdaccm dac 0 0.9
Edac1p dac1p dac dac1 0 0.5
Edac1n dac1n dac dac1 0 -0.5
Rdac1p dac1p inp 1k
Rdac1n dac1n inn 1k
Xint1 inp inn bridge bridge s1p s1n o1p o1n 0 0 0 0 0 0 0 0 vdd 0 vdd vdd ib_ota1 ib_cmfb1 ib_trim vdd 0 integrator1
Xload1 o1p o1n bridge bridge sum2 sum2 out2 out2 s1p s1n 0 0 vdd vdd vdd 0 integrator2_network
Cwire_o1p o1p 0 50f
Cwire_o1n o1n 0 50f

* Second integrator, driven at its inputs as by the first OTA
Ibias2 vdd ibias2 10u
Xbias2 ibias2 en ib2_ota1 ib2_cmfb1 ib_ota2 ib_cmfb2 ib2_trim vdd 0 bias
Vdac2 dac2 0 dc 0 ac 1
Edac2p i2p out1 dac2 0 0.5
Edac2n i2n out1 dac2 0 -0.5
Xint2 i2p i2n bridge bridge s2p s2n o2p o2n sum1 sum1 0 0 vdd vdd ib_ota2 ib_cmfb2 vdd 0 integrator2
Xcomp o2p o2n 0 q qb vdd 0 comparator
Cwire_o2p o2p 0 30f
Cwire_o2n o2n 0 30f

* DC paths
* A differential transconductance of 10 nS from each output pair back to its summing
* nodes sets the operating point and puts the integrator pole below 100 Hz.
Gdc1p s1p 0 o1p o1n 10n
Gdc1n s1n 0 o1n o1p 10n
Gdc2p s2p 0 o2p o2n 10n
Gdc2n s2n 0 o2n o2p 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(o1p, o1n) Vdac1 dec 40 20k 160k 1
setplot noise1
wrdata noise_int1.txt all
noise v(o2p, o2n) Vdac2 dec 40 20k 160k 1
setplot noise3
wrdata noise_int2.txt inoise_spectrum onoise_spectrum
.endc

.end
