# Crossings

Each block's shortest benches were run once, with tp_core extracted from its layout and the other blocks from their schematics, at the crossings of the specification's ranges that the five corners do not reach. The table of each crossing is the one that `signoff sim benches/crossings.toml` wrote, made by `make crossings` (`python3 -m tidypulse.crossings`). Benches and the blocks they exercise: biasstb (tp_bias), vcmstb (tp_vcmbuf), pulse (tp_trigen, tp_core), function (tp_trigen, tp_swctl, tp_core), supplystep (tp_core), residual (tp_swctl, tp_core), peakhold (tp_tmux, tp_peakhold). The residual row is taken on the nominal sample, with no mismatch.

## x_ss_cold_typical (ss, 1.62 V, -20 C, passives typical)

| Row | Limit | Value | Unit | Status |
|---|---|---|---|---|
| Peak differential envelope, width code chosen per corner (extracted core) | at least 200 | 371.2 | mV | met on the schematic |
| Envelope width at half maximum, width code chosen per corner (extracted core) | at least 0.8, at most 1.2 | 1.023 | ns | met on the schematic |
| Enable to the first pulse that meets the peak and width rows (transistors) | at most 500 | 285 | ns | met on the schematic |
| Differential peak held in test mode over a 32-pulse burst, error against the true peak (transistors) | at most 10 | 9.431 | % | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, typical (transistors) | at most 0 | 0 |  | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, every corner (transistors) | at most 0 | 0 |  | met on the schematic |
| Phase margin of the unity-gain common-mode buffer with its load (transistors) | at least 60 | 86.172 | deg | met on the schematic |
| VCM and both output baselines against VDD/3 before every trigger of the burst (transistors) | at most 20 | 8.436 | mV | met on the schematic |
| Time that the reset pair and the rest clamps are both closed, shortest in the burst (transistors) | at least 3 | 3.21 | ns | met on the schematic |
| CLAMP closing after RS, longest in the burst (transistors) | at most 0.2 | 0.05241 | ns | met on the schematic |
| Wrong-sign lobe between each trigger and its pulse's peak, as a share of the peak, largest in the burst (transistors) | at most 5 | 0.1079 | % | met on the schematic |
| Residual with a 3 mA load step on the 1 ohm supply feed 9.5 ns after a trigger, nominal sample (transistors) | at most 3 | 0.01332 | mV | met on the schematic |
| Width code chosen by the search, never at an end of the bank (transistors) | at least 1, at most 6 | 2 |  | met on the schematic |
| Phase margin of the reference loop of the bias (transistors) | at least 60 | 85.587 | deg | met on the schematic |
| Envelope left as RS starts to close (10% of its swing), as a share of the pulse's peak, largest in the burst: RS closes only after the pulse has fallen below 1% (transistors) | at most 1 | 1.476 | % | missed on the schematic |
| Width at code 7 over the width at code 0 (transistors, extracted core) | at least 2.2 | 2.483 |  | met on the schematic |

## x_ff_hot_low_supply (ff, 1.62 V, 85 C, passives low)

| Row | Limit | Value | Unit | Status |
|---|---|---|---|---|
| Peak differential envelope, width code chosen per corner (extracted core) | at least 200 | 382.7 | mV | met on the schematic |
| Envelope width at half maximum, width code chosen per corner (extracted core) | at least 0.8, at most 1.2 | 1.048 | ns | met on the schematic |
| Enable to the first pulse that meets the peak and width rows (transistors) | at most 500 | 215 | ns | met on the schematic |
| Differential peak held in test mode over a 32-pulse burst, error against the true peak (transistors) | at most 10 | 4.25 | % | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, typical (transistors) | at most 0 | 0 |  | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, every corner (transistors) | at most 0 | 0 |  | met on the schematic |
| Phase margin of the unity-gain common-mode buffer with its load (transistors) | at least 60 | 86.977 | deg | met on the schematic |
| VCM and both output baselines against VDD/3 before every trigger of the burst (transistors) | at most 20 | 6.11 | mV | met on the schematic |
| Time that the reset pair and the rest clamps are both closed, shortest in the burst (transistors) | at least 3 | 2.82 | ns | missed on the schematic |
| CLAMP closing after RS, longest in the burst (transistors) | at most 0.2 | 0.03938 | ns | met on the schematic |
| Wrong-sign lobe between each trigger and its pulse's peak, as a share of the peak, largest in the burst (transistors) | at most 5 | 0.1862 | % | met on the schematic |
| Residual with a 3 mA load step on the 1 ohm supply feed 9.5 ns after a trigger, nominal sample (transistors) | at most 3 | 0.04354 | mV | met on the schematic |
| Width code chosen by the search, never at an end of the bank (transistors) | at least 1, at most 6 | 3 |  | met on the schematic |
| Phase margin of the reference loop of the bias (transistors) | at least 60 | 79.46 | deg | met on the schematic |
| Envelope left as RS starts to close (10% of its swing), as a share of the pulse's peak, largest in the burst: RS closes only after the pulse has fallen below 1% (transistors) | at most 1 | 1.333 | % | missed on the schematic |
| Width at code 7 over the width at code 0 (transistors, extracted core) | at least 2.2 | 2.762 |  | met on the schematic |

