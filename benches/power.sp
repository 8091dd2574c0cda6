tidypulse supply power at 100 MHz
.include benches/include/fixture.spice

vtrig trigbit 0 pulse(0 1 5n 100p 100p 4.9n 10n)
ven enbit 0 dc 1
vrsten rstenbit 0 dc 1
vtest testbit 0 dc 0
vsel1 sel1bit 0 dc 0
vsel0 sel0bit 0 dc 0
vphclr phclrbit 0 dc 0

.include benches/include/codesearch.spice

* average over six periods after four settling ones
.control
set num_threads=1
save i(vsupply) v(vsrc)
tran 10p 105n 0 50p
meas tran supply avg i(vsupply) from=45n to=105n
meas tran level avg v(vsrc) from=45n to=105n
let power = -supply * level * 1e3
echo "power_mw = $&power"
.endc
.end
