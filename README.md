# tidypulse

tidypulse is hard IP on SKY130 for the transmitter of an impulse-radio UWB vital-signs
radar. Each rising edge of TRIG fires one differential pseudo-Gaussian envelope pulse of
about 1 ns on OUTP and OUTN, centred on a common mode VCM = VDD/3 that also biases the
mixer gates that follow. A high-pass RC DC block moves the pulse onto VCM, and after each
pulse a matched pair of nfet_01v8 switches shorts the two filter resistors while rest
clamps hold the shaper outputs on their rails. The pair releases before the next trigger,
and its charge injection lands on both wires alike. The main figure is the differential
residual from 9 ns after each trigger to the next, which becomes carrier feedthrough in
the double-balanced mixer that follows. The datasheet is
[doc/datasheet.md](doc/datasheet.md).

```
TRIG ──► tp_trigen ──T──► tp_core (tp_shaper ─PU,PD─► tp_dcblock) ──► OUTP, OUTN ──► mixer gates
W[2:0] ─┘    │EDGE           ▲ RS, CLAMP, CLAMPB          │
             └──► tp_swctl ──┘                            │
EN ──► tp_bias ─NB,PB,VREF─► tp_vcmbuf ──VCM──► tp_core, tp_tmux
                      OUTP, OUTN, VCM (gates only) ──► tp_tmux ─DP,DN─► tp_peakhold ──► ATP, ATN
```

## Results

Figures of the whole circuit with tp_core extracted from its drawn layout (Magic, wiring
capacitance) and every other block from its schematic (transistors with junction areas
and estimated wire loads), ngspice 45. Rows marked "extracted core" are judged on that
netlist by the specification. The model rows compare the Python model with that netlist.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Peak differential envelope (mV) | ≥ 200 | 435 | 350 | 342 | 518 | 534 | extracted core | met |
| Width at half maximum (ns) | 0.8 to 1.2 | 1.041 | 0.961 | 1.024 | 1.048 | 1.031 | extracted core | met |
| Width code chosen (own row) | 1 to 6 | 3 | 1 | 1 | 3 | 5 | extracted core | met |
| Bank ratio, width at code 7 over code 0 (own row) | ≥ 2.2 | 2.45 | 2.57 | 2.57 | 3.16 | 2.56 | extracted core | met |
| Residual, mean + 3σ of 20 samples (mV) | ≤ 3 | 0.098 | 0.057 | 0.099 | 0.155 | 0.155 | extracted core | met |
| Residual of tp_core alone, mean + 3σ of 20 samples (mV) | ≤ 3 | 0.132 | 0.073 | | 0.203 | | extracted core | met |
| Wake-up from EN (ns) | ≤ 500 | 255 | 355 | 345 | 205 | 195 | extracted core | met |
| Supply power at 100 MHz (mW) | ≤ 2 | 1.135 | | | | | extracted core | met |
| Power-down current at 1.98 V, 85 °C (µA) | ≤ 2 | 0.138 (tt process) | 0.024 (ss process) | | 0.915 (ff process) | | extracted core | met |
| Held peak against the true peak (%) | ≤ 10 | 1.91 | 4.19 | 3.35 | 0.97 | 1.55 | extracted core | met |
| Function: bad pulses in a burst from power-down | 0 | 0 | 0 | 0 | 0 | 0 | extracted core | met |
| Self-test through the sequencer: windows out of range | 0 | 0 | 0 | 2 | 1 | 0 | extracted core and RTL | pending |
| VCM and baselines against VDD/3 (mV, own row) | ≤ 20 | 7.0 | 8.5 | 8.2 | 9.9 | 7.2 | extracted core | met |
| RS release after the trigger, mean + 3σ of 20 samples (ns, own row) | ≤ 8.5 | 7.57 | 8.37 | 8.36 | 6.84 | 6.78 | extracted core | met |
| RS and CLAMP both closed (ns, own row) | ≥ 3 | 3.55 | 3.86 | 3.70 | 3.20 | 3.29 | extracted core | met |
| CLAMP closing after RS (ns, own row) | ≤ 0.2 | 0.035 | 0.056 | 0.053 | 0.027 | 0.025 | extracted core | met |
| Closes of RS on a trigger 5.5 ns after the last (own row) | 0 | 0 | 0 | 0 | 0 | 0 | extracted core | met |
| Envelope left as RS starts to close (%, own row) | ≤ 1 | 0.499 | 0.448 | 0.362 | 0.129 | 0.575 | extracted core | met |
| Wrong-sign lobe before the peak (% of the peak, own row) | ≤ 5 | 0.11 | 0.14 | 0.23 | 0.14 | 0.06 | extracted core | met |
| Residual with a 3 mA supply step (mV, own row) | ≤ 3 | 0.007 | 0.010 | 0.049 | 0.006 | 0.006 | extracted core | met |
| Outputs beyond −0.3 V and VDD + 0.3 V across EN edges (mV, own row) | 0 | 0 | 0 | 0 | 0 | 0 | extracted core | met |
| Reset pair overdrive at VCM (mV, own row) | ≥ 250 | 492 | 314 | 403 | 672 | 595 | extracted core | met |
| Reset pair on-resistance mismatch (%, own row) | ≤ 1 | 0 | 0 | 0 | 0 | 0 | extracted core | met |
| VCM buffer phase margin (°) | ≥ 60 | 85.2 | 86.8 | 86.9 | 84.6 | 83.0 | schematic | met |
| Bias loop phase margin (°, own row) | ≥ 60 | 79.3 | 85.3 | 80.6 | 79.2 | 79.2 | schematic | met |
| Peak-hold loop phase margin (°, own row) | ≥ 60 | 93.4 | 98.6 | 98.7 | 86.5 | 86.5 | schematic | met |
| Jitter, estimate from .noise (ps, stretch) | ≤ 2 | 1.24 | 1.51 | 1.62 | 2.58 | 1.23 | tp_shaper schematic | missed, printed |
| Model against the circuit, residual with RSTEN at 1 and at 0, larger error (mV) | ≤ 0.5 | 0.309 | 0.345 | 0.286 | 0.039 | 0.013 | model and extracted core | met |
| Residual window's 100 MHz line below the pulse train's (dB, stretch) | ≥ 15 | 97.1 | 95.0 | 89.1 | 100.0 | 100.8 | model | met, printed |

