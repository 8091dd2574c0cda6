tidypulse held peak over a 32-pulse burst in test mode
.include benches/include/fixture.spice

* test mode, straight pair, clear until 43 ns, pulses from 45 ns
vtrig trigbit 0 pulse(0 1 5n 100p 100p 4.9n 10n)
ven enbit 0 dc 1
vrsten rstenbit 0 dc 1
vtest testbit 0 dc 1
vsel1 sel1bit 0 dc 0
vsel0 sel0bit 0 dc 0
vphclr phclrbit 0 pwl(0 1 43n 1 43.1n 0)

.include benches/include/codesearch.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(trig) v(outp) v(outn) v(atp) v(atn) v(phclr)
tran 10p 364.5n 0 50p
wrdata peakhold.txt v(trig) v(outp) v(outn) v(atp) v(atn) v(phclr)
.endc
.end
