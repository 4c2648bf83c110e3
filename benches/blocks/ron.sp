* Karvane bridge on-resistance

.include $header
.include $netlist

* Supply at the bridge pin and gates at the rails
Vvddh vddh 0 {vddh}
Vgpp gpp 0 0
Vgnp gnp 0 0
Vgpn gpn 0 {vddh}
Vgnn gnn 0 {vddh}
Xbridge gpp gnp gpn gnn outp outn vddh 0 bridge

* Line current from OUTP to OUTN
Iline outp outn 10m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Leg P high, leg N low
dc Iline 10m 20m 2m
let high_drop_p = v(vddh) - v(outp)
let low_drop_n = v(outn)
wrdata ron_forward.txt high_drop_p low_drop_n

* Leg P low, leg N high, current reversed
alter Vgpp dc = $vddh
alter Vgnp dc = $vddh
alter Vgpn dc = 0
alter Vgnn dc = 0
dc Iline -10m -20m -2m
let low_drop_p = v(outp)
let high_drop_n = v(vddh) - v(outn)
wrdata ron_reverse.txt low_drop_p high_drop_n
.endc

.end
