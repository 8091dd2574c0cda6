tidypulse outputs across EN edges in a pulse and in the reset window
.include benches/include/fixture.spice

* EN falls at the peak of the pulse of 35 ns and in the reset window after 125 ns
vtrig trigbit 0 pulse(0 1 5n 100p 100p 4.9n 10n)
ven enbit 0 pwl(0 1 36.4n 1 36.5n 0 80n 0 80.1n 1 130n 1 130.1n 0 170n 0 170.1n 1)
vrsten rstenbit 0 dc 1
vtest testbit 0 dc 0
vsel1 sel1bit 0 dc 0
vsel0 sel0bit 0 dc 0
vphclr phclrbit 0 dc 0

.include benches/include/codesearch.spice

.control
set num_threads=1
save v(outp) v(outn) v(vdd)
tran 10p 260n 0 50p
meas tran outp_high max v(outp)
meas tran outn_high max v(outn)
meas tran outp_low min v(outp)
meas tran outn_low min v(outn)
meas tran supply min v(vdd)
let above = max(outp_high, outn_high) - supply - 0.3
let below = -0.3 - min(outp_low, outn_low)
let excursion = max(max(above, below), 0) * 1e3
echo "excursion_mv = $&excursion"
.endc
.end
