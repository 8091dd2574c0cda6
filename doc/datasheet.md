# tidypulse datasheet

Written by `tidypulse/datasheet.py` from `doc/datasheet.in.md` and the clean-clone run of `.ci/run` on revision 28c46e9 (signoff run of both configurations, verdicts SIGNOFF OPEN for tidypulse and SIGNOFF PASS for tp_core, 32.9 minutes on eight cores). Every figure names its source: the extracted core is the whole circuit with tp_core extracted from its layout and the other blocks as schematics, in ngspice 45 on the sky130A PDK.

## Description

tidypulse is hard IP on SKY130 for the transmitter of an impulse-radio UWB vital-signs
radar. Each rising edge of TRIG fires one differential pseudo-Gaussian envelope pulse of
1.0 ns width at half maximum on OUTP and OUTN. The pulse pair rests on a common mode
VCM = VDD/3, which also biases the gates of the double-balanced mixer that follows. A
3-bit code on W2 to W0 sets the width, and it is chosen once per corner.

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
| W2, W1, W0 | input | width code (W0 is the LSB), static while pulsing |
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
| Peak differential envelope | ≥ 200 | 445 | 357 | 350 | 531 | 547 | 350 | 547 | mV | extracted core |
| Width at half maximum, code chosen per corner | 0.8 to 1.2 | 1.03 | 0.957 | 1.02 | 1.04 | 1.02 | 0.957 | 1.04 | ns | extracted core |
| Residual from 9 ns to the next trigger, mean + 3σ of 20 samples | ≤ 3 | 0.111 | 0.0641 | 0.0685 | 0.159 | 0.17 | 0.0641 | 0.17 | mV | extracted core |
| Wake-up from EN to the first good pulse | ≤ 500 | 255 | 355 | 335 | 205 | 195 | 195 | 355 | ns | extracted core |
| Supply power at 100 MHz | ≤ 2 | 1.05 |  |  |  |  | 1.05 | 1.05 | mW | extracted core |
| Power-down current at 1.98 V, 85 °C | ≤ 2 | 0.123 | 0.0221 | 0.0221 | 0.816 | 0.816 | 0.0221 | 0.816 | µA | extracted core |
| Held peak against the true peak, 32-pulse burst | ≤ 10 | 3.61 | 5.65 | 0.388 | 2.72 | 6.13 | 0.388 | 6.13 | % | extracted core |
| Trigger-to-pulse jitter, rms, estimate from .noise | ≤ 2 (stretch) | 1.24 | 1.51 | 1.62 | 2.58 | 1.23 | 1.23 | 2.58 | ps | tp_shaper schematic |
| Residual window's 100 MHz line below the pulse train's | ≥ 15 (stretch) | 97 | 95.3 | 91 | 99.6 | 100 | 91 | 100 | dB | model |
| Model against the circuit, residual with RSTEN at 1 and at 0 | ≤ 0.5 | 0.311 | 0.356 | 0.281 | 0.0481 | 0.0395 | 0.0395 | 0.356 | mV | model and extracted core |
| Width at code 7 over the width at code 0 | ≥ 2.2 | 2.45 | 2.56 | 2.57 | 3.15 | 2.55 | 2.45 | 3.15 |  | extracted core |
| VCM and both baselines against VDD/3 before each trigger | ≤ 20 | 7.24 | 8.93 | 8.68 | 10.8 | 7.4 | 7.24 | 10.8 | mV | extracted core |
| Residual with a 3 mA load step on a 1 Ω supply feed | ≤ 3 | 0.0071 | 0.0104 | 0.0436 | 0.0067 | 0.0062 | 0.0062 | 0.0436 | mV | extracted core |
| Wrong-sign lobe before the peak, share of the peak | ≤ 5 | 0.104 | 0.137 | 0.223 | 0.14 | 0.0548 | 0.0548 | 0.223 | % | extracted core |
| Outputs beyond −0.3 V and VDD + 0.3 V across EN edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | mV | extracted core |
| Phase margin of the VCM buffer | ≥ 60 | 85.2 | 86.8 | 86.9 | 84.6 | 83 | 83 | 86.9 | ° | schematic |
| Phase margin of the bias loop | ≥ 60 | 79.3 | 85.3 | 80.6 | 79.2 | 79.2 | 79.2 | 85.3 | ° | schematic |
| Phase margin of the peak-hold loop | ≥ 60 | 93.4 | 97.2 | 99.1 | 87.2 | 86.5 | 86.5 | 99.1 | ° | schematic |

Columns tt to ff_cold hold the figure at each corner, and Min and Max the range over them. The residual and the release are the mean plus three standard deviations of 20 mismatch samples at each corner. Power is judged at tt alone. The power-down current is taken at 1.98 V and 85 °C with the process of each corner, so the two ss columns agree, as do the two ff columns. The jitter misses its stretch goal of 2 ps with 2.58 ps at ff_hot. Rows that the design does not meet yet, and which stay on the pending list: `selftest`.

![Pulse pair at the five corners](datasheet_pulse.png)

## Timing of one period

The times below are taken from the crossing of TRIG at half its swing. The reset pair
closes once the envelope has fallen below 1% of its peak, and CLAMP follows it. The pair
then releases before the residual window, while CLAMP stays on to the next trigger. A
trigger that arrives before the release opens the pair at once, so that pulse starts from
an unsettled baseline and is smaller.

