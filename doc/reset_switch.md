# Reset pair at its operating point

Made by `make switch-report`, which runs the switch bench (`tidypulse/switch_bench.py`)
through `signoff sim` at each corner on the netlist of tp_core that the configuration
simulates (the extracted layout). Each side of the pair is biased with its source and
body terminals as the netlist has them, VCM = VDD/3, gate on VDD and 1 mV across it.

| Corner | Process | VDD (V) | Temperature (C) | Threshold (mV) | Overdrive (mV) | On resistance (Ohm) |
|---|---|---|---|---|---|---|
| tt | tt | 1.80 | 27 | 708 | 492 | 21.8 |
| ss_cold | ss | 1.62 | -20 | 766 | 314 | 29.6 |
| ss_hot | ss | 1.62 | 85 | 677 | 403 | 35.3 |
| ff_hot | ff | 1.98 | 85 | 648 | 672 | 22.3 |
| ff_cold | ff | 1.98 | -20 | 725 | 595 | 12.8 |
