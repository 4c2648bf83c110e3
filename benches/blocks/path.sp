* Karvane switching path

.include $header
.include $netlist

* Supplies through 0.2 ohm
Vvdd vddsrc 0 {vdd}
Rvdd vddsrc vdd 0.2
Vvddh vddhsrc 0 {vddh}
Rvddh vddhsrc vddh 0.2

* Clock through 50 ohm with 1 ns edges
Vclk clksrc 0 PULSE(0 {vdd} $clock_start 1n 1n 27.30616n 56.61232n)
Rclk clksrc clk 50

* Comparator inputs through 500 ohm, standing for the output resistance of the second OTA
Vinp inpsrc 0 PWL($input_p)
Vinn innsrc 0 PWL($input_n)
Rinp inpsrc inp 500
Rinn innsrc inn 500

* Mode pins
Ven en 0 {vdd}
Vforce force 0 $force

* Quantizer, shifters, drivers and bridge, wired as in the top level
Xclock clk clki vdd 0 clock_buffer
Xcomp inp inn clki comp compb vdd 0 comparator
Xmux comp compb clki force en lega legb vdd 0 bridge_mux
Xshiftp lega pgp ngp vdd vddh 0 level_shifter
Xshiftn legb pgn ngn vdd vddh 0 level_shifter
Xdrivep pgp ngp gpp gnp vddh 0 driver
Xdriven pgn ngn gpn gnn vddh 0 driver
Xbridge gpp gnp gpn gnn outp outn vddh 0 bridge

* Wire estimates of the top level
Cwire_inp inp 0 30f
Cwire_inn inn 0 30f
Cwire_clki clki 0 30f
Cwire_comp comp 0 20f
Cwire_compb compb 0 20f
Cwire_lega lega 0 20f
Cwire_legb legb 0 20f
Cwire_outp outp 0 200f
Cwire_outn outn 0 200f

* Line filter and line
Llinep outp linep1 20u
Rlinep linep1 linep 2.2
Llinen outn linen1 20u
Rlinen linen1 linen 2.2
Cline linep linen 2.2n
Rline linep linen 100

* Tighter tolerance
* At the header's reltol of 1e-3 the edges land up to 0.5 ns early and the dead time
* reads as an overlap. At 1e-4 they agree with a 20 ps step within 10 ps.
.option reltol=1e-4

* Start with the latch in a known state
.nodeset v(comp)=0 v(compb)={vdd}

.save v(clki) v(outp) v(outn) v(gpp) v(gnp) v(gpn) v(gnn) v(vddh) i(Llinep)
.save v(comp) v(lega) v(pgp) v(ngp)
.save @m.xbridge.xmpp.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xbridge.xmnp.msky130_fd_pr__nfet_g5v0d10v5[vth]
.save @m.xbridge.xmpn.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xbridge.xmnn.msky130_fd_pr__nfet_g5v0d10v5[vth]
.tran 1n $stop

.control
set num_threads=1
run
let clock = v(clki)
let outp = v(outp)
let outn = v(outn)
let gpp = v(gpp)
let gnp = v(gnp)
let gpn = v(gpn)
let gnn = v(gnn)
let comp = v(comp)
let lega = v(lega)
let pgp = v(pgp)
let ngp = v(ngp)
let vddh = v(vddh)
let line_current = i(Llinep)
let vth_pp = @m.xbridge.xmpp.msky130_fd_pr__pfet_g5v0d10v5[vth]
let vth_np = @m.xbridge.xmnp.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vth_pn = @m.xbridge.xmpn.msky130_fd_pr__pfet_g5v0d10v5[vth]
let vth_nn = @m.xbridge.xmnn.msky130_fd_pr__nfet_g5v0d10v5[vth]
set wr_singlescale
set wr_vecnames
wrdata $record clock outp outn gpp gnp gpn gnn vddh line_current vth_pp vth_np vth_pn vth_nn comp lega pgp ngp
.endc

.end
