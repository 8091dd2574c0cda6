tidypulse power-down current
.include benches/include/fixture.spice

* EN low, trigger idle, every control low
vtrig trigbit 0 dc 0
ven enbit 0 dc 0
vrsten rstenbit 0 dc 0
vtest testbit 0 dc 0
vsel1 sel1bit 0 dc 0
vsel0 sel0bit 0 dc 0
vphclr phclrbit 0 dc 0

* taken from a transient, the operating point alone can hide a stuck latch
.control
set num_threads=1
save i(vsupply)
tran 1n 400n 0 1n
meas tran supply avg i(vsupply) from=200n to=400n
let idd = -supply * 1e6
echo "idd_ua = $&idd"
echo "code = 0"
.endc
.end
