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
