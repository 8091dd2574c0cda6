# Crossings

Each block's shortest benches were run once, with tp_core extracted from its layout and the other blocks from their schematics, at the crossings of the specification's ranges that the five corners do not reach. The table of each crossing is the one that `signoff sim benches/crossings.toml` wrote, made by `make crossings` (`python3 -m tidypulse.crossings`). Benches and the blocks they exercise: biasstb (tp_bias), vcmstb (tp_vcmbuf), pulse (tp_trigen, tp_core), function (tp_trigen, tp_swctl, tp_core), supplystep (tp_core), residual (tp_swctl, tp_core), peakhold (tp_tmux, tp_peakhold), peakhold_mission (tp_tmux, tp_peakhold). The residual bench's figures above each table are those of its nominal sample, with no mismatch. The crossings of ff devices with high passives at 1.98 V are also judged in `signoff/tidypulse_crossings.toml` at every sign-off run: at 85 C by its residual and narrowest-width rows over 20 mismatch samples, and at -20 C by its row of the peak held from mission mode (peakhold_mission).

## x_ss_cold_typical (ss, 1.62 V, -20 C, passives typical)

Residual bench, nominal sample: residual 0.001441 mV (limit 3 mV), RS released 7.19 ns after the trigger (the residual window starts at 9 ns), narrowest pulse 1.03 ns (limits 0.8 ns to 1.2 ns).

| Row | Limit | Value | Unit | Status |
|---|---|---|---|---|
| Peak differential envelope, width code chosen per corner (extracted core) | at least 200 | 365.2 | mV | met on the schematic |
| Envelope width at half maximum, width code chosen per corner (extracted core) | at least 0.8, at most 1.2 | 1.027 | ns | met on the schematic |
| Enable to the first pulse that meets the peak and width rows (transistors) | at most 500 | 305 | ns | met on the schematic |
| Differential peak held in test mode over a 32-pulse burst, error against the true peak (transistors) | at most 10 | 1.083 | % | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, typical (transistors) | at most 0 | 0 |  | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, every corner (transistors) | at most 0 | 0 |  | met on the schematic |
| Phase margin of the unity-gain common-mode buffer with its load (transistors) | at least 60 | 86.173 | deg | met on the schematic |
| VCM and both output baselines against VDD/3 before every trigger of the burst (transistors) | at most 20 | 8.055 | mV | met on the schematic |
| Time that the reset pair and the rest clamps are both closed, shortest in the burst (transistors) | at least 3 | 3.271 | ns | met on the schematic |
| CLAMP closing after RS, longest in the burst (transistors) | at most 0.2 | 0.05441 | ns | met on the schematic |
| Wrong-sign lobe between each trigger and its pulse's peak, as a share of the peak, largest in the burst (transistors) | at most 5 | 0.1068 | % | met on the schematic |
| Residual with a 3 mA load step on the 1 ohm supply feed 9.5 ns after a trigger, nominal sample (transistors) | at most 3 | 0.01174 | mV | met on the schematic |
| Width code chosen by the search, never at an end of the bank (transistors) | at least 1, at most 6 | 2 |  | met on the schematic |
| Phase margin of the reference loop of the bias (transistors) | at least 60 | 85.587 | deg | met on the schematic |
| Envelope left as RS starts to close (10% of its swing), as a share of the pulse's peak, largest in the burst: RS closes only after the pulse has fallen below 1% (transistors) | at most 1 | 1.418 | % | missed on the schematic |
| Width at code 7 over the width at code 0 (transistors, extracted core) | at least 2.2 | 2.48 |  | met on the schematic |
| Differential peak held over a 32-pulse burst with TEST raised from mission mode together with PHCLR and 2 pF on ATP and ATN, error against the true peak (transistors) | at most 10 | 0.6299 | % | met on the schematic |

## x_ff_hot_low_supply (ff, 1.62 V, 85 C, passives low)

Residual bench, nominal sample: residual 0.05188 mV (limit 3 mV), RS released 6.09 ns after the trigger (the residual window starts at 9 ns), narrowest pulse 1.07 ns (limits 0.8 ns to 1.2 ns).

