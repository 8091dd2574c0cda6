# tidypulse datasheet

Written by `tidypulse/datasheet.py` from `doc/datasheet.in.md` and the clean-clone run of .ci/run on revision f4a9841 (signoff run of the three configurations, verdicts SIGNOFF OPEN for tidypulse and SIGNOFF PASS for tidypulse_crossings and tp_core, 54 minutes on eight cores), whose figures are those of the run on c64cc90 that the README names. Every figure names its source: the extracted core is the whole circuit with tp_core extracted from its layout and the other blocks as schematics, in ngspice 45 on the sky130A PDK.

## Description

tidypulse is hard IP on SKY130 for the transmitter of an impulse-radio UWB vital-signs
radar. Each rising edge of TRIG fires one differential pseudo-Gaussian envelope pulse of
1.0 ns width at half maximum on OUTP and OUTN. The pulse pair rests on a common mode
VCM = VDD/3, which also biases the gates of the double-balanced mixer that follows. A
3-bit code on W2 to W0 sets the width, and it is chosen at the operating temperature and
supply.

A high-pass RC DC block moves the shaped pulse onto VCM. After each pulse a matched pair
of nfet_01v8 switches shorts the two filter resistors while rest clamps hold the shaper
outputs, so that the tail of the high pass is discharged before the next trigger. The
pair releases at least 0.5 ns before the residual window, and its charge injection lands
on both wires alike. What remains is the differential residual from 9 ns after each
trigger to the next, which the mixer turns into carrier feedthrough. The IP powers down
to leakage when EN is low and wakes within a few hundred nanoseconds.

