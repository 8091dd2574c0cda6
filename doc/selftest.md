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
of PHCLR and the read. The figure `errors` counts the windows whose held value lies outside
its range:

| Window | Range of the held value |
|---|---|
| zero | within 10% of the true positive peak of the same run |
| positive | within 10% of the largest OUTP − OUTN |
| negative, reset pair on | within 10% of the largest OUTN − OUTP |
| negative, reset pair off | within 10% of the largest OUTN − OUTP |
| DC check | within 20 mV of VCM at the read |

The two negative peaks are not compared with each other. With RSTEN at 0 the outputs settle
about 36 mV below VCM and the pulse falls to about 230 mV (tt), so the largest OUTN − OUTP
is the shifted baseline (41 mV), about the same as the undershoot after each pulse with
RSTEN at 1 (42 mV).

The Icarus shim in ngspice cannot step back when ngspice rejects a time point after the
sequencer has advanced, and it prints an error each time. The bench accepts these steps
up to 20 ps, a fifth of the bridges' edges, prints the largest as `reversal_ps`, and fails
on any other error. They come just after the trigger edges on which the sequencer's
outputs change, after its output events, and the runs below stepped back at most 9.2 ps.

### Results

Held values (ATP − ATN) and true peaks in mV, from `signoff sim signoff/tidypulse.toml
selftest --corner CORNER`, with tp_core extracted and the other blocks from their
schematics. The sequence takes 5.4 to 6.9 minutes per corner.

| Window | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| width code | 3 | 1 | 1 | 3 | 5 |
| zero, held (range ±10% of the positive peak) | 81.6 | 103.8 | 290.7 | 464.1 | 4.1 |
| positive, held / true | 13.7 / 441.3 | 76.3 / 354.9 | 250.8 / 347.8 | 824.7 / 532.7 | 139.7 / 545.9 |
| negative with RSTEN 1, held / true | 110.5 / 42.0 | 52.3 / 26.8 | 245.9 / 25.9 | 556.8 / 60.6 | 254.6 / 65.9 |
| negative with RSTEN 0, held / true | 543.7 / 41.2 | 30.9 / 37.0 | 464.0 / 30.0 | 131.7 / 43.1 | 232.1 / 52.9 |
| DC check, held / VCM | 594.9 / 593.1 | 534.0 / 530.7 | 535.0 / 532.7 | 652.3 / 650.5 | 654.2 / 656.1 |
| errors | 4 | 4 | 4 | 4 | 3 |

The DC check, which bypasses the detector, is in range at every corner. The zero at
ff_cold is in range only because both readout followers sit near 1.0 V while HOLDP is at
1.94 V and HOLDN at 0.85 V. Every other window is out of range, and the detector fails
under the sequencer for these reasons, seen on its hold nodes in the same runs:

- While TEST is 0 the hold nodes are not parked, because the clear switches conduct only
  when TEST and PHCLR are both 1. The operating point leaves HOLDP at 1.45 V to 1.98 V
  and HOLDN at 0.04 V to 0.15 V over the five corners (1.78 V and 0.08 V at tt), against
  VCM of about 0.6 V. As TEST rises, HOLDP is kicked to 1.98 V at tt.
- PHCLR lasts one trigger period, and the clear switches (nfet, W 0.5 µm, L 0.3 µm, to
  VCM) move HOLDP by only 0.11 V to 0.52 V in that time (about 0.26 V at tt, 0.11 V at
  ss_cold). HOLDP stays between 1.28 V and 1.89 V at tt through windows 0 to 3, above
  any input, and in a rerun of the tt deck to 1000 ns with the arming latch saved, the
  latch never set in windows 0 to 2, so the steering never ran.
- The bias PT takes about 40 ns to settle after TEST rises (1.80 V to 0.71 V at 40 ns, tt),
  longer than the first PHCLR, and PT jumps by about 0.4 V at every rise of PHCLR and
  settles within 10 ns.
- With the steering off, both hold nodes creep up by 0.07 V to 0.25 V in each window (tt), and
  at ff_hot HOLDP climbs from 1.64 V to 2.22 V during the zero window.
- The readout slews about 1 mV/ns into the 2 pF pad load (ATP from 1.01 V to 1.33 V
  between 640 ns and 960 ns at tt), so after a change of window it needs longer than the
  320 ns of a window to follow its hold node.

A detector that parks its hold nodes on VCM while TEST is 0, clears them within one period
from either rail, and whose readout settles within a window would be needed for this row.