| Row | Limit | Value | Unit | Status |
|---|---|---|---|---|
| Peak differential envelope, width code chosen per corner (extracted core) | at least 200 | 375.8 | mV | met on the schematic |
| Envelope width at half maximum, width code chosen per corner (extracted core) | at least 0.8, at most 1.2 | 1.056 | ns | met on the schematic |
| Enable to the first pulse that meets the peak and width rows (transistors) | at most 500 | 235 | ns | met on the schematic |
| Differential peak held in test mode over a 32-pulse burst, error against the true peak (transistors) | at most 10 | 1.776 | % | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, typical (transistors) | at most 0 | 0 |  | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, every corner (transistors) | at most 0 | 0 |  | met on the schematic |
| Phase margin of the unity-gain common-mode buffer with its load (transistors) | at least 60 | 86.981 | deg | met on the schematic |
| VCM and both output baselines against VDD/3 before every trigger of the burst (transistors) | at most 20 | 6.131 | mV | met on the schematic |
| Time that the reset pair and the rest clamps are both closed, shortest in the burst (transistors) | at least 3 | 2.69 | ns | missed on the schematic |
| CLAMP closing after RS, longest in the burst (transistors) | at most 0.2 | 0.04063 | ns | met on the schematic |
| Wrong-sign lobe between each trigger and its pulse's peak, as a share of the peak, largest in the burst (transistors) | at most 5 | 0.1906 | % | met on the schematic |
| Residual with a 3 mA load step on the 1 ohm supply feed 9.5 ns after a trigger, nominal sample (transistors) | at most 3 | 0.05841 | mV | met on the schematic |
| Width code chosen by the search, never at an end of the bank (transistors) | at least 1, at most 6 | 3 |  | met on the schematic |
| Phase margin of the reference loop of the bias (transistors) | at least 60 | 79.46 | deg | met on the schematic |
| Envelope left as RS starts to close (10% of its swing), as a share of the pulse's peak, largest in the burst: RS closes only after the pulse has fallen below 1% (transistors) | at most 1 | 1.311 | % | missed on the schematic |
| Width at code 7 over the width at code 0 (transistors, extracted core) | at least 2.2 | 2.769 |  | met on the schematic |
| Differential peak held over a 32-pulse burst with TEST raised from mission mode together with PHCLR and 2 pF on ATP and ATN, error against the true peak (transistors) | at most 10 | 6.012 | % | met on the schematic |

## x_tt_passives_high (tt, 1.80 V, 27 C, passives high)

Residual bench, nominal sample: residual 0.006152 mV (limit 3 mV), RS released 8.17 ns after the trigger (the residual window starts at 9 ns), narrowest pulse 1.05 ns (limits 0.8 ns to 1.2 ns).

| Row | Limit | Value | Unit | Status |
|---|---|---|---|---|
| Peak differential envelope, width code chosen per corner (extracted core) | at least 200 | 425.6 | mV | met on the schematic |
| Envelope width at half maximum, width code chosen per corner (extracted core) | at least 0.8, at most 1.2 | 1.043 | ns | met on the schematic |
| Enable to the first pulse that meets the peak and width rows (transistors) | at most 500 | 305 | ns | met on the schematic |
| Differential peak held in test mode over a 32-pulse burst, error against the true peak (transistors) | at most 10 | 2.677 | % | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, typical (transistors) | at most 0 | 0 |  | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, every corner (transistors) | at most 0 | 0 |  | met on the schematic |
| Phase margin of the unity-gain common-mode buffer with its load (transistors) | at least 60 | 86.037 | deg | met on the schematic |
| VCM and both output baselines against VDD/3 before every trigger of the burst (transistors) | at most 20 | 7.581 | mV | met on the schematic |
| Time that the reset pair and the rest clamps are both closed, shortest in the burst (transistors) | at least 3 | 3.758 | ns | met on the schematic |
| CLAMP closing after RS, longest in the burst (transistors) | at most 0.2 | 0.03662 | ns | met on the schematic |
| Wrong-sign lobe between each trigger and its pulse's peak, as a share of the peak, largest in the burst (transistors) | at most 5 | 0.1251 | % | met on the schematic |
| Residual with a 3 mA load step on the 1 ohm supply feed 9.5 ns after a trigger, nominal sample (transistors) | at most 3 | 0.006173 | mV | met on the schematic |
| Width code chosen by the search, never at an end of the bank (transistors) | at least 1, at most 6 | 2 |  | met on the schematic |
| Phase margin of the reference loop of the bias (transistors) | at least 60 | 79.334 | deg | met on the schematic |
| Envelope left as RS starts to close (10% of its swing), as a share of the pulse's peak, largest in the burst: RS closes only after the pulse has fallen below 1% (transistors) | at most 1 | 0.06951 | % | met on the schematic |
| Width at code 7 over the width at code 0 (transistors, extracted core) | at least 2.2 | 2.639 |  | met on the schematic |
| Differential peak held over a 32-pulse burst with TEST raised from mission mode together with PHCLR and 2 pF on ATP and ATN, error against the true peak (transistors) | at most 10 | 2.763 | % | met on the schematic |

