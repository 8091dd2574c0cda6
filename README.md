# tidypulse

tidypulse is hard IP on SKY130 for the transmitter of an impulse-radio UWB vital-signs
radar. Each rising edge of TRIG fires one differential pseudo-Gaussian envelope pulse of
about 1 ns on OUTP and OUTN, centred on a common mode VCM = VDD/3 that also biases the
mixer gates that follow. A high-pass RC DC block moves the pulse onto VCM, and after each
pulse a matched pair of nfet_01v8 switches shorts the two filter resistors while rest
clamps hold the shaper outputs on their rails. The pair releases before the next trigger,
so its charge injection is common mode and the differential residual in the window from
9 ns after each trigger to the next stays far below the mixer's feedthrough budget.

```
TRIG ──► tp_trigen ──T──► tp_core (tp_shaper ─PU,PD─► tp_dcblock) ──► OUTP, OUTN ──► mixer gates
W[2:0] ─┘    │EDGE           ▲ RS, CLAMP, CLAMPB          │
             └──► tp_swctl ──┘                            │
EN ──► tp_bias ─NB,PB,VREF─► tp_vcmbuf ──VCM──► tp_core, tp_tmux
                      OUTP, OUTN, VCM (gates only) ──► tp_tmux ─DP,DN─► tp_peakhold ──► ATP, ATN
```

## Results

Figures from the schematic (transistors with junction areas and estimated wire loads),
ngspice 45, taken from the run named in each row. The core is not drawn yet, so no
figure comes from an extracted layout, and no figure comes from the model yet.

RESULTS_TABLE

## Set-up and use

The project needs the sign-off command `signoff`, which is installed on the machine and
judges the design against the specification's limits. Its last line is the verdict, and
only SIGNOFF PASS is signed off (SIGNOFF OPEN means that every failure is on the pending
list in `signoff/pending`). It also needs ngspice, xschem and the sky130A PDK under
PDK_ROOT.

| Command | What it does |
|---|---|
| `make main` | the main job: installs the Python packages, netlists the schematics, runs the pulse, residual, power and function benches on the whole circuit at tt, prints their figures and writes `doc/pulse_tt.png` |
| `make check` | the tests: the measurement's unit tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` (what `.ci/run` calls) |
| `make switch-report` | the reset pair's threshold, overdrive and on resistance at every corner, into `doc/reset_switch.md` |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, −20 °C to 85 °C |
| EN | input | 1 runs the IP, 0 powers it down to leakage |
| TRIG | input | each rising edge fires one pulse; high for at least 1 ns and low for at least 0.5 ns, 100 ps edges |
| W2, W1, W0 | input | pulse-width code (W0 is the LSB), static while pulsing |
| RSTEN | input | 1 lets the reset pair close after each pulse, 0 keeps it open |
| TEST | input | 1 enables the test mux and the detector, 0 turns both off |
| SEL1, SEL0 | input | test mux select (below) |
| PHCLR | input | 1 clears the held peak |
| OUTP, OUTN | output | envelope pair on VCM; OUTP pulses up, OUTN down; each drives two nfet_01v8 gates of 20 µm by 0.15 µm |
| ATP, ATN | output | held differential peak in test mode, high impedance when TEST is 0 |

| TEST | SEL1, SEL0 | Detector input pair (+, −) | ATP, ATN |
|---|---|---|---|
| 0 | any | every tail off | high impedance |
| 1 | 00 | OUTP, OUTN | held positive peak |
| 1 | 01 | OUTN, OUTP | held negative peak |
| 1 | 10 | VCM, VCM | held detector zero |
| 1 | 11 | every tail off | VCM and VSS, for a DC check |

## Design

Every block is one xschem schematic in `xschem/`, with the reason for each size beside
the device. The top level `spice/tidypulse.spice` is hand-written SPICE above them, with
the wire estimates between the blocks. tp_core holds tp_shaper and tp_dcblock and is
listed to sign-off as one leaf, because it is the cell that will be drawn.

| Cell | Function |
|---|---|
| tp_bias | NB and PB currents of VREF/R from a res_high_po reference, VREF = VDD/3 from three matched res_high_po units, all off when EN is 0 |
| tp_trigen | input buffer, edge detector setting a latch that T resets at its top, current-starved charging of a 3-bit MIM bank (T) |
| tp_swctl | RS closes after the pulse has ended and releases before the next trigger, or at once if a trigger comes first; CLAMP and CLAMPB hold the rest clamps from RS closing to the next EDGE |
| tp_shaper | current-starved PU (idles low, pulses up) and PD (idles high, pulses down) loaded for slope, with rest clamps |
| tp_dcblock | MIM C from PU to OUTP and PD to OUTN, 1.37 kΩ res_high_po to VCM, the reset pair in one isolated p-well with its body on VCM |
| tp_vcmbuf | five-transistor OTA buffering VREF onto VCM, with VCM decoupling |
| tp_tmux | three PMOS input pairs on OUTP/OUTN, OUTN/OUTP and VCM/VCM that select by their tails, and the ATP/ATN output mux |
| tp_peakhold | replica pair on the held value, rectifier and hold capacitors, PHCLR, readout buffers |

## Verification

Benches are plain ngspice decks in `benches/` (the pulse bench is a command bench,
`tidypulse/pulse_bench.py`) that feed the supply through 1 Ω, the trigger as a 0 to VDD
pulse with 100 ps edges through 50 Ω and the control pins through 500 Ω, and load each
output with two mixer nfet_01v8 of 20 µm by 0.15 µm on a tail and a load
(`benches/include/`). Every bench whose figure depends on W searches the code per corner
in three binary steps on a short burst, for the width closest to 1.0 ns, and prints it.
The residual, width and peak measurement is product code in `tidypulse/measure.py`. It
finds exactly one pulse of the right sign per trigger, at least half the peak row above
the baseline just before that trigger, or it fails.

CPU_TABLE

The limits are the specification's, locked in `signoff/tidypulse.limits.toml` (a copy of
the locked file, never edited). `signoff/tidypulse.toml` includes them, adds the
project's own rows and names every bench. What is not met or not built yet is listed in
`signoff/pending`. The design review is kept in `doc/design_review.rst`, and design
failures met on the way in `doc/failures.md`.
