# Crossings

Each block's shortest benches were run once, with tp_core extracted from its layout and the other blocks from their schematics, at the crossings of the specification's ranges that the five corners do not reach. The table of each crossing is the one that `signoff sim benches/crossings.toml` wrote, made by `make crossings` (`python3 -m tidypulse.crossings`). Benches and the blocks they exercise: biasstb (tp_bias), vcmstb (tp_vcmbuf), pulse (tp_trigen, tp_core), function (tp_trigen, tp_swctl, tp_core), supplystep (tp_core), residual (tp_swctl, tp_core), peakhold (tp_tmux, tp_peakhold). The residual row is taken on one mismatch sample.

## x_ss_cold_typical (ss, 1.62 V, -20 C, passives typical)

The run gave no table; see `build/crossings/x_ss_cold_typical.log`.

## x_ff_hot_low_supply (ff, 1.62 V, 85 C, passives low)

The run gave no table; see `build/crossings/x_ff_hot_low_supply.log`.

## x_tt_passives_high (tt, 1.80 V, 27 C, passives high)

The run gave no table; see `build/crossings/x_tt_passives_high.log`.

## x_tt_passives_low (tt, 1.80 V, 27 C, passives low)

The run gave no table; see `build/crossings/x_tt_passives_low.log`.

## x_ss_passives_low (ss, 1.62 V, -20 C, passives low)

The run gave no table; see `build/crossings/x_ss_passives_low.log`.

## x_ff_passives_high (ff, 1.98 V, -20 C, passives high)

The run gave no table; see `build/crossings/x_ff_passives_high.log`.