| Row of the self-test logic | Limit | Figure | Status |
|---|---|---|---|
| Failures of the self-checking bench in Icarus | 0 | 0 | met |
| Unknown outputs after reset | 0 | 0 | met |
| Setup slack, slow and fast corners with a 5% derate (ns) | ≥ 0 | 4.962 | met |
| Hold slack (ns) | ≥ 0 | 0.226 | met |
| Routing violations | 0 | 0 | met |

Every figure above comes from `signoff run` on `signoff/tidypulse.toml` and
`signoff/tp_core.toml`, as `.ci/run` ran them with `signoff/tidypulse_crossings.toml` on a
clean clone of revision c64cc90 (verdicts SIGNOFF OPEN for tidypulse and SIGNOFF PASS for
the other two, 61 minutes on eight cores in all, above the specification's aim of 30
minutes; reports in `build/signoff/*/report.json`). "Extracted core" means the whole circuit with tp_core
from its layout and the other blocks from their schematics. The pulse, residual (nominal
sample), power and function figures at tt are also printed by `make main`, which plots the
pulse pair at tt in `doc/pulse_tt.png`. The reset pair's threshold and on resistance at
every corner are in `doc/reset_switch.md`. The held peak is read in a self-test window
that starts with TEST rising and a one-period PHCLR.

Rows marked "own row" are the project's, added from the design review. The residual is
far below its limit at every corner because the two sides rest on VCM through equal
clamps, so the release and the supply step are common mode, and the release timer's sigma
is 0.04 ns to 0.06 ns at the five corners.

The model meets its agreement at all five corners, with the largest error at ss_cold. The
model, its parameters and its agreement at each corner are described in `doc/model.md`.
The self-test row is not met at ss_hot and ff_hot. There the crossed windows of the
peak-hold detector, which read the negative peak with the reset pair on and off, hold more
than 10% of the positive peak above the true negative peak (`doc/selftest.md`), so that
row stays on the pending list. The hold capacitors park on VCM while TEST is low, which
adds about 2 pF to VCM's load and about 30 ns to the wake-up at the slow corners.

