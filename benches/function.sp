tidypulse function in a 100 MHz burst, shortest high and shortest low trigger
.include benches/include/fixture.spice

* 8 triggers high for 1 ns, then 8 high for 9.5 ns (low for 0.5 ns)
vtrig trigbit 0 pwl(0 0 5n 0 5.1n 1 6n 1 6.1n 0 15n 0 15.1n 1 16n 1 16.1n 0 25n 0 25.1n 1 
+ 26n 1 26.1n 0 35n 0 35.1n 1 36n 1 36.1n 0 45n 0 45.1n 1 46n 1 46.1n 0 55n 0 55.1n 1 
+ 56n 1 56.1n 0 65n 0 65.1n 1 66n 1 66.1n 0 75n 0 75.1n 1 76n 1 76.1n 0 85n 0 85.1n 1 
+ 94.5n 1 94.6n 0 95n 0 95.1n 1 104.5n 1 104.6n 0 105n 0 105.1n 1 114.5n 1 114.6n 0 115n 0 
+ 115.1n 1 124.5n 1 124.6n 0 125n 0 125.1n 1 134.5n 1 134.6n 0 135n 0 135.1n 1 144.5n 1 
+ 144.6n 0 145n 0 145.1n 1 154.5n 1 154.6n 0 155n 0 155.1n 1 164.5n 1 164.6n 0)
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
save v(trig) v(outp) v(outn) v(xdut.vcm) v(xdut.rs) v(xdut.clamp) v(vdd)
tran 10p 166n 0 50p
wrdata function.txt v(trig) v(outp) v(outn) v(xdut.vcm) v(xdut.rs) v(xdut.clamp) v(vdd)
.endc
.end