![tp_core layout](tp_core_layout.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| EN | input | 1 runs the IP, 0 powers it down to leakage |
| TRIG | input | each rising edge fires one pulse |
| W2, W1, W0 | input | width code (W0 is the LSB), static while pulsing, chosen at the operating temperature and supply |
| RSTEN | input | 1 lets the reset pair close after each pulse, 0 keeps it open |
| TEST | input | 1 enables the test mux and the peak-hold detector |
| SEL1, SEL0 | input | test mux select |
| PHCLR | input | 1 clears the held peak |
| OUTP, OUTN | output | envelope pair on VCM, OUTP pulses up and OUTN down |
| ATP, ATN | output | held differential peak in test mode, high impedance when TEST is 0 |

Every digital input is a CMOS gate on the VDD rail. The pins other than TRIG are static
during a burst and may be driven through 500 Ω.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | −20 | 27 | 85 | °C |
| Trigger rate | | 100 | 100 | MHz |
| TRIG high time | 1.0 | | | ns |
| TRIG low time | 0.5 | | | ns |
| TRIG edges (10% to 90%) | | 0.1 | | ns |
| TRIG source impedance | | 50 | | Ω |
| Load on each of OUTP and OUTN | | two nfet_01v8 gates of 20 µm by 0.15 µm | | |
| Load on each of ATP and ATN | | | 2 | pF |

The process corners are those of the sky130A PDK's models. The figures below are taken at
five corners, which combine the process with the supply, the temperature and the spread
of the passives.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 °C | typical |
| ss_cold | ss | 1.62 V | −20 °C | high |
| ss_hot | ss | 1.62 V | 85 °C | high |
| ff_hot | ff | 1.98 V | 85 °C | low |
| ff_cold | ff | 1.98 V | −20 °C | low |

## Electrical characteristics

| Parameter | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Min | Max | Unit | Source |
|---|---|---|---|---|---|---|---|---|---|---|
| Peak differential envelope | ≥ 200 | 435 | 350 | 342 | 518 | 534 | 342 | 534 | mV | extracted core |
| Width at half maximum, code chosen per corner | 0.8 to 1.2 | 1.04 | 0.961 | 1.02 | 1.05 | 1.03 | 0.961 | 1.05 | ns | extracted core |
| Residual from 9 ns to the next trigger, mean + 3σ of 20 samples | ≤ 3 | 0.0977 | 0.0569 | 0.0993 | 0.155 | 0.155 | 0.0569 | 0.155 | mV | extracted core |
| Wake-up from EN to the first good pulse | ≤ 500 | 255 | 355 | 345 | 205 | 195 | 195 | 355 | ns | extracted core |
| Supply power at 100 MHz | ≤ 2 | 1.13 |  |  |  |  | 1.13 | 1.13 | mW | extracted core |
| Power-down current at 1.98 V, 85 °C | ≤ 2 | 0.138 | 0.024 | 0.024 | 0.915 | 0.915 | 0.024 | 0.915 | µA | extracted core |
| Held peak against the true peak, 32-pulse burst | ≤ 10 | 1.91 | 4.19 | 3.35 | 0.974 | 1.55 | 0.974 | 4.19 | % | extracted core |
| Trigger-to-pulse jitter, rms, estimate from .noise | ≤ 2 (stretch) | 1.24 | 1.51 | 1.62 | 2.58 | 1.23 | 1.23 | 2.58 | ps | tp_shaper schematic |
| Residual window's 100 MHz line below the pulse train's | ≥ 15 (stretch) | 97.1 | 95 | 89.1 | 100 | 101 | 89.1 | 101 | dB | model |
| Model against the circuit, residual with RSTEN at 1 and at 0 | ≤ 0.5 | 0.309 | 0.345 | 0.286 | 0.0392 | 0.0133 | 0.0133 | 0.345 | mV | model and extracted core |
| Width at code 7 over the width at code 0 | ≥ 2.2 | 2.45 | 2.56 | 2.57 | 3.16 | 2.56 | 2.45 | 3.16 |  | extracted core |
| VCM and both baselines against VDD/3 before each trigger | ≤ 20 | 7.02 | 8.51 | 8.19 | 9.92 | 7.25 | 7.02 | 9.92 | mV | extracted core |
| Residual with a 3 mA load step on a 1 Ω supply feed | ≤ 3 | 0.007 | 0.0099 | 0.0488 | 0.0064 | 0.0061 | 0.0061 | 0.0488 | mV | extracted core |
| Wrong-sign lobe before the peak, share of the peak | ≤ 5 | 0.106 | 0.14 | 0.228 | 0.143 | 0.0568 | 0.0568 | 0.228 | % | extracted core |
| Outputs beyond −0.3 V and VDD + 0.3 V across EN edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | mV | extracted core |
| Phase margin of the VCM buffer | ≥ 60 | 85.2 | 86.8 | 86.9 | 84.6 | 83 | 83 | 86.9 | ° | schematic |
| Phase margin of the bias loop | ≥ 60 | 79.3 | 85.3 | 80.6 | 79.2 | 79.2 | 79.2 | 85.3 | ° | schematic |
| Phase margin of the peak-hold loop | ≥ 60 | 93.4 | 98.6 | 98.7 | 86.5 | 86.5 | 86.5 | 98.7 | ° | schematic |

Columns tt to ff_cold hold the figure at each corner, and Min and Max the range over them. The residual and the release are the mean plus three standard deviations of 20 mismatch samples at each corner. Power is judged at tt alone. The power-down current is taken at 1.98 V and 85 °C with the process of each corner, so the two ss columns agree, as do the two ff columns. The jitter misses its stretch goal of 2 ps with 2.58 ps at ff_hot. Two crossings of ff devices with high passives at 1.98 V are judged at every sign-off run by `signoff/tidypulse_crossings.toml` (extracted core). At 85 °C, over 20 mismatch samples, the residual is 0.078 mV (mean + 3σ, limit 3 mV) and the narrowest pulse 0.905 ns (limits 0.8 ns to 1.2 ns). At −20 °C the peak held over a 32-pulse burst, with TEST raised from mission mode together with PHCLR and 2 pF on ATP and ATN, is 5.69% from the true peak (limit 10%). Rows that the design does not meet yet, and which stay on the pending list: `selftest`; and at crossings of the specification's ranges that the five corners do not reach, run by `make crossings` and recorded in `doc/crossings.md` (extracted core, nominal sample): the envelope left as RS starts to close, limit 1% (1.418% with ss devices at 1.62 V, −20 °C and typical passives; 1.311% with ff devices at 1.62 V, 85 °C and low passives; 1.344% with tt devices at 1.80 V, 27 °C and low passives; 3.289% with ss devices at 1.62 V, −20 °C and low passives) and the time that RS and the rest clamps are both closed, limit 3 ns (2.69 ns with ff devices at 1.62 V, 85 °C and low passives; 2.826 ns with tt devices at 1.80 V, 27 °C and low passives; 2.684 ns with ss devices at 1.62 V, −20 °C and low passives).

![Pulse pair at the five corners](datasheet_pulse.png)

## Timing of one period

The times below are taken from the crossing of TRIG at half its swing. The reset pair
closes once the envelope has fallen below 1% of its peak, and CLAMP follows it. The pair
then releases before the residual window, while CLAMP stays on to the next trigger. A
trigger that arrives before the release opens the pair at once, and RS stays open for that
pulse, so the pulse starts from an unsettled baseline, is smaller, and is not reset before
the next trigger.

| Event | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Min | Max | Unit | Source |
|---|---|---|---|---|---|---|---|---|---|---|
| Envelope left as RS starts to close, share of the peak | ≤ 1 | 0.499 | 0.448 | 0.362 | 0.129 | 0.575 | 0.129 | 0.575 | % | extracted core |
| CLAMP closing after RS | ≤ 0.2 | 0.0352 | 0.0556 | 0.0533 | 0.0274 | 0.0248 | 0.0248 | 0.0556 | ns | extracted core |
| RS and CLAMP both closed | ≥ 3.0 | 3.55 | 3.86 | 3.7 | 3.2 | 3.29 | 3.2 | 3.86 | ns | extracted core |
| RS release after TRIG, mean + 3σ of 20 samples | ≤ 8.5 | 7.57 | 8.37 | 8.36 | 6.84 | 6.78 | 6.78 | 8.37 | ns | extracted core |

The envelope peaks 1.44 ns to 1.74 ns after TRIG at the chosen code (pulse bench, extracted core). The residual window runs from 9 ns to the next trigger at 10 ns.

![Residual window at tt](datasheet_residual.png)

## Width code

The width follows the slope of the triangle, which charges a bank of MIM units from a
starved current, and each code step adds nearly the same width. The code is
chosen per corner for the width closest to 1.0 ns, and the chosen code lies inside the
bank at every corner, so a code either side remains for a trim. The code must be chosen
at the operating temperature and supply, because a code held from another condition can
leave the 0.8 ns to 1.2 ns range.

| Code | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 0 | 0.627 | 0.749 | 0.810 | 0.548 | 0.489 |
| 1 | 0.761 | **0.961** | **1.024** | 0.684 | 0.574 |
| 2 | 0.910 | 1.151 | 1.234 | 0.866 | 0.693 |
| 3 | **1.041** | 1.300 | 1.405 | **1.048** | 0.810 |
| 4 | 1.165 | 1.450 | 1.571 | 1.227 | 0.924 |
| 5 | 1.285 | 1.603 | 1.737 | 1.395 | **1.031** |
| 6 | 1.411 | 1.762 | 1.911 | 1.565 | 1.140 |
| 7 | 1.539 | 1.922 | 2.086 | 1.731 | 1.250 |

Width at half maximum in ns of the second pulse of a two-trigger burst (pulse bench, extracted core). The code that the search chooses at each corner is in bold.

![Width against code at the five corners](datasheet_widths.png)

## Power

In mission mode (TEST at 0) the supply carries the bias, the VCM buffer, the triangle
generator, the shaper and the switch control. Test mode adds about 2.0 mA at tt for the mux and
the detector (the mean supply current over two periods at the end of a scratch run of the
peakhold_mission bench against two periods before TEST rose, not a row of the sign-off run), which the power figure above does not include. With EN low every current
source is off, the outputs and VCM are pulled to VSS, and no node floats. Raising EN
charges VCM and both filter capacitors through the VCM buffer, which sets the wake-up time.

## Test mode and self-test

With TEST at 1 a test mux routes a pair of inputs to a peak-hold detector, whose held
value appears on ATP and ATN. With TEST at 0 every tail of the mux and detector is off,
ATP and ATN are high impedance, and the outputs carry only the gate capacitance of the
mux inputs.

| TEST | SEL1, SEL0 | Detector input (+, −) | ATP, ATN |
|---|---|---|---|
| 0 | any | every tail off | high impedance |
| 1 | 00 | OUTP, OUTN | held positive peak |
| 1 | 01 | OUTN, OUTP | held negative peak |
| 1 | 10 | VCM, VCM | held detector zero |
| 1 | 11 | every tail off | VCM and VSS, for a DC check |

PHCLR at 1 clears the held value. The held value is read as ATP − ATN after a burst of
32 triggers.

The self-test sequencer tp_selftest (synthesisable SystemVerilog, sky130_fd_sc_hd) is
clocked by TRIG and has an asynchronous active-low reset. After its reset it steps the IP
through five windows of 32 triggers. PHCLR is high for the first period of each window,
and STROBE is high for the last, when ATP − ATN is read.

| Window | Triggers after reset | TEST | SEL1, SEL0 | RSTEN | Value read at STROBE |
|---|---|---|---|---|---|
| 0 | 1 to 32 | 1 | 10 | 1 | detector zero |
| 1 | 33 to 64 | 1 | 00 | 1 | positive peak |
| 2 | 65 to 96 | 1 | 01 | 1 | negative peak, reset pair on |
| 3 | 97 to 128 | 1 | 01 | 0 | negative peak, reset pair off |
| 4 | 129 to 160 | 1 | 11 | 1 | VCM against VSS |
| done | 161 on | 0 | 11 | 1 | none |

| Corner | Zero (mV) | Positive peak, held and true (mV) | Negative peak, RSTEN 1 (mV) | Negative peak, RSTEN 0 (mV) | DC check and VCM (mV) | Windows out of range |
|---|---|---|---|---|---|---|
| tt | -4.0 | 419.7 and 419.2 | 44.4 and 23.1 | 70.6 and 38.8 | 594.8 and 593.7 | 0 |
| ss_cold | 34.6 | 336.5 and 347.2 | 35.1 and 17.9 | 52.0 and 34.0 | 534.5 and 532.0 | 0 |
| ss_hot | -2.3 | 334.8 and 333.1 | 61.3 and 18.4 | 70.5 and 26.9 | 535.4 and 532.7 | 2 |
| ff_hot | 8.0 | 510.8 and 500.3 | 63.1 and 31.4 | 91.7 and 39.5 | 652.1 and 653.4 | 1 |
| ff_cold | -2.6 | 512.3 and 515.5 | 30.8 and 24.2 | 72.7 and 50.2 | 654.0 and 655.9 | 0 |

Held values of ATP − ATN at each strobe of the self-test sequence, with the true differential peak of the same window beside them (selftest bench, tp_selftest in Icarus through d_cosim driving the whole circuit with the core extracted). The true negative peak is the largest mean of OUTN − OUTP over 0.5 ns, which the detector can follow. The zero and negative windows must read within 10% of the positive peak of the same run, the positive window within 10% of its true peak, the DC check within 20 mV of VCM, and the negative peak held with RSTEN at 0 must exceed the one held with RSTEN at 1 (`doc/selftest.md`).

## Layout

tp_core holds the shaper, the DC block and the reset pair, and is drawn in Magic from the
PDK's device generators. The filter capacitors form a common-centroid array with dummy
units, the reset pair is interdigitated in one p-well inside deep n-well with its body
tied to VCM, and the two shaper paths and the OUTP, OUTN, PU and PD routes are mirror
images about one vertical axis. The other blocks are schematics without layout.

| Item | Value |
|---|---|
| Size of tp_core, from the drawn GDS | 136.0 µm by 124.3 µm |
| Wiring capacitance of PU and PD (extracted) | 393.9 fF and 395.4 fF (0.38%) |
| Wiring capacitance of OUTP and OUTN (extracted) | 325.5 fF and 325.7 fF (0.07%) |

The layout has no DRC error in KLayout or Magic and matches its schematic in LVS (signoff run of the tp_core configuration).

## Model

The model (`tidypulse/model.py`) describes the circuit by its equations, with every
parameter taken from short block runs at the same corner (`doc/model.md`). Each side of the
DC block is two nodes, the shaper output v1 (PU or PD) and the output v2 (OUTP or OUTN),
joined by the filter capacitor C:

    (C_pu + C) dv1/dt - C dv2/dt = i(t, v1) - G_clamp v1
    -C dv1/dt + (C + C_out) dv2/dt = -(1/R + G_pair) v2

G_clamp is 1/R_clamp while CLAMP is closed and G_pair is 1/R_on while RS is closed. The
shaper current i(t, v1) is the starved pulse current while T is high and the rest device's
current while T is low. With a stiff shaper node the block is a first-order high pass of
time constant R·C. The reset leaves the voltage on C decayed by (R_on + R_clamp)·C over the
time that RS and CLAMP are both closed, and the release adds each side's injected charge
over C + C_out, which decays with R·(C + C_out). With RSTEN at 0 the tails of earlier pulses
add up to the periodic steady state of the high pass. The jitter is the quadrature sum of
each stage's output noise over its slope, from .noise.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Residual, RSTEN 1, model (mV) | 0.0076 | 0.0066 | 0.0143 | 0.0062 | 0.0059 |
| Residual, RSTEN 1, circuit (mV) | 0.0070 | 0.0027 | 0.0392 | 0.0065 | 0.0061 |
| Residual, RSTEN 0, model (mV) | 25.13 | 17.82 | 13.61 | 31.37 | 40.44 |
| Residual, RSTEN 0, circuit (mV) | 24.82 | 17.48 | 13.33 | 31.33 | 40.43 |
| Larger error (mV, limit 0.5) | 0.309 | 0.345 | 0.286 | 0.039 | 0.013 |
| 100 MHz line rejection (dB, stretch ≥ 15) | 97.1 | 95.0 | 89.1 | 100.0 | 100.8 |
| Amplitude, model (mV) | 434 | 344 | 334 | 515 | 532 |
| Width, model (ns) | 1.039 | 0.933 | 0.995 | 1.041 | 1.039 |
| Jitter, model (ps) | 1.24 | 1.51 | 1.62 | 2.58 | 1.23 |
| R (Ω) | 835 | 926 | 964 | 740 | 711 |
| C (pF) | 6.17 | 6.89 | 6.89 | 5.48 | 5.48 |
| R_on of the reset pair (Ω) | 21.9 | 30.0 | 35.6 | 22.2 | 12.8 |
| R_clamp (Ω) | 21.8 | 29.9 | 35.5 | 22.1 | 12.8 |
| RS release (ns) | 7.63 | 8.44 | 8.43 | 6.88 | 6.80 |

Model bench at each corner, nominal sample: the parameters come from block runs of that bench, the circuit is the whole circuit with the core extracted, and the residual is the same measurement on both waveforms.

![Residual spectrum from the model at tt](datasheet_spectrum.png)