## x_tt_passives_low (tt, 1.80 V, 27 C, passives low)

Residual bench, nominal sample: residual 0.007866 mV (limit 3 mV), RS released 6.18 ns after the trigger (the residual window starts at 9 ns), narrowest pulse 1 ns (limits 0.8 ns to 1.2 ns).

| Row | Limit | Value | Unit | Status |
|---|---|---|---|---|
| Peak differential envelope, width code chosen per corner (extracted core) | at least 200 | 432.3 | mV | met on the schematic |
| Envelope width at half maximum, width code chosen per corner (extracted core) | at least 0.8, at most 1.2 | 0.9954 | ns | met on the schematic |
| Enable to the first pulse that meets the peak and width rows (transistors) | at most 500 | 215 | ns | met on the schematic |
| Differential peak held in test mode over a 32-pulse burst, error against the true peak (transistors) | at most 10 | 0.8814 | % | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, typical (transistors) | at most 0 | 0 |  | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, every corner (transistors) | at most 0 | 0 |  | met on the schematic |
| Phase margin of the unity-gain common-mode buffer with its load (transistors) | at least 60 | 84.374 | deg | met on the schematic |
| VCM and both output baselines against VDD/3 before every trigger of the burst (transistors) | at most 20 | 6.378 | mV | met on the schematic |
| Time that the reset pair and the rest clamps are both closed, shortest in the burst (transistors) | at least 3 | 2.826 | ns | missed on the schematic |
| CLAMP closing after RS, longest in the burst (transistors) | at most 0.2 | 0.03438 | ns | met on the schematic |
| Wrong-sign lobe between each trigger and its pulse's peak, as a share of the peak, largest in the burst (transistors) | at most 5 | 0.09682 | % | met on the schematic |
| Residual with a 3 mA load step on the 1 ohm supply feed 9.5 ns after a trigger, nominal sample (transistors) | at most 3 | 0.00787 | mV | met on the schematic |
| Width code chosen by the search, never at an end of the bank (transistors) | at least 1, at most 6 | 4 |  | met on the schematic |
| Phase margin of the reference loop of the bias (transistors) | at least 60 | 79.315 | deg | met on the schematic |
| Envelope left as RS starts to close (10% of its swing), as a share of the pulse's peak, largest in the burst: RS closes only after the pulse has fallen below 1% (transistors) | at most 1 | 1.344 | % | missed on the schematic |
| Width at code 7 over the width at code 0 (transistors, extracted core) | at least 2.2 | 2.319 |  | met on the schematic |
| Differential peak held over a 32-pulse burst with TEST raised from mission mode together with PHCLR and 2 pF on ATP and ATN, error against the true peak (transistors) | at most 10 | 0.6116 | % | met on the schematic |

## x_ss_passives_low (ss, 1.62 V, -20 C, passives low)

