# Reset pair at its operating point

Made by `make switch-report`, which runs the switch bench (`tidypulse/switch_bench.py`)
through `signoff sim` at each corner on the schematic netlist of tp_core. One reset
device is biased with source and body on VCM = VDD/3, gate on VDD and 1 mV across it.

| Corner | Process | VDD (V) | Temperature (C) | Threshold (mV) | Overdrive (mV) | On resistance (Ohm) |
|---|---|---|---|---|---|---|
| tt | tt | 1.80 | 27 | 708 | 492 | 24.1 |
| ss_cold | ss | 1.62 | -20 | 763 | 317 | 31.7 |
| ss_hot | ss | 1.62 | 85 | 675 | 405 | 37.4 |
| ff_hot | ff | 1.98 | 85 | 650 | 670 | 24.6 |
| ff_cold | ff | 1.98 | -20 | 728 | 592 | 15.2 |