## x_tt_passives_high (tt, 1.80 V, 27 C, passives high)

| Row | Limit | Value | Unit | Status |
|---|---|---|---|---|
| Peak differential envelope, width code chosen per corner (extracted core) | at least 200 | 437.1 | mV | met on the schematic |
| Envelope width at half maximum, width code chosen per corner (extracted core) | at least 0.8, at most 1.2 | 1.035 | ns | met on the schematic |
| Enable to the first pulse that meets the peak and width rows (transistors) | at most 500 | 285 | ns | met on the schematic |
| Differential peak held in test mode over a 32-pulse burst, error against the true peak (transistors) | at most 10 | 14.4 | % | missed on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, typical (transistors) | at most 0 | 0 |  | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, every corner (transistors) | at most 0 | 0 |  | met on the schematic |
| Phase margin of the unity-gain common-mode buffer with its load (transistors) | at least 60 | 86.078 | deg | met on the schematic |
| VCM and both output baselines against VDD/3 before every trigger of the burst (transistors) | at most 20 | 10.96 | mV | met on the schematic |
| Time that the reset pair and the rest clamps are both closed, shortest in the burst (transistors) | at least 3 | 4.458 | ns | met on the schematic |
| CLAMP closing after RS, longest in the burst (transistors) | at most 0.2 | 0.03987 | ns | met on the schematic |
| Wrong-sign lobe between each trigger and its pulse's peak, as a share of the peak, largest in the burst (transistors) | at most 5 | 0.1223 | % | met on the schematic |
| Residual with a 3 mA load step on the 1 ohm supply feed 9.5 ns after a trigger, nominal sample (transistors) | at most 3 | 0.00686 | mV | met on the schematic |
| Width code chosen by the search, never at an end of the bank (transistors) | at least 1, at most 6 | 2 |  | met on the schematic |
| Phase margin of the reference loop of the bias (transistors) | at least 60 | 79.334 | deg | met on the schematic |
| Envelope left as RS starts to close (10% of its swing), as a share of the pulse's peak, largest in the burst: RS closes only after the pulse has fallen below 1% (transistors) | at most 1 | 0.03837 | % | met on the schematic |
| Width at code 7 over the width at code 0 (transistors, extracted core) | at least 2.2 | 2.627 |  | met on the schematic |

## x_tt_passives_low (tt, 1.80 V, 27 C, passives low)

| Row | Limit | Value | Unit | Status |
|---|---|---|---|---|
| Peak differential envelope, width code chosen per corner (extracted core) | at least 200 | 440.1 | mV | met on the schematic |
| Envelope width at half maximum, width code chosen per corner (extracted core) | at least 0.8, at most 1.2 | 0.9891 | ns | met on the schematic |
| Enable to the first pulse that meets the peak and width rows (transistors) | at most 500 | 205 | ns | met on the schematic |
| Differential peak held in test mode over a 32-pulse burst, error against the true peak (transistors) | at most 10 | 7.423 | % | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, typical (transistors) | at most 0 | 0 |  | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, every corner (transistors) | at most 0 | 0 |  | met on the schematic |
| Phase margin of the unity-gain common-mode buffer with its load (transistors) | at least 60 | 84.358 | deg | met on the schematic |
| VCM and both output baselines against VDD/3 before every trigger of the burst (transistors) | at most 20 | 6.466 | mV | met on the schematic |
| Time that the reset pair and the rest clamps are both closed, shortest in the burst (transistors) | at least 3 | 2.909 | ns | missed on the schematic |
| CLAMP closing after RS, longest in the burst (transistors) | at most 0.2 | 0.04001 | ns | met on the schematic |
| Wrong-sign lobe between each trigger and its pulse's peak, as a share of the peak, largest in the burst (transistors) | at most 5 | 0.09508 | % | met on the schematic |
| Residual with a 3 mA load step on the 1 ohm supply feed 9.5 ns after a trigger, nominal sample (transistors) | at most 3 | 0.008057 | mV | met on the schematic |
| Width code chosen by the search, never at an end of the bank (transistors) | at least 1, at most 6 | 4 |  | met on the schematic |
| Phase margin of the reference loop of the bias (transistors) | at least 60 | 79.315 | deg | met on the schematic |
| Envelope left as RS starts to close (10% of its swing), as a share of the pulse's peak, largest in the burst: RS closes only after the pulse has fallen below 1% (transistors) | at most 1 | 1.447 | % | missed on the schematic |
| Width at code 7 over the width at code 0 (transistors, extracted core) | at least 2.2 | 2.312 |  | met on the schematic |

