# tidypulse datasheet

@@GENERATED@@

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

@@ELECTRICAL@@

![Pulse pair at the five corners](datasheet_pulse.png)

## Timing of one period

The times below are taken from the crossing of TRIG at half its swing. The reset pair
closes once the envelope has fallen below 1% of its peak, and CLAMP follows it. The pair
then releases before the residual window, while CLAMP stays on to the next trigger. A
trigger that arrives before the release opens the pair at once, and RS stays open for that
pulse, so the pulse starts from an unsettled baseline, is smaller, and is not reset before
the next trigger.

@@TIMING@@

![Residual window at tt](datasheet_residual.png)

## Width code

The width follows the slope of the triangle, which charges a bank of MIM units from a
starved current, and each code step adds nearly the same width. The code is
chosen per corner for the width closest to 1.0 ns, and the chosen code lies inside the
bank at every corner, so a code either side remains for a trim. The code must be chosen
at the operating temperature and supply, because a code held from another condition can
leave the 0.8 ns to 1.2 ns range.

@@WIDTHS@@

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

@@SELFTEST@@

## Layout

tp_core holds the shaper, the DC block and the reset pair, and is drawn in Magic from the
PDK's device generators. The filter capacitors form a common-centroid array with dummy
units, the reset pair is interdigitated in one p-well inside deep n-well with its body
tied to VCM, and the two shaper paths and the OUTP, OUTN, PU and PD routes are mirror
images about one vertical axis. The other blocks are schematics without layout.

@@LAYOUT@@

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

@@MODEL@@

![Residual spectrum from the model at tt](datasheet_spectrum.png)
