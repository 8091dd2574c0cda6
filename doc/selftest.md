# Self-test sequencer

tp_selftest (`rtl/tp_selftest.sv`) steps the IP through five windows of 32 triggers each
after its reset. It is clocked by the rising edge of TRIG and has an asynchronous
active-low reset. Every output is registered and changes only on a rising TRIG edge, or at
once when RST_N falls. PHCLR is high for the first trigger period of each window, which
clears the held peak. STROBE is high for the last period, when ATP − ATN is read. After the
fifth window DONE rises and stays high, TEST returns to 0 and RSTEN to 1, and no other
output moves until the next reset.

| Window | Triggers after reset | TEST | SEL1, SEL0 | RSTEN | Value read at STROBE |
|---|---|---|---|---|---|
| 0 | 1 to 32 | 1 | 10 | 1 | detector zero |
| 1 | 33 to 64 | 1 | 00 | 1 | positive peak |
| 2 | 65 to 96 | 1 | 01 | 1 | negative peak, reset pair on |
| 3 | 97 to 128 | 1 | 01 | 0 | negative peak, reset pair off |
| 4 | 129 to 160 | 1 | 11 | 1 | VCM against VSS (DC check) |
| done | 161 on | 0 | 11 | 1 | none |

While RST_N is low, and until the first trigger after it, TEST is 0, SEL is 10, RSTEN and
PHCLR are 1, and STROBE and DONE are 0.

| Port | Direction | Description |
|---|---|---|
| trig | input | trigger, clocks the sequencer on its rising edge |
| rst_n | input | asynchronous reset, active low |
| test | output | enables the test mux and the detector |
| sel1, sel0 | output | test mux select |
| rsten | output | lets the reset pair close after each pulse |
| phclr | output | clears the held peak, first period of each window |
| strobe | output | the held value is read, last period of each window |
| done | output | the sequence has ended |

The window length is the parameter LENGTH (32 in the product). The self-checking testbench
(`tests/rtl/tp_selftest_tb.sv`, run by `make seq` and by the `seq` bench) checks every
output at every trigger against a reference counted from the triggers since reset, at
LENGTH 32 and 4, over a reset from the unknown power-up state, a reset in mid-sequence and
a reset after DONE, and reads each window's held value from a behavioural model of the
mux and peak hold (`tests/rtl/tp_selftest_pins.sv`). The reset test counts every output
bit that is x or z after reset.

