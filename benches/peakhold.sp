tidypulse held peak over a 32-pulse burst in test mode
.include benches/include/fixture.spice

* One self-test window after another: the detector runs from the start without a clear,
* TEST falls for eight periods so that the hold nodes park, then rises at 243 ns with PHCLR
* high for that first period only, and 32 triggers follow from 255 ns.
vtrig trigbit 0 pulse(0 1 5n 100p 100p 4.9n 10n)
ven enbit 0 dc 1
vrsten rstenbit 0 dc 1
vtest testbit 0 pwl(0 1 163n 1 163.1n 0 243n 0 243.1n 1)
vsel1 sel1bit 0 dc 0
vsel0 sel0bit 0 dc 0
vphclr phclrbit 0 pwl(0 0 243n 0 243.1n 1 253n 1 253.1n 0)

.include benches/include/codesearch.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(trig) v(outp) v(outn) v(atp) v(atn) v(phclr)
tran 10p 574.5n 0 50p
wrdata peakhold.txt v(trig) v(outp) v(outn) v(atp) v(atn) v(phclr)
.endc
.end
