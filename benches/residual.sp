tidypulse residual in a 100 MHz burst
.include benches/include/fixture.spice
.option reltol=1e-4
.include benches/include/burst.spice
.end