Residual bench, nominal sample: residual 0.0123 mV (limit 3 mV), RS released 6.14 ns after the trigger (the residual window starts at 9 ns), narrowest pulse 1.03 ns (limits 0.8 ns to 1.2 ns).

| Row | Limit | Value | Unit | Status |
|---|---|---|---|---|
| Peak differential envelope, width code chosen per corner (extracted core) | at least 200 | 360.2 | mV | met on the schematic |
| Envelope width at half maximum, width code chosen per corner (extracted core) | at least 0.8, at most 1.2 | 1.027 | ns | met on the schematic |
| Enable to the first pulse that meets the peak and width rows (transistors) | at most 500 | 255 | ns | met on the schematic |
| Differential peak held in test mode over a 32-pulse burst, error against the true peak (transistors) | at most 10 | 1.516 | % | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, typical (transistors) | at most 0 | 0 |  | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, every corner (transistors) | at most 0 | 0 |  | met on the schematic |
| Phase margin of the unity-gain common-mode buffer with its load (transistors) | at least 60 | 85.428 | deg | met on the schematic |
| VCM and both output baselines against VDD/3 before every trigger of the burst (transistors) | at most 20 | 8.648 | mV | met on the schematic |
| Time that the reset pair and the rest clamps are both closed, shortest in the burst (transistors) | at least 3 | 2.684 | ns | missed on the schematic |
| CLAMP closing after RS, longest in the burst (transistors) | at most 0.2 | 0.05563 | ns | met on the schematic |
| Wrong-sign lobe between each trigger and its pulse's peak, as a share of the peak, largest in the burst (transistors) | at most 5 | 0.09801 | % | met on the schematic |
| Residual with a 3 mA load step on the 1 ohm supply feed 9.5 ns after a trigger, nominal sample (transistors) | at most 3 | 0.0214 | mV | met on the schematic |
| Width code chosen by the search, never at an end of the bank (transistors) | at least 1, at most 6 | 3 |  | met on the schematic |
| Phase margin of the reference loop of the bias (transistors) | at least 60 | 85.939 | deg | met on the schematic |
| Envelope left as RS starts to close (10% of its swing), as a share of the pulse's peak, largest in the burst: RS closes only after the pulse has fallen below 1% (transistors) | at most 1 | 3.289 | % | missed on the schematic |
| Width at code 7 over the width at code 0 (transistors, extracted core) | at least 2.2 | 2.443 |  | met on the schematic |
| Differential peak held over a 32-pulse burst with TEST raised from mission mode together with PHCLR and 2 pF on ATP and ATN, error against the true peak (transistors) | at most 10 | 1.461 | % | met on the schematic |

## x_ff_passives_high (ff, 1.98 V, -20 C, passives high)

Residual bench, nominal sample: residual 0.006221 mV (limit 3 mV), RS released 7.55 ns after the trigger (the residual window starts at 9 ns), narrowest pulse 0.986 ns (limits 0.8 ns to 1.2 ns).

