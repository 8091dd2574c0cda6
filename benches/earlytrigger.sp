tidypulse trigger while the release timer still runs
.include benches/include/fixture.spice
.option reltol=1e-4

* 100 MHz from 5 ns, then one trigger 5.5 ns after the last, then 100 MHz again; the code
* search uses the triggers at 5 ns and 15 ns
vtrig trigbit 0 pwl(
+ 0n 0 5n 0 5.1n 1 10n 1 10.1n 0 15n 0 15.1n 1 20n 1 20.1n 0 25n 0 25.1n 1 30n 1
+ 30.1n 0 35n 0 35.1n 1 38n 1 38.1n 0 40.5n 0 40.6n 1 45n 1 45.1n 0 50.5n 0 50.6n 1
+ 55n 1 55.1n 0 60.5n 0 60.6n 1 65n 1 65.1n 0)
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
save v(trig) v(outp) v(outn) v(xdut.rs) v(xdut.edge) v(xdut.xswitch.arm)
tran 10p 70n 0 40p
wrdata earlytrigger.txt v(trig) v(outp) v(outn) v(xdut.rs) v(xdut.edge) v(xdut.xswitch.arm)
.endc
.end
