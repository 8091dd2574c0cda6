# Model

The Python model (`tidypulse/model.py`) writes tidypulse as the equations of its circuit, and
the `model` command bench (`tidypulse/model_bench.py`) gives it its parameters from block runs
at the corner it runs in. The same bench then simulates the whole circuit with RSTEN at 1 and
at 0 and prints how far the model's residual lies from the circuit's. Voltages are taken
against VCM and times from the trigger's half-swing crossing.

## Equations

Each side of the DC block is two nodes. The shaper output (PU or PD, voltage v1) carries its
own capacitance C_pu and the current i(t, v1) that the shaper drives into it, and the output
(OUTP or OUTN, voltage v2) carries the filter resistor R and the load C_out. The filter
capacitor C joins them:

    (C_pu + C) dv1/dt - C dv2/dt = i(t, v1) - G_clamp v1
    -C dv1/dt + (C + C_out) dv2/dt = -(1/R + G_pair) v2

G_clamp is 1/R_clamp while CLAMP is closed and G_pair is 1/R_on while RS is closed, both zero
otherwise. The table i(t, v1) holds the starved pulse current while T is high and the rest
device's current while T is low, so the same equations cover the pulse, the rest and the
reset.

| Quantity | Equation | Function |
|---|---|---|
| Envelope amplitude of one side | starved current times R | `amplitude` |
| Width | the triangle's ramp, I/C of the bank at the code, sets how long the pulse switches conduct | `ramp_time` |
| DC block | first-order high pass with time constant R·C when the shaper node is stiff, the two-node equations above otherwise | `high_pass`, `side_run` |
| Reset | the voltage on C decays with (R_on + R_clamp)·C while RS and CLAMP are both closed | `reset_left`, `side_run` |
| Release | each side's injected charge q over C + C_out, decaying with R·(C + C_out) | `release_step`, `side_run` |
| RSTEN at 0 | tails of earlier pulses add up; the periodic steady state is found by steps that each sum the geometric series of the period map linearised about the last state | `periodic_tail`, `periodic_state`, `steady_state` |
| Jitter | quadrature sum of each stage's output noise over its slope | `jitter` |
| 100 MHz line | first harmonic of one period of OUTP − OUTN, of the whole period and of the residual window (9 ns to 10 ns) alone; the rejection is their ratio in dB | `line`, `rejection_db` |

Beside the integrated model the bench prints the closed forms at the corner: the voltage that
the reset leaves on C (`reset_left_uv`, 0.08 µV at tt), the release's differential step
(`release_step_uv`, 7.5 µV, against 7.6 µV that the integrated model leaves in the window) and
the tail that a plain first-order high pass of R·C would leave at 9 ns in steady state with
RSTEN at 0 (`first_order_off_tail_mv`, −26.6 mV, against 36.8 mV from the two-node model). These
come from the tt run of the agreement table below.

## Parameters

Every parameter comes from a block run in the same bench at the same corner, on the drawn
core as the configuration extracts it and the other blocks from their schematics.

| Parameter | Block run | tt |
|---|---|---|
| Width code | the code search of the residual bench, on the whole circuit | 3 |
| Shaper current i(t, v) | pulse path (tp_bias, tp_vcmbuf, tp_trigen, tp_swctl, one drawn core loading T) driving 14 copies of the drawn core whose PU and PD are brought out and held at VCM + v, PU from −0.3 V to 1.35 V and PD from 0.3 V to −0.65 V, in 0.15 V steps where the current is smooth and down to 25 mV where it bends; T, NB and PB reach the copies through ideal followers; the table is resampled along v by a monotone cubic at 5 mV | 336 µA (PU) and 372 µA (PD) at v = 0 |
| Clamp open, RS close, CLAMP close, RS release | the same run, crossings of VDD/2 in the second period | 0.78, 4.04, 4.07, 7.63 ns |
| Release charge q of each side | the same run, a drawn core with T held low and the test mux and detector on its outputs: its output at 9 ns, referred back through the model's own network | −41.8 fC |
| R, C, C_out, C_pu, rest conductance, R_clamp, R_on | small-signal run of the drawn core with its bias, VCM buffer, mixer load, the test mux and detector (off, as in mission mode) and the top level's wire estimates: a differential current into OUTP and OUTN with the clamps closed, open, and with the pair closed, and into PU and PD with everything open; one least-squares fit of all four (worst error 0.38%) | 835 Ω, 6.17 pF, 0.215 pF, 0.298 pF, 18.4 kΩ, 21.8 Ω, 21.9 Ω |
| Stage noise and slope | the stages of the jitter bench's deck (a .noise estimate, as that bench says), at width code 3 | 1.24 ps in quadrature |

The pulse path feeds T, NB and PB to the copies through followers because each pulse kicks
the bias lines by about 100 mV. A copy with a bias of its own saw a larger kick and gave 15%
more charge than the core in the whole circuit.

