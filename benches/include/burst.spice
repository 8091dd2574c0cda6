* mission-mode 100 MHz burst from 5 ns, code search, then 8 triggers; the last window ends at 85 ns

vtrig trigbit 0 pulse(0 1 5n 100p 100p 4.9n 10n)
ven enbit 0 dc 1
vrsten rstenbit 0 dc 1
vtest testbit 0 dc 0
vsel1 sel1bit 0 dc 0
vsel0 sel0bit 0 dc 0
vphclr phclrbit 0 dc 0

.include benches/include/codesearch.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(trig) v(outp) v(outn) v(xdut.rs) v(xdut.xcore.pu) v(xdut.xcore.pd) v(xdut.t) v(xdut.rsb) v(xdut.clamp) v(xdut.clampb) v(xdut.vcm)
tran 10p 86n 0 40p
wrdata residual.txt v(trig) v(outp) v(outn) v(xdut.rs) v(xdut.xcore.pu) v(xdut.xcore.pd) v(xdut.t) v(xdut.rsb) v(xdut.clamp) v(xdut.clampb) v(xdut.vcm)
.endc
