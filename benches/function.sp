tidypulse function from power-down, 100 MHz burst with the shortest high and low trigger
.include benches/include/fixture.spice

* the code search uses the triggers at 5 ns and 15 ns with EN high from the operating point
vtrig trigbit 0 pwl(
+ 0n 0 5n 0 5.1n 1 10n 1 10.1n 0 15n 0 15.1n 1 20n 1
+ 20.1n 0 505n 0 505.1n 1 506n 1 506.1n 0 515n 0 515.1n 1 516n 1
+ 516.1n 0 525n 0 525.1n 1 526n 1 526.1n 0 535n 0 535.1n 1 536n 1
+ 536.1n 0 545n 0 545.1n 1 546n 1 546.1n 0 555n 0 555.1n 1 556n 1
+ 556.1n 0 565n 0 565.1n 1 566n 1 566.1n 0 575n 0 575.1n 1 576n 1
+ 576.1n 0 585n 0 585.1n 1 594.5n 1 594.6n 0 595n 0 595.1n 1 604.5n 1
+ 604.6n 0 605n 0 605.1n 1 614.5n 1 614.6n 0 615n 0 615.1n 1 624.5n 1
+ 624.6n 0 625n 0 625.1n 1 634.5n 1 634.6n 0 635n 0 635.1n 1 644.5n 1
+ 644.6n 0 645n 0 645.1n 1 654.5n 1 654.6n 0 655n 0 655.1n 1 664.5n 1
+ 664.6n 0)
ven enbit 0 pwl(0 1 1n 1)
vrsten rstenbit 0 dc 1
vtest testbit 0 dc 0
vsel1 sel1bit 0 dc 0
vsel0 sel0bit 0 dc 0
vphclr phclrbit 0 dc 0

.include benches/include/codesearch.spice

* from power-down: EN rises at 5 ns, and 500 ns later come 8 triggers high for 1 ns and
* 8 high for 9.5 ns (low for 0.5 ns)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
alter @ven[pwl] = [ 0 0 5n 0 5.1n 1 ]
alter @vtrig[pwl] = [ 0n 0 505n 0 505.1n 1 506n 1 506.1n 0 515n 0 515.1n 1 516n 1 516.1n 0 525n 0 525.1n 1 526n 1 526.1n 0 535n 0 535.1n 1 536n 1 536.1n 0 545n 0 545.1n 1 546n 1 546.1n 0 555n 0 555.1n 1 556n 1 556.1n 0 565n 0 565.1n 1 566n 1 566.1n 0 575n 0 575.1n 1 576n 1 576.1n 0 585n 0 585.1n 1 594.5n 1 594.6n 0 595n 0 595.1n 1 604.5n 1 604.6n 0 605n 0 605.1n 1 614.5n 1 614.6n 0 615n 0 615.1n 1 624.5n 1 624.6n 0 625n 0 625.1n 1 634.5n 1 634.6n 0 635n 0 635.1n 1 644.5n 1 644.6n 0 645n 0 645.1n 1 654.5n 1 654.6n 0 655n 0 655.1n 1 664.5n 1 664.6n 0 ]
save v(trig) v(en) v(outp) v(outn) v(xdut.vcm) v(xdut.rs) v(xdut.clamp) v(vdd)
tran 10p 666n 0 50p
wrdata function.txt v(trig) v(en) v(outp) v(outn) v(xdut.vcm) v(xdut.rs) v(xdut.clamp) v(vdd)
.endc
.end
