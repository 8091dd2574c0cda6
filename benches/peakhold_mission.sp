tidypulse held peak over a 32-pulse burst entered from mission mode
.include benches/include/fixture.spice

* mission mode from power-up through the code search's two triggers; TEST and PHCLR rise just
* after the third trigger, as the sequencer raises them, PHCLR falls just after the fourth, and
* 32 triggers follow from 45 ns
vtrig trigbit 0 pulse(0 1 5n 100p 100p 4.9n 10n)
ven enbit 0 dc 1
vrsten rstenbit 0 dc 1
vtest testbit 0 pwl(0 0 25.2n 0 25.3n 1)
vsel1 sel1bit 0 dc 0
vsel0 sel0bit 0 dc 0
vphclr phclrbit 0 pwl(0 0 25.2n 0 25.3n 1 35.2n 1 35.3n 0)

.include benches/include/codesearch.spice

* a 50 ps step reads the held peak about one point low at the fast crossings
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(trig) v(outp) v(outn) v(atp) v(atn) v(phclr) v(xdut.holdp) v(xdut.holdn)
tran 10p 364.5n 0 20p
wrdata peakhold.txt v(trig) v(outp) v(outn) v(atp) v(atn) v(phclr) v(xdut.holdp) v(xdut.holdn)
.endc
.end