| Row | Limit | Value | Unit | Status |
|---|---|---|---|---|
| Peak differential envelope, width code chosen per corner (extracted core) | at least 200 | 517.2 | mV | met on the schematic |
| Envelope width at half maximum, width code chosen per corner (extracted core) | at least 0.8, at most 1.2 | 0.9752 | ns | met on the schematic |
| Enable to the first pulse that meets the peak and width rows (transistors) | at most 500 | 275 | ns | met on the schematic |
| Differential peak held in test mode over a 32-pulse burst, error against the true peak (transistors) | at most 10 | 5.875 | % | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, typical (transistors) | at most 0 | 0 |  | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, every corner (transistors) | at most 0 | 0 |  | met on the schematic |
| Phase margin of the unity-gain common-mode buffer with its load (transistors) | at least 60 | 84.899 | deg | met on the schematic |
| VCM and both output baselines against VDD/3 before every trigger of the burst (transistors) | at most 20 | 7.356 | mV | met on the schematic |
| Time that the reset pair and the rest clamps are both closed, shortest in the burst (transistors) | at least 3 | 3.03 | ns | met on the schematic |
| CLAMP closing after RS, longest in the burst (transistors) | at most 0.2 | 0.02485 | ns | met on the schematic |
| Wrong-sign lobe between each trigger and its pulse's peak, as a share of the peak, largest in the burst (transistors) | at most 5 | 0.07925 | % | met on the schematic |
| Residual with a 3 mA load step on the 1 ohm supply feed 9.5 ns after a trigger, nominal sample (transistors) | at most 3 | 0.006221 | mV | met on the schematic |
| Width code chosen by the search, never at an end of the bank (transistors) | at least 1, at most 6 | 2 |  | met on the schematic |
| Phase margin of the reference loop of the bias (transistors) | at least 60 | 80.156 | deg | met on the schematic |
| Envelope left as RS starts to close (10% of its swing), as a share of the pulse's peak, largest in the burst: RS closes only after the pulse has fallen below 1% (transistors) | at most 1 | 0.9896 | % | met on the schematic |
| Width at code 7 over the width at code 0 (transistors, extracted core) | at least 2.2 | 3.114 |  | met on the schematic |
| Differential peak held over a 32-pulse burst with TEST raised from mission mode together with PHCLR and 2 pF on ATP and ATN, error against the true peak (transistors) | at most 10 | 5.689 | % | met on the schematic |

## x_ff_hot_passives_high (ff, 1.98 V, 85 C, passives high)

Residual bench, nominal sample: residual 0.002467 mV (limit 3 mV), RS released 7.89 ns after the trigger (the residual window starts at 9 ns), narrowest pulse 0.976 ns (limits 0.8 ns to 1.2 ns).

| Row | Limit | Value | Unit | Status |
|---|---|---|---|---|
| Peak differential envelope, width code chosen per corner (extracted core) | at least 200 | 482.3 | mV | met on the schematic |
| Envelope width at half maximum, width code chosen per corner (extracted core) | at least 0.8, at most 1.2 | 0.9622 | ns | met on the schematic |
| Enable to the first pulse that meets the peak and width rows (transistors) | at most 500 | 285 | ns | met on the schematic |
| Differential peak held in test mode over a 32-pulse burst, error against the true peak (transistors) | at most 10 | 6.093 | % | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, typical (transistors) | at most 0 | 0 |  | met on the schematic |
| Triggers of a 100 MHz burst without exactly one pulse of the right sign, plus spurious pulses, every corner (transistors) | at most 0 | 0 |  | met on the schematic |
| Phase margin of the unity-gain common-mode buffer with its load (transistors) | at least 60 | 86.4 | deg | met on the schematic |
| VCM and both output baselines against VDD/3 before every trigger of the burst (transistors) | at most 20 | 11.01 | mV | met on the schematic |
| Time that the reset pair and the rest clamps are both closed, shortest in the burst (transistors) | at least 3 | 3.113 | ns | met on the schematic |
| CLAMP closing after RS, longest in the burst (transistors) | at most 0.2 | 0.02813 | ns | met on the schematic |
| Wrong-sign lobe between each trigger and its pulse's peak, as a share of the peak, largest in the burst (transistors) | at most 5 | 0.2086 | % | met on the schematic |
| Residual with a 3 mA load step on the 1 ohm supply feed 9.5 ns after a trigger, nominal sample (transistors) | at most 3 | 0.007388 | mV | met on the schematic |
| Width code chosen by the search, never at an end of the bank (transistors) | at least 1, at most 6 | 1 |  | met on the schematic |
| Phase margin of the reference loop of the bias (transistors) | at least 60 | 80.494 | deg | met on the schematic |
| Envelope left as RS starts to close (10% of its swing), as a share of the pulse's peak, largest in the burst: RS closes only after the pulse has fallen below 1% (transistors) | at most 1 | 0.7408 | % | met on the schematic |
| Width at code 7 over the width at code 0 (transistors, extracted core) | at least 2.2 | 3.914 |  | met on the schematic |
| Differential peak held over a 32-pulse burst with TEST raised from mission mode together with PHCLR and 2 pF on ATP and ATN, error against the true peak (transistors) | at most 10 | 4.622 | % | met on the schematic |
