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
the reset leaves on C (`reset_left_uv`, 0.05 µV at tt), the release's differential step
(`release_step_uv`, 7.6 µV, against 8.0 µV that the integrated model leaves in the window) and
the tail that a plain first-order high pass of R·C would leave at 9 ns in steady state with
RSTEN at 0 (`first_order_off_tail_mv`, −26.9 mV, against 36 mV from the two-node model). These
come from a run of the bench after the agreement runs below, at tt only.

## Parameters

Every parameter comes from a block run in the same bench at the same corner, on the drawn
core as the configuration extracts it and the other blocks from their schematics.

| Parameter | Block run | tt |
|---|---|---|
| Width code | the code search of the residual bench, on the whole circuit | 3 |
| Shaper current i(t, v) | pulse path (tp_bias, tp_vcmbuf, tp_trigen, tp_swctl, one drawn core loading T) driving 14 copies of the drawn core whose PU and PD are brought out and held at VCM + v, v from −0.6 V to 1.35 V in 0.15 V steps; T, NB and PB reach the copies through ideal followers | 344 µA (PU) and 381 µA (PD) at v = 0 |
| Clamp open, RS close, CLAMP close, RS release | the same run, crossings of VDD/2 in the second period | 0.77, 4.02, 4.06, 7.75 ns |
| Release charge q of each side | the same run, a drawn core with T held low: its output at 9 ns, referred back through the model's own network | −41.6 fC |
| R, C, C_out, C_pu, rest conductance, R_clamp, R_on | small-signal run of the drawn core with its bias, VCM buffer and mixer load: a differential current into OUTP and OUTN with the clamps closed, open, and with the pair closed, and into PU and PD with everything open; one least-squares fit of all four (worst error 0.41%) | 835 Ω, 6.17 pF, 0.157 pF, 0.298 pF, 18.4 kΩ, 21.8 Ω, 21.9 Ω |
| Stage noise and slope | the stages of the jitter bench's deck (a .noise estimate, as that bench says), at width code 3 | 1.24 ps in quadrature |

The pulse path feeds T, NB and PB to the copies through followers because each pulse kicks
the bias lines by about 100 mV. A copy with a bias of its own saw a larger kick and gave 15%
more charge than the core in the whole circuit.

## Agreement

Figures of `signoff sim signoff/tidypulse.toml model --corner CORNER --samples 0`, tp_core
extracted from its layout and the other blocks from their schematics, nominal sample. The
residual is the project's measurement (largest |OUTP − OUTN| from 9 ns after each of triggers
5 to 8 to the next) on the whole circuit and on the model's waveform alike.

| Corner | Residual, RSTEN 1, model (mV) | circuit (mV) | Residual, RSTEN 0, model (mV) | circuit (mV) | Error (mV) | Line rejection (dB) | Jitter, model (ps) |
|---|---|---|---|---|---|---|---|
| tt | 0.0080 | 0.0071 | 25.03 | 25.06 | 0.031 | 96.9 | 1.24 |
| ss_cold | 0.0066 | 0.0035 | 17.69 | 17.70 | 0.005 | 95.2 | 1.51 |
| ss_hot | 0.0115 | 0.0336 | 13.53 | 13.50 | 0.033 | 91.4 | 1.62 |
| ff_hot | 0.0068 | 0.0072 | 31.00 | 31.51 | 0.519 | 99.5 | 2.58 |
| ff_cold | 0.0065 | 0.0063 | 39.32 | 40.71 | 1.389 | 100.4 | 1.23 |

The specification's limit on the error is 0.5 mV, so the model meets it at tt, ss_cold and
ss_hot and misses it at ff_hot and ff_cold. The line rejection's stretch goal is 15 dB, met
everywhere by a wide margin. The jitter is the jitter bench's own .noise estimate and agrees
with that bench.

| Corner | Amplitude, model (mV) | Width, model (ns) | Code |
|---|---|---|---|
| tt | 460 | 1.003 | 3 |
| ss_cold | 369 | 0.889 | 1 |
| ss_hot | 359 | 0.946 | 1 |
| ff_hot | 543 | 1.012 | 3 |
| ff_cold | 558 | 1.014 | 5 |

The model's envelope is 10 mV to 15 mV larger and 0.01 ns to 0.07 ns narrower than the pulse
bench's at the same code (the pulse bench's figures are those of the README).

With RSTEN at 1 the pair and clamps remove the pulse's charge, so the window holds only the
release's step, which lands on both sides alike and leaves a few microvolts. With RSTEN at 0
the shaper outputs rest on their W = 0.42 µm, L = 1 µm rest devices (about 18 kΩ at tt), so
each pulse leaves its charge on C and the outputs sit at −R times the rest current. The
8-trigger burst is far from steady state: PU climbs towards about 1 V above VCM over
microseconds while the pulse shrinks. The model's steady state with RSTEN at 0 is printed as
`residual_off_steady_model_mv` (36 mV at tt) and is not compared with the circuit.

At the fast corners the first pulse of the burst matches the circuit (area 0.594 V·ns
against 0.594 V·ns at ff_hot), but the circuit's pulses widen faster along the burst (1.07 ns
to 1.20 ns against 1.08 ns to 1.17 ns at ff_hot), so the model's residual falls 1.6% to 3.4%
short by the last window. Part of this is the drift of T and the bias lines over the burst,
which the model's two-trigger block run does not see. Tables taken from every period of a
9-trigger block run cut the error to 0.39 mV at ff_hot and 1.25 mV at ff_cold, at three times
the bench's run time, and were not kept.

## Planted fault

The fault `tests/faults/long_filter_resistor.patch` leaves both filter resistors at the first
cut's 1.37 kΩ length. On a patched copy at ss_cold, the pulse bench chose code 0 with a bank
ratio of 2.07, so row code_inside catches it, and the model bench (with the three-state filter
fit that preceded the present one) read R as 1517 Ω instead of 926 Ω, chose code 0 and missed
its own agreement by 1.69 mV.

## Limits

The shaper's current is taken with its outputs held, so it follows the output level but not
its rate, and it is taken from the second period of a short run, so it misses the drift of T
and the bias lines along a burst. The two sides share one fitted filter, so a mismatch
between RP and RN or CP and CN is not modelled.