## x_ss_passives_low (ss, 1.62 V, -20 C, passives low)

| Row | Limit | Value | Unit | Status |
|---|---|---|---|---|
| Peak differential envelope, width code chosen per corner (extracted core) | at least 200 | 365.1 | mV | met on the schematic |
| Envelope width at half maximum, width code chosen per corner (extracted core) | at least 0.8, at most 1.2 | 1.023 | ns | met on the schematic |
| Enable to the first pulse that meets the peak and width rows (transistors) | at most 500 | 245 | ns | met on the schematic |
| Differential peak held in test mode over a 32-pulse burst, error against the true peak (transistors) | at most 10 | 33.05 | % | missed on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, typical (transistors) | at most 0 | 0 |  | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, every corner (transistors) | at most 0 | 0 |  | met on the schematic |
| Phase margin of the unity-gain common-mode buffer with its load (transistors) | at least 60 | 85.351 | deg | met on the schematic |
| VCM and both output baselines against VDD/3 before every trigger of the burst (transistors) | at most 20 | 8.663 | mV | met on the schematic |
| Time that the reset pair and the rest clamps are both closed, shortest in the burst (transistors) | at least 3 | 2.571 | ns | missed on the schematic |
| CLAMP closing after RS, longest in the burst (transistors) | at most 0.2 | 0.05551 | ns | met on the schematic |
| Wrong-sign lobe between each trigger and its pulse's peak, as a share of the peak, largest in the burst (transistors) | at most 5 | 0.09668 | % | met on the schematic |
| Residual with a 3 mA load step on the 1 ohm supply feed 9.5 ns after a trigger, nominal sample (transistors) | at most 3 | 0.03048 | mV | met on the schematic |
| Width code chosen by the search, never at an end of the bank (transistors) | at least 1, at most 6 | 3 |  | met on the schematic |
| Phase margin of the reference loop of the bias (transistors) | at least 60 | 85.939 | deg | met on the schematic |
| Envelope left as RS starts to close (10% of its swing), as a share of the pulse's peak, largest in the burst: RS closes only after the pulse has fallen below 1% (transistors) | at most 1 | 3.354 | % | missed on the schematic |
| Width at code 7 over the width at code 0 (transistors, extracted core) | at least 2.2 | 2.446 |  | met on the schematic |

## x_ff_passives_high (ff, 1.98 V, -20 C, passives high)

| Row | Limit | Value | Unit | Status |
|---|---|---|---|---|
| Peak differential envelope, width code chosen per corner (extracted core) | at least 200 | 532.8 | mV | met on the schematic |
| Envelope width at half maximum, width code chosen per corner (extracted core) | at least 0.8, at most 1.2 | 0.9656 | ns | met on the schematic |
| Enable to the first pulse that meets the peak and width rows (transistors) | at most 500 | 255 | ns | met on the schematic |
| Differential peak held in test mode over a 32-pulse burst, error against the true peak (transistors) | at most 10 | 15.62 | % | missed on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, typical (transistors) | at most 0 |  |  | not measured |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, every corner (transistors) | at most 0 |  |  | not measured |
| Phase margin of the unity-gain common-mode buffer with its load (transistors) | at least 60 | 84.91 | deg | met on the schematic |
| VCM and both output baselines against VDD/3 before every trigger of the burst (transistors) | at most 20 |  | mV | not measured |
| Time that the reset pair and the rest clamps are both closed, shortest in the burst (transistors) | at least 3 |  | ns | not measured |
| CLAMP closing after RS, longest in the burst (transistors) | at most 0.2 |  | ns | not measured |
| Wrong-sign lobe between each trigger and its pulse's peak, as a share of the peak, largest in the burst (transistors) | at most 5 |  | % | not measured |
| Residual with a 3 mA load step on the 1 ohm supply feed 9.5 ns after a trigger, nominal sample (transistors) | at most 3 | 0.004342 | mV | met on the schematic |
| Width code chosen by the search, never at an end of the bank (transistors) | at least 1, at most 6 | 2 |  | met on the schematic |
| Phase margin of the reference loop of the bias (transistors) | at least 60 | 80.156 | deg | met on the schematic |
| Envelope left as RS starts to close (10% of its swing), as a share of the pulse's peak, largest in the burst: RS closes only after the pulse has fallen below 1% (transistors) | at most 1 |  | % | not measured |
| Width at code 7 over the width at code 0 (transistors, extracted core) | at least 2.2 | 3.107 |  | met on the schematic |