The block goes through the stock OpenROAD flow on sky130hd (`make flow`, `flow/`) at the
slow (ss, −40 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty corners with a 5% derate
and a 10 ns clock on TRIG. It holds 16 flip-flops in 862 µm² of cells on a 60 µm by 60 µm
die (`doc/tp_selftest_routed.png`).

## Testbench against the whole circuit

The `selftest` bench of `signoff/tidypulse.toml` (`tidypulse/selftest_bench.py`) runs
tp_selftest in Icarus inside ngspice through the d_cosim model, against the whole circuit
with tp_core extracted and every other block from its schematic. The bench compiles
`rtl/tp_selftest.sv` with `benches/include/tp_selftest_cosim.sv`, a wrapper with one
input vector and one output vector, into its run folder. The d_cosim instance and its
bridges are in `benches/include/selftest_sequencer.spice`.

| Signal | Source |
|---|---|
| TRIG | 100 MHz from 5 ns, 100 ps edges through 50 Ω, as in every bench |
| sequencer clock | the TRIG pin through an ADC bridge with its threshold at VDD/2 |
| RST_N | low until 2 ns, then high |
| TEST, SEL1, SEL0, RSTEN, PHCLR | sequencer outputs through DAC bridges with 100 ps edges, scaled to VDD and fed through 500 Ω |
| W2, W1, W0 | the code found by the width search at the corner |
| EN | high from the operating point |

The bridges and the d_cosim model are given delays of 10 ps, because XSPICE defaults to
1 ns. d_cosim loses its Icarus ports in a second analysis, so the width code is searched
first in a deck of its own, and the sequence then runs as one transient of 1606 ns, to the
trigger that ends the fifth window.

At each falling edge of STROBE the bench checks TEST, SEL1, SEL0 and RSTEN at the pins
against the window table above, and reads ATP − ATN as its mean over the 1 ns that ends
1 ns before the edge. The true peaks come from OUTP − OUTN of the same run, between the fall
of PHCLR and the read. The figure `errors` counts the checks that fail:

| Check | Passes when |
|---|---|
| zero | the held value is within 10% of the true positive peak of the same run |
| positive | the held value is within 10% of the largest OUTP − OUTN |
| negative, reset pair on | the held value is within 10% of the true positive peak of the followed OUTN − OUTP |
| negative, reset pair off | the held value is within 10% of the true positive peak of the followed OUTN − OUTP |
| DC check | the held value is within 20 mV of VCM at the read |
| reset pair | the negative peak held with RSTEN at 0 exceeds the one held with RSTEN at 1 |

The negative peaks are small (20 mV to 65 mV), and 10% of them is below the accuracy of the
readout, which reads a few millivolts below its hold nodes. Their range is therefore the
absolute one of the zero window, 10% of the positive peak, which is the detector's accuracy at
full scale.

The true negative peak is taken as the detector can follow it. With RSTEN at 1 the largest
OUTN − OUTP is a differential spike of about 0.3 ns as the reset pair closes, far shorter than
the 1 ns pulse that the detector is built for, and the loop cannot charge its hold nodes within
it. With RSTEN at 0 the baseline shifts below VCM for most of each period. The bench therefore
averages OUTN − OUTP over every interval of 0.5 ns, half the nominal width of the pulse, and
takes the largest mean as the true negative peak. It also prints the unfiltered largest value as
`spike_negative_mv` and `spike_negative_open_mv`. A 0.5 ns mean lowers the positive pulse by
about 8%, so the positive peak is taken unfiltered, as the specification takes it.

The reset pair check is the purpose of the negative windows. The reset pair removes the
undershoot of the DC block after each pulse, so with RSTEN at 0 the followed negative peak is
larger, and a detector that works must hold a larger value.

The Icarus shim in ngspice cannot step back when ngspice rejects a time point after the
sequencer has advanced, and it prints an error each time. The bench accepts these steps
up to 20 ps, a fifth of the bridges' edges, prints the largest as `reversal_ps`, and fails
on any other error. They come just after the trigger edges on which the sequencer's
outputs change, after its output events, and the runs below stepped back at most 8.7 ps.

### Results

Held values (ATP − ATN), true peaks and the unfiltered negative spikes in mV, from the
selftest bench on revision c64cc90, with tp_core extracted and the other blocks from their
schematics, on the sixth detector (fold sinks of 2.4 tails, steering tail of 192 µA in the
straight mode and 24 µA in the crossed and zero modes). The held values and true peaks are
those of the clean-clone sign-off run (`.ci/run`), as the datasheet prints them. The spikes
and the shim's steps back come from `signoff sim signoff/tidypulse.toml selftest` on the same
revision, which gave the same held values and true peaks to the last printed digit
(`--corner CORNER` runs one corner alone). The sequence takes 7 to 10 minutes per corner.

| Window | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| width code | 3 | 1 | 1 | 3 | 5 |
| zero, held | −4.0 | 34.6 | −2.3 | 8.0 | −2.6 |
| range of the zero and negative windows (±10% of the positive peak) | 41.9 | 34.7 | 33.3 | 50.0 | 51.6 |
| positive, held / true | 419.7 / 419.2 | 336.5 / 347.2 | 334.8 / 333.1 | 510.8 / 500.3 | 512.3 / 515.5 |
| negative with RSTEN 1, held / followed true / spike | 44.4 / 23.1 / 40.5 | 35.1 / 17.9 / 26.2 | 61.3 / 18.4 / 25.3 | 63.1 / 31.4 / 58.5 | 30.8 / 24.2 / 63.1 |
| negative with RSTEN 0, held / followed true / spike | 70.6 / 38.8 / 41.1 | 52.0 / 34.0 / 36.9 | 70.5 / 26.9 / 30.0 | 91.7 / 39.5 / 43.1 | 72.7 / 50.2 / 52.8 |
| DC check, held / VCM | 594.8 / 593.7 | 534.5 / 532.0 | 535.4 / 532.7 | 652.1 / 653.4 | 654.0 / 655.9 |
| largest step back of the Icarus shim (ps) | 8.7 | 8.7 | 8.6 | 0.0 | 0.0 |
| errors | 0 | 0 | 2 | 1 | 0 |

Every corner passes the positive window (3.1% low to 2.1% high), the DC check (within
2.7 mV) and the reset pair check. tt, ss_cold and ff_cold show no error. At ss_hot both
negative windows and at ff_hot the negative window with RSTEN at 0 hold more than 10% of the
positive peak above their followed true peaks (by 42.9 mV and 43.6 mV against 33.3 mV, and by
52.2 mV against 50.0 mV), so the selftest row stays on the pending list. The windows out of
range are those of the fifth detector, whose negative windows held within 2.6 mV of these.

The followed true negative peak with RSTEN at 1 is 0.4 to 0.7 of the spike at the RS close,
and with RSTEN at 0 it is close to the spike, because there the baseline stays shifted for
most of each period. The detector holds both negative windows 7 mV to 52 mV above their
followed true peaks, most at the hot corners. Once the arming latch has set on a slow input, the
steering pair, which passes half its tail at zero error, runs the held value on for the lag
of the gain chain, and the held value then creeps up by about 1 mV per trigger. A steering
tail of 24 µA in these modes, against 192 µA in the straight mode, keeps this within the
range at tt, ss_cold and ff_cold (see Design failures, fifth cut). The zero window reads −4.0 mV at tt. At ss_cold it
reads 34.6 mV against a range of 34.7 mV: the pad boost is weaker there, so the pad that
started higher still relaxes after the clear, the held difference falls by about 6 mV, the
latch arms and the slow steering creeps.

With the fourth detector, whose zero and crossed modes used the full steering tail and
whose pads slewed after the clear, the zero window held 119 mV and the negative windows
121 mV and 146 mV at tt (held values from the same bench before
its checks were changed), and with the earlier detector, whose
hold nodes were not parked while TEST was 0, four windows were out of range at four corners
(see Design failures, tp_selftest).
