* First integrator loop stability bench

.include ../circuits/bias.sp
.include ../circuits/ota1.sp
.include ../circuits/cmfb1.sp
.include ../circuits/integrator1_network.sp
.include ../circuits/integrator2.sp
.include ../circuits/comparator.sp

* Probe drives and tuning bits, set by the runs below
.param vdm=0 idm=0 vcm=0 icm=0 bit2=0 bit1=1 bit0=1

* Supplies and bias
Vvdd vddsrc 0 {vdd}
Rvdd vddsrc VDD 0.2
Ibias VDD IBIAS 10u
Xbias IBIAS VDD ib_ota1 ib_cmfb1 ib_ota2 ib_cmfb2 ib_trim VDD 0 bias

* DAC at zero through 1k, bridge at its mean level through its on-resistance
Vdac dac 0 0.9
Rdacp dac INP 1k
Rdacn dac INN 1k
Vbridge bridge 0 {vddh/2}
Rbridgep bridge FBP 5
Rbridgen bridge FBN 5

* Tuning code, both banks alike
Vtune2 TUNE2 0 {bit2*vdd}
Vtune1 TUNE1 0 {bit1*vdd}
Vtune0 TUNE0 0 {bit0*vdd}

* First integrator, broken at the OTA outputs and at CMC, FULL high
Xnetwork INP INN FBP FBN SUMP SUMN OUTPY OUTNY 0 0 0 0 0 0 0 0 VDD TUNE2 TUNE1 TUNE0 ib_trim VDD 0 integrator1_network
Xota SUMP SUMN OUTPX OUTNX CMCY ib_ota1 VDD 0 ota1
Xcmfb OUTPY OUTNY CMCX ib_cmfb1 VDD 0 cmfb1

* Differential probe
Vdmp OUTPX OUTPY dc 0 ac {vdm}
Vdmn OUTNX OUTNY dc 0 ac {vdm} 180
Idmp 0 OUTPX dc 0 ac {idm}
Idmn 0 OUTNX dc 0 ac {idm} 180

* Common-mode probe
Vcmc CMCX CMCY dc 0 ac {vcm}
Icmc 0 CMCX dc 0 ac {icm}

* Second integrator and comparator as the load
Xint2 OUTPY OUTNY FBN FBP SUM2P SUM2N OUT2P OUT2N SUMP SUMN 0 TUNE2 TUNE1 TUNE0 ib_ota2 ib_cmfb2 VDD 0 integrator2
Xcomp OUT2P OUT2N 0 Q QB VDD 0 comparator

* Operating point paths
* The integrators have no DC feedback without the bridge. A differential transconductance
* of 1 uS from each integrator's outputs back to its summing nodes holds the outputs apart
* by no more than the offset, and leaves the common mode to the CMFB as C1 does. A resistor
* in its place also couples the output common mode into the input pair and folds the DC curve.
Gdc1p SUMP 0 OUTPY OUTNY 1u
Gdc1n SUMN 0 OUTNY OUTPY 1u
Gdc2p SUM2P 0 OUT2P OUT2N 1u
Gdc2n SUM2N 0 OUT2N OUT2P 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Step through every tuning code
foreach b2 0 1
 foreach b1 0 1
  foreach b0 0 1
   alterparam bit2=$b2
   alterparam bit1=$b1
   alterparam bit0=$b0
   let code = 4*$b2 + 2*$b1 + $b0
   set code = "$&code"
   echo tuning code $code

   * Differential loop
   alterparam vdm=1
   reset
   ac dec 40 1 3G
   let vx = (v(OUTPX) - v(OUTNX)) / 2
   let vy = (v(OUTPY) - v(OUTNY)) / 2
   set voltage_run = $curplot
   alterparam vdm=0
   alterparam idm=1
   reset
   ac dec 40 1 3G
   let iy = (i(Vdmp) - i(Vdmn)) / 2
   let re_vx = real({$voltage_run}.vx)
   let im_vx = imag({$voltage_run}.vx)
   let re_vy = real({$voltage_run}.vy)
   let im_vy = imag({$voltage_run}.vy)
   let re_iy = real(iy)
   let im_iy = imag(iy)
   wrdata probe_dm_code{$code}.txt re_vx im_vx re_vy im_vy re_iy im_iy
   alterparam idm=0

   * Common-mode loop
   alterparam vcm=1
   reset
   ac dec 40 1 3G
   let vx = v(CMCX)
   let vy = v(CMCY)
   set voltage_run = $curplot
   alterparam vcm=0
   alterparam icm=1
   reset
   ac dec 40 1 3G
   let iy = i(Vcmc)
   let re_vx = real({$voltage_run}.vx)
   let im_vx = imag({$voltage_run}.vx)
   let re_vy = real({$voltage_run}.vy)
   let im_vy = imag({$voltage_run}.vy)
   let re_iy = real(iy)
   let im_iy = imag(iy)
   wrdata probe_cm_code{$code}.txt re_vx im_vx re_vy im_vy re_iy im_iy
   alterparam icm=0
  end
 end
end
.endc
