* bench fixture around one tidypulse
* the deck drives the 0-or-1 nodes trigbit, enbit, rstenbit, testbit, sel1bit, sel0bit
* and phclrbit; vw2, vw1 and vw0 hold the width code and the code search alters them

.include spice/tidypulse.spice
.include benches/include/loads.spice

* supply through 1 ohm
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1

* trigger through 50 ohm, control pins through 500 ohm
etrig tsrc 0 trigbit 0 {vdd}
rtrig tsrc trig 50
een ensrc 0 enbit 0 {vdd}
ren ensrc en 500
ersten rstensrc 0 rstenbit 0 {vdd}
rrsten rstensrc rsten 500
etest testsrc 0 testbit 0 {vdd}
rtest testsrc test 500
esel1 sel1src 0 sel1bit 0 {vdd}
rsel1 sel1src sel1 500
esel0 sel0src 0 sel0bit 0 {vdd}
rsel0 sel0src sel0 500
ephclr phclrsrc 0 phclrbit 0 {vdd}
rphclr phclrsrc phclr 500

* width code
vw2 w2bit 0 dc 0
vw1 w1bit 0 dc 0
vw0 w0bit 0 dc 0
ew2 w2src 0 w2bit 0 {vdd}
rw2 w2src w2 500
ew1 w1src 0 w1bit 0 {vdd}
rw1 w1src w1 500
ew0 w0src 0 w0bit 0 {vdd}
rw0 w0src w0 500

* start with every latch in the state that EN leaves: the trigger latch reset and the reset
* timer armed. A nodeset alone was lost to gmin stepping at ff_cold, where the operating point
* with EN high then settled on the trigger latch's middle state; .ic holds these nodes for the
* operating point and releases them at the start of the transient.
.ic v(xdut.xtrig.q)=0 v(xdut.xtrig.q_b)={vdd} v(xdut.xswitch.armb)=0 v(xdut.xswitch.kb)=0

xdut vdd 0 en trig w2 w1 w0 rsten test sel1 sel0 phclr outp outn atp atn tidypulse

* mixer quad on the outputs, on a supply of its own so that it stays out of the IP's current;
* pad and probe on each test pin
vmixer vmixer 0 {vdd}
xload outp outn vmixer 0 mixquad
xloadatp atp 0 testload
xloadatn atn 0 testload