| Event | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Min | Max | Unit | Source |
|---|---|---|---|---|---|---|---|---|---|---|
| Envelope left as RS starts to close, share of the peak | ≤ 1 | 0.523 | 0.453 | 0.383 | 0.111 | 0.583 | 0.111 | 0.583 | % | extracted core |
| CLAMP closing after RS | ≤ 0.2 | 0.0399 | 0.0536 | 0.0541 | 0.0281 | 0.0245 | 0.0245 | 0.0541 | ns | extracted core |
| RS and CLAMP both closed | ≥ 3.0 | 3.7 | 3.83 | 3.77 | 4.08 | 3.48 | 3.48 | 4.08 | ns | extracted core |
| RS release after TRIG, mean + 3σ of 20 samples | ≤ 8.5 | 7.71 | 8.33 | 8.43 | 8.1 | 6.94 | 6.94 | 8.43 | ns | extracted core |

The envelope peaks 1.44 ns to 1.74 ns after TRIG at the chosen code (pulse bench, extracted core). The residual window runs from 9 ns to the next trigger at 10 ns.

![Residual window at tt](datasheet_residual.png)

## Width code

The width follows the slope of the triangle, which charges a bank of MIM units from a
starved current, and each code step adds nearly the same width. The code is
chosen per corner for the width closest to 1.0 ns, and the chosen code lies inside the
bank at every corner, so a code either side remains for a trim.

| Code | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 0 | 0.623 | 0.745 | 0.805 | 0.543 | 0.484 |
| 1 | 0.755 | **0.957** | **1.018** | 0.678 | 0.569 |
| 2 | 0.903 | 1.145 | 1.225 | 0.857 | 0.688 |
| 3 | **1.033** | 1.292 | 1.394 | **1.038** | 0.803 |
| 4 | 1.155 | 1.442 | 1.559 | 1.215 | 0.916 |
| 5 | 1.274 | 1.593 | 1.723 | 1.381 | **1.021** |
| 6 | 1.399 | 1.751 | 1.895 | 1.549 | 1.129 |
| 7 | 1.525 | 1.909 | 2.069 | 1.713 | 1.237 |

Width at half maximum in ns of the second pulse of a two-trigger burst (pulse bench, extracted core). The code that the search chooses at each corner is in bold.

![Width against code at the five corners](datasheet_widths.png)

## Power

In mission mode (TEST at 0) the supply carries the bias, the VCM buffer, the triangle
generator, the shaper and the switch control. Test mode adds about 1.8 mA at tt for the mux and
the detector (read from a run of the peak-hold bench while the detector was designed, not a
row of the sign-off run), which the power figure above does not include. With EN low every current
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
| tt | -4.0 | 422.3 and 429.3 | 45.5 and 23.5 | 71.0 and 38.8 | 594.9 and 593.2 | 0 |
| ss_cold | 34.1 | 335.9 and 354.6 | 34.5 and 18.1 | 51.8 and 34.0 | 534.0 and 530.7 | 0 |
| ss_hot | -2.4 | 354.7 and 341.0 | 61.9 and 18.7 | 71.0 and 26.9 | 535.2 and 532.9 | 2 |
| ff_hot | 8.0 | 519.1 and 511.8 | 62.5 and 31.8 | 92.2 and 39.6 | 653.0 and 649.2 | 1 |
| ff_cold | 30.5 | 510.8 and 528.5 | 33.5 and 24.5 | 72.8 and 50.3 | 654.1 and 655.9 | 0 |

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
| Residual, RSTEN 1, model (mV) | 0.0078 | 0.0065 | 0.0118 | 0.0067 | 0.0063 |
| Residual, RSTEN 1, circuit (mV) | 0.0071 | 0.0024 | 0.0336 | 0.0067 | 0.0062 |
| Residual, RSTEN 0, model (mV) | 25.38 | 18.07 | 13.79 | 31.57 | 40.74 |
| Residual, RSTEN 0, circuit (mV) | 25.07 | 17.71 | 13.51 | 31.53 | 40.70 |
| Larger error (mV, limit 0.5) | 0.311 | 0.356 | 0.281 | 0.048 | 0.040 |
| 100 MHz line rejection (dB, stretch ≥ 15) | 97.0 | 95.3 | 91.0 | 99.6 | 100.5 |
| Amplitude, model (mV) | 444 | 351 | 342 | 527 | 545 |
| Width, model (ns) | 1.031 | 0.928 | 0.989 | 1.032 | 1.029 |
| Jitter, model (ps) | 1.24 | 1.51 | 1.62 | 2.58 | 1.23 |
| R (Ω) | 835 | 926 | 964 | 740 | 711 |
| C (pF) | 6.17 | 6.89 | 6.89 | 5.48 | 5.48 |
| R_on of the reset pair (Ω) | 21.9 | 30.0 | 35.6 | 22.2 | 12.8 |
| R_clamp (Ω) | 21.8 | 29.9 | 35.5 | 22.1 | 12.8 |
| RS release (ns) | 7.75 | 8.39 | 8.47 | 7.07 | 6.97 |

Model bench at each corner, nominal sample: the parameters come from block runs of that bench, the circuit is the whole circuit with the core extracted, and the residual is the same measurement on both waveforms.

![Residual spectrum from the model at tt](datasheet_spectrum.png)