PU and PD have levels of their own because each side visits one half of the range. PD's
current bends sharply below about 0.45 V under VCM, where its sink runs out of headroom and
the junctions of the clamps, whose body is VCM, start to conduct. At ff_cold the rest current
into PD rises from 54 µA at −0.45 V to 163 µA at −0.6 V, and PD reaches −0.55 V by the eighth
trigger with RSTEN at 0. With one set of levels in 0.15 V steps and straight lines between
them, the model's PD took 39 fC in the eighth period where the circuit took 98 fC, and the
model missed its agreement by 1.39 mV at ff_cold and 0.52 mV at ff_hot.

## Agreement

Figures of the model bench in the clean-clone sign-off run of revision c64cc90 (`signoff run
signoff/tidypulse.toml`; `signoff sim signoff/tidypulse.toml model --corner CORNER --samples 0`
runs the same bench alone), tp_core
extracted from its layout and the other blocks from their schematics, nominal sample. The
residual is the project's measurement (largest |OUTP − OUTN| from 9 ns after each of triggers
5 to 8 to the next) on the whole circuit and on the model's waveform alike.

| Corner | Residual, RSTEN 1, model (mV) | circuit (mV) | Residual, RSTEN 0, model (mV) | circuit (mV) | Error (mV) | Line rejection (dB) | Jitter, model (ps) |
|---|---|---|---|---|---|---|---|
| tt | 0.0076 | 0.0070 | 25.13 | 24.82 | 0.309 | 97.1 | 1.24 |
| ss_cold | 0.0066 | 0.0027 | 17.82 | 17.48 | 0.345 | 95.0 | 1.51 |
| ss_hot | 0.0143 | 0.0392 | 13.61 | 13.33 | 0.286 | 89.1 | 1.62 |
| ff_hot | 0.0062 | 0.0065 | 31.37 | 31.33 | 0.039 | 100.0 | 2.58 |
| ff_cold | 0.0059 | 0.0061 | 40.44 | 40.43 | 0.013 | 100.8 | 1.23 |

The specification's limit on the error is 0.5 mV, so the model meets it at all five corners.
The line rejection's stretch goal is 15 dB, met everywhere by a wide margin. The jitter is the
jitter bench's own .noise estimate and agrees with that bench.

| Corner | Amplitude, model (mV) | Width, model (ns) | Code |
|---|---|---|---|
| tt | 434 | 1.039 | 3 |
| ss_cold | 344 | 0.933 | 1 |
| ss_hot | 334 | 0.995 | 1 |
| ff_hot | 515 | 1.041 | 3 |
| ff_cold | 532 | 1.039 | 5 |

The model's envelope lies within 9 mV and 0.03 ns of the pulse bench's at the same code. It is
smaller at every corner and narrower at all but ff_cold (the pulse bench's figures are those of
the README).

With RSTEN at 1 the pair and clamps remove the pulse's charge, so the window holds only the
release's step, which lands on both sides alike and leaves a few microvolts. With RSTEN at 0
the shaper outputs rest on their W = 0.42 µm, L = 1 µm rest devices (about 18 kΩ at tt), so
each pulse leaves its charge on C and the outputs sit at −R times the rest current. The
8-trigger burst is far from steady state: PU climbs towards about 1 V above VCM over
microseconds while the pulse shrinks. The model's steady state with RSTEN at 0 is printed as
`residual_off_steady_model_mv` (36.8 mV at tt) and is not compared with the circuit.

The error that is left is largest at ss_cold and tt, where the model's residual with RSTEN
at 0 is 1.9% and 1.2% high. In scratch runs of the whole circuit that saved PU and PD, the
third attempt's table (see the Model section of Design failures) along the circuit's own PD gave 15 fC more charge in the eighth period than the circuit
took (171 fC) at ss_cold, 10 fC more at tt and 3 fC more at ff_cold, while PU agreed within
6 fC. The excess grows with the drift of T along the burst, which the two-trigger block run
does not see: T's top falls by 15 mV, 11 mV and 7 mV from the second period to the eighth at
those corners, and T drives the gate of PD's pulse switch. The model's T is that of the
second period, which matches the circuit's within 2 mV.

## Planted fault

The fault `tests/faults/long_filter_resistor.patch` leaves both filter resistors at the first
cut's 1.37 kΩ length. On a patched copy at ss_cold, the pulse bench chose code 0 with a bank
ratio of 2.07, so row code_inside catches it, and the model bench (with the three-state filter
fit that preceded the present one) read R as 1517 Ω instead of 926 Ω, chose code 0 and missed
its own agreement by 1.69 mV.

## Limits

The shaper's current is taken with its outputs held, so it follows the output level but not
its rate, and it is taken from the second period of a short run, so it misses the drift of T
and the bias lines along a burst. Between levels it is a monotone cubic, which assumes the
current is smooth on the scale of the steps. The two sides share one fitted filter, so a
mismatch between RP and RN or CP and CN is not modelled.