## Operating notes

- The trigger period is 10 ns. A trigger that arrives before the pair has released opens
  it at once, and RS stays open for that pulse, so the pulse starts from an unsettled
  baseline, is smaller, and is not reset before the next trigger.
- OUTP and OUTN rest on VCM = VDD/3 between pulses, as do the shaper outputs PU and PD.
- Test mode (TEST = 1) adds about 2.0 mA to the supply at tt, which the power budget of mission
  mode does not include.
- Each output drives the gates of a Gilbert quad (two nfet_01v8 of 20 µm by 0.15 µm per
  output). A heavier load widens the pulse.

## Set-up and use

The project needs the sign-off command `signoff`, which is installed on the machine and
judges the design against the specification's limits. Its last line is the verdict, and
only SIGNOFF PASS is signed off (SIGNOFF OPEN means that every failure is on the pending
list in `signoff/pending`). It also needs ngspice, xschem, Magic, KLayout, Icarus Verilog,
Yosys, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, and the sky130A PDK under
PDK_ROOT.

| Command | What it does |
|---|---|
| `make main` | the main job: installs the Python packages, netlists the schematics, draws tp_core, runs the pulse, residual, power and function benches on the whole circuit at tt, prints their figures and writes `doc/pulse_tt.png` |
| `make check` | the tests: the measurement's and the model's unit tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` (what `.ci/run` calls) |
| `make layout` | draws tp_core with `layout/tp_core.tcl` in Magic, into `build/layout/tp_core.gds` |
| `make layout-png` | renders the layout into `doc/tp_core_layout.png` |
| `make core-timing` | takes one period of tp_core's inputs from the whole circuit at each corner, into `benches/core_timing.json` |
| `make switch-report` | the reset pair's threshold, overdrive and on resistance at every corner, into `doc/reset_switch.md` |
| `make crossings` | the crossing runs outside CI, into `doc/crossings.md`; `python3 -m tidypulse.crossings --report` rewrites the page from the last run |
| `make seq` | the self-checking bench and reset test of tp_selftest in Icarus |
| `make flow` | tp_selftest through the stock OpenROAD flow on sky130hd, with a picture of the routed block in `doc/tp_selftest_routed.png` |
| `make datasheet` | the tables and plots of `doc/datasheet.md` from the last `signoff run` of the three configurations in `build/signoff/` |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, −20 °C to 85 °C |
| EN | input | 1 runs the IP, 0 powers it down to leakage |
| TRIG | input | each rising edge fires one pulse; high for at least 1 ns and low for at least 0.5 ns, 100 ps edges |
| W2, W1, W0 | input | pulse-width code (W0 is the LSB), static while pulsing; the code must be chosen at the operating temperature and supply, because a code held from another condition can leave the 0.8 ns to 1.2 ns range |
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
the wire estimates between the blocks. tp_core holds tp_shaper and tp_dcblock and is the
drawn cell, so its schematic carries no wire estimates.

| Cell | Function |
|---|---|
| tp_bias | NB and PB currents of VREF/R from a res_high_po reference, VREF = VDD/3 from three matched res_high_po units, all off when EN is 0 |
| tp_trigen | input buffer, edge detector setting a latch that T resets at its top, current-starved charging of a 3-bit MIM bank (T), and EDGE |
| tp_swctl | close and release timers of res_high_po ramps started by EDGE; the release trips at whichever comes first of an nfet threshold sense and a comparator against a MIM over MOS charge-shared reference, which caps the release with high passives; RS closes once the pulse has ended, its last stage starved to a fall of about 0.5 ns, and releases before the next trigger, or at once if a trigger comes first, and then stays open for that pulse; CLAMP follows RS from a copy of its driver and holds the rest clamps to the next EDGE |
| tp_shaper | current-starved PU (pulses up) and PD (pulses down), both resting on VCM through equal 60 µm nfet clamps with dummies, lvt pulse switches, and a pfet that cuts the PU mirror's tail as T falls |
| tp_dcblock | MIM C of four 27 µm units from PU to OUTP and PD to OUTN, 0.7 kΩ res_high_po to VCM, the reset pair in one isolated p-well with its body on VCM, dummies on RSB and decoupling on VCM |
| tp_vcmbuf | five-transistor OTA buffering VREF onto VCM, with VCM decoupling |
| tp_tmux | three PMOS input pairs on OUTP/OUTN, OUTN/OUTP and VCM/VCM that select by their tails, and the ATP/ATN output mux, whose follower outputs are boosted for about 17 ns after TEST rises so that both pads settle while the detector is still cleared |
| tp_peakhold | one PMOS pair per wire against its own hold node, a folded cascode whose sinks of 2.4 input tails keep both cascodes on while the input is far below the held value, an NMOS lvt steering pair that moves the hold nodes while the input exceeds them, an arming latch, and followers of L = 2 µm driving ATP and ATN; the hold capacitors are cleared while PHCLR is high and parked on VCM while TEST is low, and the clear is held about 25 ns after TEST rises while the bias settles; the steering tail is 192 µA in the straight mode and 24 µA in the crossed and zero modes, whose inputs are slow |

### tp_core layout

`layout/tp_core.tcl` places the kit's device generators in Magic and wires them by hand,
reading each device's size from the netlist of tp_core. The filter capacitors form a
common-centroid array with dummies, the reset pair is interdigitated in one p-well inside
deep n-well with its body tapped to VCM, the filter resistors sit between dummies, and the
two shaper paths and the OUTP, OUTN, PU and PD routes are mirror images. The cell is
136 µm by 124 µm (`doc/tp_core_layout.png`).

The layout has no DRC violation in KLayout or Magic and matches its schematic in LVS.
Its extracted wiring capacitance is 393.9 fF on PU against 395.4 fF on PD (0.38%) and
325.5 fF on OUTP against 325.7 fF on OUTN (0.07%), as the `caps` bench of
`signoff/tp_core.toml` prints them.

## Verification

Benches are plain ngspice decks in `benches/`, and command benches in `tidypulse/` where a
bench must search or assemble its own decks. The fixture feeds the supply through 1 Ω, the
trigger as a 0 to VDD pulse with 100 ps edges through 50 Ω and the control pins through
500 Ω, and loads each output with a Gilbert quad of two current-fed tails, each with one
OUTP and one OUTN gate of 20 µm by 0.15 µm (`benches/include/`). The function and pulse
benches start from power-down. Every bench whose figure depends on W searches the code per
corner in three binary steps on a short burst, for the width closest to 1.0 ns, and prints
it. The residual, width and peak measurement is product code in `tidypulse/measure.py`. It
finds exactly one pulse of the right sign per trigger, at least half the peak row above
the baseline just before that trigger, or it fails.

| Bench | What it runs |
|---|---|
| pulse | code search, peak and width at the chosen code, the widths at codes 0 and 7, then wake-up from power-down |
| residual | code search, then 8 triggers at 100 MHz; the residual of the last four windows, the narrowest of their pulses, the RS release, the spike and step at the release |
| supplystep | the residual bench with a 3 mA load step on the 1 Ω feed 9.5 ns after a trigger |
| function | a 100 MHz burst from power-down; bad pulses, common mode, RS close, release and on-time, CLAMP lag, envelope at the close, wrong-sign lobe |
| earlytrigger | code search, then a 100 MHz burst with one trigger 5.5 ns after the last; the closes of RS in the periods whose EDGE found the release timer running |
| power, powerdown, enedge | supply power in a burst, supply current with EN low, output excursions across EN edges |
| peakhold, holdstb | a self-test window in test mode (TEST low for eight periods, then TEST and a one-period PHCLR, then 32 triggers), and the peak-hold loop's phase margin |
| peakhold_mission | the same window entered from mission mode: TEST and a one-period PHCLR rise just after the third trigger, 2 pF on ATP and ATN, time step at most 20 ps (`signoff/tidypulse_crossings.toml` and `make crossings`) |
| selftest | tp_selftest in Icarus through d_cosim steps the circuit through its five windows of 32 triggers; the held value of each window against a range taken from the same run |
| vcmstb, biasstb | phase margins of the VCM buffer and of the bias loop, through a Tian probe |
| switch | the reset pair of the extracted core at its operating point |
| jitter | output noise of each stage at its switching point over its slope, an estimate |
| model | the code search, block runs that give the Python model its parameters (the pulse path with the shaper's outputs held at a range of levels, the DC block's admittance, the jitter deck's stages), then the whole circuit over 8 triggers with RSTEN at 1 and at 0 against the model (`doc/model.md`) |
| core (tp_core alone) | T, RS, CLAMP and CLAMPB from bench sources through 100 Ω with one period taken from the whole circuit at that corner (`benches/core_timing.json`), tp_bias and tp_vcmbuf from their schematics; residual over 8 triggers |
| caps (tp_core alone) | wiring capacitance of PU, PD, OUTP and OUTN in the extracted netlist |

The residual reaches its steady state by the fifth window, so the bench runs 8 triggers
and measures windows 5 to 8, which agreed with windows 13 to 16 of a 16-trigger run within
1 µV. Halving the maximum time step from 40 ps to 20 ps moved the nominal residual by
7 nV at tt and 19 nV at ff_cold (a scratch copy of the residual deck run with `signoff sim`).

Planted faults are patches in `tests/faults/`, each applied by `signoff run` to a copy of
the project:

| Fault | Built by | Caught by |
|---|---|---|
| the close-delay resistor of tp_swctl drawn 27% short | `make netlists layout` | row rs_after_pulse |
| the deep n-well under the reset pair left out of the layout | `make layout` | LVS of tp_core (VCM shorted to the substrate) |
| both filter resistors left at the first cut's 1.37 kΩ length, which moves the model's R, amplitude and width | `make netlists layout` | row code_inside (code 0 at ss_cold, also bank ratio 2.07) |

The crossings of the specification's ranges that the five corners do not reach are run by
`make crossings` and recorded in `doc/crossings.md` (nominal sample, tp_core extracted). At
every crossing RS releases 6.1 ns to 8.2 ns after the trigger, before the residual window,
the narrowest pulse of the residual bench is 0.98 ns or wider, and the residual is at most
0.052 mV. The crossing of ff devices with high passives at 1.98 V and 85 °C is also judged
at every sign-off run by `signoff/tidypulse_crossings.toml` over 20 mismatch samples: the
residual is 0.078 mV (mean + 3σ) and the narrowest pulse 0.905 ns (the same clean-clone
run). The close timer of tp_swctl is a
res_high_po ramp that follows the passives while the end of the pulse follows the
transistors, and at four crossings it fails: RS starts to close with 1.31% to 3.28% of the
envelope left (tt with low passives, ss at 1.62 V and −20 °C with typical and with low
passives, ff at 1.62 V and 85 °C with low passives), and with low passives the on-time
falls to 2.68 ns to 2.83 ns against 3 ns. These cases are on the pending list. The held
peak is within 6.1% of the true peak at every crossing with the peak-hold bench, and within
6.0% with TEST raised from mission mode (peakhold_mission bench). With ff devices at
1.98 V, −20 °C and high passives, which `signoff/tidypulse_crossings.toml` also judges at
every sign-off run, the peak held from mission mode reads 5.7% low with 2 pF on ATP and
ATN, 5.8% low with 1 pF and 5.7% low with no load, and the self-test sequence there holds
its positive window 4.4% low with no window out of range (the 1 pF, no-load and self-test
figures from `signoff sim` runs of copies of the bench and of the selftest bench on
the circuit of revision c64cc90, nominal sample, code 2).

The limits are the specification's, locked in `signoff/tidypulse.limits.toml` and
`signoff/tp_core.limits.toml` (copies of the locked files, never edited).
`signoff/tidypulse.toml` judges the whole circuit with tp_core extracted,
`signoff/tp_core.toml` judges the drawn core alone (DRC, LVS, extraction and its residual),
and `signoff/tidypulse_crossings.toml` holds the project's rows at two crossings of the
ranges (residual and narrowest pulse with ff devices, high passives, 1.98 V and 85 °C, and
the peak held from mission mode at −20 °C).
What is not met or not built yet is listed in `signoff/pending`. The design review is kept
in `doc/design_review.rst`, and design failures met on the way in `doc/failures.md`.
