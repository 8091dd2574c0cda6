# Design failures

Each entry is a failure met while designing, with its cause and its fix. Figures are
from schematic simulations at tt unless a corner is named.

## tp_trigen and tp_core

| Failure | Cause | Fix |
|---|---|---|
| PU barely moved | the PB current-limit pfet sat under the mirror, so its source was not at VDD | limit device moved to VDD, with a matching device in the diode leg |
| tail of about 20 mV after each pulse | 10 µA rest currents saturated | rest currents raised to 50 µA, switched by a low-threshold inverter on T so that they never fight the pulse |
| reset loop time constant 1.1 ns | reset pair and clamps too narrow | pair widened to 60 µm, clamps to 30 µm (nfet) and 80 µm (pfet) |
| −230 mV, 80 ps spike as the clamps closed | half-size dummy clamps driven from a complement one inverter late | dummies removed |
| 80 mV peak at code 0 | slow clamp edges kept the PU clamp on into the pulse | PU clamp driven from CLAMP directly |
| width and skew moved from pulse to pulse | a pfet parking the PU mirror gate made it restart from VDD each pulse | parking device removed |
| bank ratio 2.18 to 1 | 4 µm units too small against the fixed capacitance of T | units enlarged to 4.2 µm |
| a plain inverter for PU switched about 400 ps after PD | one more stage in the buffer path | PU made by a half-size copy of the PD stage into a pfet diode, mirrored onto PU |

## tp_bias, tp_vcmbuf and tp_swctl

| Failure | Cause | Fix |
|---|---|---|
| bias follower in triode | it drained into the PB diode, which needs 1.12 V at tt | follower drains into an lvt pfet diode |
| NB 25% high | DIBL in an L = 0.5 µm lvt mirror | mirror at L = 2 µm |
| release time barely moved with the timer capacitor | the W = 2 µm precharge pfet did not reach VDD within EDGE | precharge pfet W = 8 µm |
| release about 1.5 ns late at ss_cold | timer inverter trip far below VDD/2 | inverter resized |
| on-time 2.87 ns at ff_cold | a MIM timer capacitor moves with the same corner as res_high_po, spreading the release 1.9 to 1 | timer capacitor made of a pfet in accumulation, whose oxide corner runs the other way (1.57 to 1) |
| power-down current 1.32 µA at ff_hot | L = 0.15 µm pfets leak about 52 nA/µm there | logic pfets at L = 0.18 µm |
| CLAMP cleared 0.65 ns after the trigger | five gates from EDGE | EDGE drives the CLAMP gate directly (0.52 ns) |

## tp_tmux and tp_peakhold

| Failure | Cause | Fix |
|---|---|---|
| rectifier never cut off between pulses | standard-threshold nfet loads put DP near 1.0 V, where the pair drains leave saturation | low-threshold loads |
| held value ran away to 670 mV | the replica device entered triode and capped DP, worse as the held value grew | DP and DN folded through common-gate devices |
| a bias branch collapsed to 0.05 V | standard pfets need about 1.1 V of source-gate voltage there | low-threshold pfet mirror with bodies on their sources |
| 7% to 42% overshoot of the held value | a mirror after the rectifier swung 0.3 V at turn-on and its gate charge was copied into the hold capacitor every pulse | rectifier current taken straight into the hold node |

## Benches

| Failure | Cause | Fix |
|---|---|---|
| function bench stopped with a time step too small at 104.45 ns, tt | a PWL corner of the trigger at 104.45 ns, where ngspice's breakpoint handling failed | trigger corners placed on the same 0.1 ns grid as the pulse sources |
| residual post saw 17 triggers | the run stops just after the 17th trigger edge, which closes the last window | the post keeps the first 16 triggers |
