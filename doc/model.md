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

## Parameters

Every parameter comes from a block run in the same bench at the same corner, on the drawn
core as the configuration extracts it and the other blocks from their schematics.

| Parameter | Block run | tt |
|---|---|---|
| Width code | the code search of the residual bench, on the whole circuit | 3 |
| Shaper current i(t, v) | pulse path (tp_bias, tp_vcmbuf, tp_trigen, tp_swctl, one drawn core loading T) driving 14 copies of the drawn core whose PU and PD are brought out and held at VCM + v, v from −0.6 V to 1.35 V in 0.15 V steps; T, NB and PB reach the copies through ideal followers | 344 µA (PU) and 381 µA (PD) at v = 0 |
| Clamp open, RS close, CLAMP close, RS release | the same run, crossings of VDD/2 in the second period | 0.77, 4.02, 4.06, 7.75 ns |
| Release charge q of each side | the same run, a drawn core with T held low: its output at 9 ns, referred back through the model's own network | −41.6 fC |
| R, C, C_out, C_pu, rest conductance, R_clamp, R_on | small-signal run of the drawn core with its bias, VCM buffer and mixer load: a differential current into OUTP and OUTN with the clamps closed, open, and with the pair closed, and into PU and PD with everything open; one least-squares fit of all four (worst error FITERR) | TTFILTER |
| Stage noise and slope | the stages of the jitter bench's deck (a .noise estimate, as that bench says) | |

The pulse path feeds T, NB and PB to the copies through followers because each pulse kicks
the bias lines by about 100 mV. A copy with a bias of its own saw a larger kick and gave 15%
more charge than the core in the whole circuit.

## Agreement

Figures of `signoff sim signoff/tidypulse.toml model --corner CORNER --samples 0`, tp_core
extracted from its layout and the other blocks from their schematics, nominal sample. The
residual is the project's measurement (largest |OUTP − OUTN| from 9 ns after each of triggers
5 to 8 to the next) on the whole circuit and on the model's waveform alike.

| Corner | Residual, RSTEN 1, model (mV) | circuit (mV) | Residual, RSTEN 0, model (mV) | circuit (mV) | Error (mV) | Line rejection (dB) |
|---|---|---|---|---|---|---|
| tt | 0.0080 | 0.0071 | 25.06 | 25.06 | 0.001 | 96.9 |
| ss_cold | 0.0066 | 0.0035 | 18.06 | 17.70 | 0.36 | 95.3 |
| ss_hot | 0.0118 | 0.0336 | 13.93 | 13.50 | 0.43 | 91.3 |
| ff_hot | 0.0068 | 0.0072 | 31.32 | 31.51 | 0.20 | 99.6 |
FFCOLDROW

The specification's limit on the error is 0.5 mV, and the line rejection's stretch goal is
15 dB. The error is largest at the slow corners, where the model gives a residual with RSTEN
at 0 about 2% to 3% above the circuit's. The model's jitter is 1.24 ps at tt, 1.62 ps at
ss_hot, as the jitter bench estimates it.

| Corner | Amplitude, model (mV) | Width, model (ns) | Code |
|---|---|---|---|
| tt | 461 | 1.003 | 3 |
| ss_cold | 373 | 0.889 | 1 |
| ss_hot | 363 | 0.946 | 1 |
| ff_hot | 546 | 1.013 | 3 |
FFCOLDAMP

The model's pulse is 0.03 ns to 0.07 ns narrower than the pulse bench's at the same code,
because the shaper's current is taken with its outputs held.

With RSTEN at 1 the pair and clamps remove the pulse's charge, so the window holds only the
release's step, which lands on both sides alike and leaves a few microvolts. With RSTEN at 0
the shaper outputs rest on their W = 0.42 µm, L = 1 µm rest devices (about 18 kΩ at tt), so
each pulse leaves its charge on C and the outputs sit at −R times the rest current. The
8-trigger burst is far from steady state: PU climbs towards about 1 V above VCM over
microseconds while the pulse shrinks. The model's steady state with RSTEN at 0 is printed as
`residual_off_steady_model_mv` (36 mV at tt) and is not compared with the circuit.

## Limits

The shaper's current is taken with its outputs held, so it follows the output level but not
its rate. The two sides share one fitted filter, so a mismatch between RP and RN or CP and CN
is not modelled. The jitter is the jitter bench's own .noise estimate, at width code 3.
