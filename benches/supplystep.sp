tidypulse residual in a 100 MHz burst with a 3 mA load step on the supply feed
.include benches/include/fixture.spice
.option reltol=1e-4

* another block on the same 1 ohm feed steps 3 mA at 9.5 ns after the trigger of 55 ns
iload vdd 0 pwl(0 0 64.5n 0 64.6n 3m)

.include benches/include/burst.spice
.end
