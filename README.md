# tidypulse

tidypulse is hard IP on SKY130 for the transmitter of an impulse-radio UWB vital-signs
radar. Each rising edge of TRIG fires one differential pseudo-Gaussian envelope pulse of
about 1 ns on OUTP and OUTN, centred on a common mode VCM = VDD/3 that also biases the
mixer gates that follow. A high-pass RC DC block moves the pulse onto VCM, and after each
pulse a matched pair of nfet_01v8 switches shorts the two filter resistors while rest
clamps hold the shaper outputs on their rails. The pair releases before the next trigger,
and its charge injection lands on both wires alike. The main figure is the differential
residual from 9 ns after each trigger to the next, which becomes carrier feedthrough in
the double-balanced mixer that follows.

```
TRIG ──► tp_trigen ──T──► tp_core (tp_shaper ─PU,PD─► tp_dcblock) ──► OUTP, OUTN ──► mixer gates
W[2:0] ─┘    │EDGE           ▲ RS, CLAMP, CLAMPB          │
             └──► tp_swctl ──┘                            │
EN ──► tp_bias ─NB,PB,VREF─► tp_vcmbuf ──VCM──► tp_core, tp_tmux
                      OUTP, OUTN, VCM (gates only) ──► tp_tmux ─DP,DN─► tp_peakhold ──► ATP, ATN
```

## Results

Figures from the schematic (transistors with junction areas and estimated wire loads),
ngspice 45, taken from the run named below the table. The core is not drawn yet, so no
figure comes from an extracted layout, and no figure comes from the model yet.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Peak differential envelope (mV) | ≥ 200 | 286 | 251 | not measured | 376 | 368 | pending (ss_hot) |
| Width at half maximum (ns) | 0.8 to 1.2 | 0.978 | 0.994 | not measured | 1.051 | 0.976 | pending (ss_hot) |
| Width code chosen | 1 to 6 (own row) | 2 | 0 | not measured | 3 | 4 | pending |
| Residual, mean + 3σ of 20 samples (mV) | ≤ 3 | 6.71 | 8.96 | 6.22 | 0.64 | 0.80 | pending |
| Wake-up from EN (ns) | ≤ 500 | 275 | 355 | no settled pulse | 185 | 175 | pending (ss_hot) |
| Supply power at 100 MHz (mW) | ≤ 2 | 0.796 | | | | | met |
| Power-down current at 1.98 V, 85 °C (µA) | ≤ 2 | 0.089 (tt process) | 0.016 (ss process) | | 0.574 (ff process) | | met |
| Held peak against the true peak (%) | ≤ 10 | 22.1 | 62.6 | 39.1 | 4.2 | 7.2 | pending |
| Function: bad pulses in a 16-trigger burst | 0 | 0 | 0 | 0 | 0 | 2 | tt met, ff_cold pending |
| VCM and baselines against VDD/3 (mV, own row) | ≤ 20 | 10.6 | 10.6 | 24.7 | 8.1 | 32.2 | pending |
| RS release after the trigger (ns, own row) | ≤ 9.0 | 8.01 | 8.33 | 8.74 | 7.40 | 7.10 | met |
| RS on-time (ns, own row) | ≥ 3 | 3.43 | 3.44 | 3.72 | 3.28 | 3.05 | met |
| Envelope left at RS close (%, own row) | ≤ 1 | 0.22 | 0.13 | 1.43 | 0.91 | 1.55 | pending |
| Outputs beyond −0.3 V and VDD + 0.3 V across EN edges (mV, own row) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| VCM buffer phase margin (°) | ≥ 60 | 96.9 | 99.4 | 99.0 | 96.1 | 95.2 | met |
| Bias loop phase margin (°, own row) | ≥ 60 | 79.3 | 85.3 | 80.6 | 79.2 | 79.2 | met |
| Jitter, estimate from .noise (ps, stretch) | ≤ 2 | 2.17 | 2.65 | 2.78 | 1.66 | 1.27 | missed, printed |

Every figure above comes from `signoff run signoff/tidypulse.toml` as `.ci/run` runs it
on a clean clone of this revision (verdict SIGNOFF OPEN, report in
`build/signoff/tidypulse/report.json`), on the schematic. The pulse, residual (nominal
sample), power and function figures at tt are also printed by `make main`. The reset
pair's threshold and on resistance at every corner are in `doc/reset_switch.md`, and the
plot of the pulse pair at tt is `doc/pulse_tt.png`.

The residual misses at tt and the slow corners because the release timer of tp_swctl
takes its discharge current from small mirror devices: in 3 of 20 samples at tt the
release moves from 8.0 ns to beyond 9.1 ns, inside the residual window, and the release
step of about 6 mV is measured there. The nominal sample gives 0.51 mV at tt (`make main`).
The peak-hold detector's rectifier is too slow and leaks backwards (see
`doc/failures.md`). At ss_hot the VCM buffer settles 28 mV below VDD/3, so no wake-up
pulse counts and the pulse bench gives no figure there. Before each pulse the rest
clamps' release still leaves a wrong-sign dip of about 45 mV for 0.2 ns.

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

CPU time of one run of each bench at tt, from the whole run above with eight runs at a
time on eight cores (each residual and pulse run includes its code search):

| Bench | Runs in `signoff run` | CPU time of one run at tt |
|---|---|---|
| pulse (command bench, with the 600 ns wake-up run) | 5 | 235 s |
| residual (16 triggers, reltol 1e-4, 40 ps maximum step) | 100 | 158 s |
| enedge | 5 | 121 s |
| function | 5 | 109 s |
| peakhold | 5 | 92 s |
| power | 1 | 79 s |
| jitter | 5 | 62 s |
| powerdown | 5 | 5 s |
| vcmstb, biasstb | 5 each | 1 s |

The whole run took 41 to 43 minutes on eight cores (317 CPU minutes), over the 30 minutes
that CI aims at, because of the 100 residual runs. Halving the residual bench's maximum step
from 40 ps to 20 ps moved the nominal residual at tt by 0.026 mV.

The limits are the specification's, locked in `signoff/tidypulse.limits.toml` (a copy of
the locked file, never edited). `signoff/tidypulse.toml` includes them, adds the
project's own rows and names every bench. What is not met or not built yet is listed in
`signoff/pending`. The design review is kept in `doc/design_review.rst`, and design
failures met on the way in `doc/failures.md`.
