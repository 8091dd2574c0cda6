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
| −64 mV wrong-sign dip before every pulse | channel charge of the rest clamps as CLAMP falls, the pfet clamp one inverter after the nfet clamp | clamps on the aligned pair CLAMP and CLAMPB, clamps narrowed to 20 µm and 50 µm, dummies of 0.3 of each clamp gated by the opposite phase (−45 mV for about 0.2 ns remains, see the pending list) |
| dummies driven from local inverters gave −116 mV, then +85 mV | each dummy took its charge after its clamp had already released | dummies gated by CLAMPB and CLAMP directly |
| half-size dummies overcompensated by 40 mV to 70 mV | at these edge rates a clamp puts only about a third of its channel charge on the floating side | dummies of 0.3 of the clamp width |
| PU capacitor 0.307 mV off at release at ff_cold | not settling but leakage: the L = 0.15 µm mirror output leaked 15 µA to 23 µA through DIBL at 2 V, decaying through the on-time | mirror pair at L = 0.2 µm (0.015 mV), which also brought OUTP and OUTN within 5% of each other |
| a trickle bias on the PU mirror gate raised the release error to 1.0 mV | DIBL multiplied the trickle | trickle removed, the gate is parked by EN in power-down only |
| a faster T ramp that centred the code at tt failed at ss_cold | the operating point landed on the middle equilibrium of the loop through the latch, T and the reset inverter | reverted to the first-cut ramp |

## tp_bias, tp_vcmbuf and tp_swctl

| Failure | Cause | Fix |
|---|---|---|
| bias follower in triode | it drained into the PB diode, which needs 1.12 V at tt | follower drains into an lvt pfet diode |
| NB 25% high | DIBL in an L = 0.5 µm lvt mirror | mirror at L = 2 µm |
| release time barely moved with the timer capacitor | the W = 2 µm precharge pfet did not reach VDD within EDGE | precharge pfet W = 8 µm |
| release about 1.5 ns late at ss_cold | timer inverter trip far below VDD/2 | inverter resized |
| on-time 2.87 ns at ff_cold | a MIM timer capacitor moves with the same corner as res_high_po, spreading the release 1.9 to 1 | timer capacitor made of a pfet in accumulation, whose oxide corner runs the other way (1.57 to 1) |
| power-down current 1.32 µA at ff_hot | L = 0.15 µm pfets leak about 52 nA/µm there | logic pfets at L = 0.18 µm |
| CLAMP cleared 0.65 ns after the trigger | five gates from EDGE | EDGE drives the CLAMP gate directly (0.52 ns), then one final inverter pair for CLAMP and CLAMPB (0.19 ns after EDGE, edges within 11 ps) |
| RS closed 0.16 ns before the envelope was below 1% of its peak at tt | the close followed T below a low trip, but the envelope ends 2.0 ns to 2.3 ns after EDGE falls whatever T does, because the code search holds the width near 1.0 ns | a close timer started by EDGE falling, with T kept as a guard (closing at the right time over every corner is still open) |
| release at 9.59 ns at ss_cold | timer ramps sensed at VDD/2 spread 1.59 to 1 over corners | both ramps sensed near the nfet threshold (1.39 to 1) |
| an RS glitch as EDGE fell | the T trip sat at about 1.1 V, which T barely reached, so the close ramp was never precharged | close ramp precharged during EDGE |

## tp_tmux and tp_peakhold

| Failure | Cause | Fix |
|---|---|---|
| rectifier never cut off between pulses | standard-threshold nfet loads put DP near 1.0 V, where the pair drains leave saturation | low-threshold loads |
| held value ran away to 670 mV | the replica device entered triode and capped DP, worse as the held value grew | DP and DN folded through common-gate devices |
| a bias branch collapsed to 0.05 V | standard pfets need about 1.1 V of source-gate voltage there | low-threshold pfet mirror with bodies on their sources |
| 7% to 42% overshoot of the held value | a mirror after the rectifier swung 0.3 V at turn-on and its gate charge was copied into the hold capacitor every pulse | rectifier current taken straight into the hold node |
| held value 12% low at 300 mV and 24% low at 400 mV, about 150 mV with the zero pair (first attempt, in the project) | the rectifier leaks backwards once its drive falls below the held node, and its 0.5 µA class-AB idle current charges the hold capacitor whenever the input equals the held value | second attempt below |
| held value 14% low at 300 mV and 18% low in the whole circuit (second attempt, not taken into the project) | a precision rectifier with an inverting stage on the summing node has no idle current and cannot conduct backwards, but its output lags the summing node by 0.3 ns to 0.4 ns, longer than the 0.27 ns that a 1 ns pulse spends within 5% of its peak | not fixed; the first attempt stays in the project and the peakhold row stays on the pending list |

## Second cut: tp_core, tp_trigen and the drawn core

| Failure | Cause | Fix |
|---|---|---|
| VCM 22 mV to 39 mV low at ss_hot, and 127 mV high at ss_cold in another netlist | the kit's p-well to deep n-well diode (`diode_pw2dn`) carries a series resistance of 900e-12 ohm, and ngspice's solution then loses microamperes at its node (a 1 nA resistor current vanished in a three-device deck) | the diode is left out of tp_dcblock; its junction is about 0.2 pF to VDD |
| code 0 and a bank ratio of 1.96 at ss_cold | the 4 µm, four-finger bank switch fell in a model bin with a negative Pclm at ss, which ngspice reports as fatal and which carries no current, so the code search's first run aborted | switch of 8 µm in four fingers, and every operating point checked free of fatal messages |
| 5.6 mV differential spike and a −0.37 mV step at each release | PU rested on a 20 µm nfet clamp to VSS and PD on a 50 µm pfet clamp to VDD, so the RS fall kicked the two sides unequally | both sides rest on VCM through equal 60 µm nfet clamps, which also makes the clamps' release charge and a supply step common mode |
| reset loop time constant 0.56 ns with a 20 µm clamp on VCM | the clamp's on resistance in series with C | clamp of 60 µm, the size of the pair |
| PU lagged PD by 0.5 ns | a pfet that reset the PU mirror gate between pulses, with a rest trip near 0.75 V at ss_cold | pfet removed, trip lowered |
| widest codes clipped at ss, bank ratio 1.9 | the triangle's trip near VDD − \|Vtp\| sat 0.15 V above the shaper's threshold | trip held near 1.2 V by a PB-fed pfet |
| EDGE 0.2 ns to 0.5 ns late after the shaper was narrowed | a slower T start | extra charge current until T reaches about 0.4 V |
| 1.25% of the envelope left at RS close at ff_cold | rest switches of L = 0.5 µm | L = 1.0 µm |
| −100 mV common-mode dip at clamp release | the clamps' channel charge on PU and PD | 30 µm dummies on CLAMPB on each side |
| residual 0.21 mV at tt on the first extracted core against 0.013 mV on the schematic | the RS track ran beside OUTP alone, 0.9 fF more coupling than to OUTN | VCM shield tracks, and every gate stub between a P and an N drain (0.02 fF apart, 0.007 mV) |
| LVS shorts of EN and of VCM to VSS | a VSS drop over the EN feed, and a decoupling unit's top plate over its own bottom-plate strip | drop moved, units flipped with their strips outward |
| Magic DRC LU.3 | p-diffusion of the widened MPU more than 15 µm from an n-tap | taps beside MPXL and MPU and their mirrors |

## Second cut: tp_swctl

| Failure | Cause | Fix |
|---|---|---|
| release sigma 0.5 ns at tt | the timer current came from NB, which carries 4.7% sigma from the bias's small diodes, and the timer started at EDGE falling, which moves 0.12 ns with T's PB current | res_high_po ramps started by EDGE rising, timed by local ratios only (0.043 ns to 0.053 ns) |
| an RC ramp sensed by a weak pfet spread 1.6 to 1 over corners | the trip followed the threshold, which falls hot while res_high_po rises hot | nfet trip near 1 V against a resistor load that tracks the ramp resistor (1.2 to 1) |
| sense nodes rose to 2.4 V between cycles | they floated, and the long sense nfet's gate coupled into them | loads switched by ARM, nodes held low while armed |
| a release only every second period | the sense gate doubled the ramp capacitance | shorter resistor, smaller sense nfet |
| CLAMP 0.23 ns to 0.43 ns after RS | the clamp latch was set from the RS stage's input through two 4 µm pfets in series | latch set from the node that starts the RS stages, 6 µm pfets (0.07 ns to 0.17 ns) |
| release 0.5 ns late after an idle gap at ss_cold, then alternating | two 3 µm pfets in series could not precharge the ramp within 2 ns | 5 µm pfets |
| a missing or extra first pulse in about one residual sample in 20 | an operating point with EN high in the timer latches' middle state | nodesets on the state that EN leaves, in the bench fixture |
| tp_swctl at 0.367 mW | 8 × 2 µm ramp capacitors on 1.41 µm resistors | 3 × 2 µm on 0.69 µm resistors (0.322 mW) |
| CLAMP 0.16 ns to 0.36 ns after RS on the extracted core | the latch set went through two pfets in series, an inverter and a 6 µm pfet into about 230 fF | a 14 µm pull-up driven in step with RS and ended once the latch is set, in series with the latch's pull-down so that the two never fight (0.02 ns to 0.05 ns) |
| a wider latch path, tried first, reached only 0.19 ns at ss_cold | the larger gates on the clamp's drive node delayed the clamps' release at EDGE by 0.16 ns | not kept |
| the RS-driven pull-up held CLAMP closed after an early trigger | it ended only with RS's own release, 0.65 ns after CLAMPB opened | the pull-up also ends when the latch is set |

## Second cut: tp_tmux and tp_peakhold (third attempt, in the project)

The third attempt is a new design: one PMOS pair per wire compares that wire with its own hold node, the two pairs' currents are summed, and a steering pair takes charge off the hold nodes while the input exceeds the held value.

| Failure | Cause | Fix |
|---|---|---|
| gain collapsed near a 380 mV peak (worked by hand) | one pair with its gates on OUTP and OUTN switches fully | one pair per wire against its own hold node, currents summed |
| soft knee, the zero mode held 40 mV to 90 mV | a standard pfet at L = 0.15 µm has 60 mV to 75 mV per e-fold below threshold | NMOS lvt steering pair (35 mV to 50 mV per e-fold) |
| HOLDP driven towards 2·VCM − HOLDN overshot by 36% | the amplifier driving it lagged within the pulse | both hold nodes steered, HOLDP through a mirror with a 10 µA threshold |
| stage 2 starved at ss_cold (−31%) | the folded cascode's current is sinks minus tails, and the tails lost headroom at 1.62 V | NMOS stages with resistor loads, sinks fed from a replica of one tail at its own source voltage |
| 35% mirror errors | finger widths differed between diodes and mirrors | matched fingers |
| phase margin 58° at ff_cold | the loop crossed too close to the chain's poles | 500 Ω in series with each hold capacitor (82° to 96°) |
| the zero mode crept to 68 mV to 113 mV | a continuous-time knee integrates a flat input | an arming latch keeps the steering off until the input first exceeds the held value by about 20 mV |
| the readout lost 6 mV to 10 mV | followers at L = 1 µm, DIBL across unequal drain voltages | followers at L = 2 µm |
| scratch runs about 7% off at ss_cold | plain ngspice without the HSPICE compatibility mode that the sign-off runs use | scratch runs with `set ngbehavior=hsa` |

## Third cut: tp_shaper and tp_trigen on the extracted core

| Failure | Cause | Fix |
|---|---|---|
| code 0, an end of the bank, at ss_cold and ss_hot | the extracted core carries about 110 fF from PU and PD to ground against the schematic's 20 fF estimate (mostly the MIM bottom plates), which added 0.15 ns to 0.23 ns to every width and squeezed the bank's useful range | lvt pulse switches (MNX, MNDS) that conduct from a lower T, so the width follows the bank, 1.5 times the pulse current into a 0.7 kΩ filter resistor, and a faster reset of the triangle (wider bank reset devices and trip inverter) |
| 2.8% to 4.3% of the envelope left as RS starts to close | the PU side decayed slowly after its peak, because the level-shifting mirror kept sourcing current while its gate discharged | a pfet in series with the mirror's output (MPUT), opened by an inverter on T as T falls, cuts the tail so that PU ends as fast as PD |
| CLAMP closed 0.35 ns after RS at ss_cold on the branch that drew the shaper | the branch carried the earlier tp_swctl, before the CLAMP assist | merged with the tp_swctl that closes CLAMP from a copy of RS's driver |

## Fourth cut: tp_peakhold

The fourth attempt keeps the third design and mends it for the narrower pulse of the third-cut
shaper and for the self-test sequencer's windows. Figures are from the whole circuit with tp_core
extracted, run with `signoff sim` one corner at a time.

| Failure | Cause | Fix |
|---|---|---|
| held value 5.0% to 15.1% low, still rising after 32 pulses | the gain chain lags the pulse, and with 96 µA of steering current and a steering knee offset the loop charged too little once the error fell to the last 10% | knee offset removed and steering current raised to 290 µA (1.6% to 6.6% low, 0.7% and 4.4% high at the hot corners) |
| held value 12% high at ss_hot and 5% high at ff_hot with 380 µA of steering current | the steps overran the chain's lag | 290 µA |
| hold nodes at 1.79 V and 0.07 V while TEST was low (tt) | the clear was gated by TEST, so the hold nodes floated in mission mode | the clear is on while PHCLR is high or TEST is low, so the hold nodes park on VCM |
| a one-period PHCLR left the hold nodes at 1.81 V and 0.48 V | W 0.5 µm, L 0.3 µm clear switches on the far side of the 500 Ω zero resistors | 3 µm switches at L 0.15 µm on the capacitors themselves and one across them |
| bias ready 35 ns to 45 ns after TEST rose, and the input tails and the readout bias stayed weak for the whole run | PT parked at VDD was pulled down by 20 µA, and the tail and readout bias gates were passed through pfets whose source, PT, sits below 0.7 V, so they settled 0.15 V to 0.4 V above PT | 80 µA into a diode four times as wide, and an nfet half beside each pfet pass (PT within 7 ns) |
| the readout lagged the hold nodes by 150 mV at the fourth pulse | the follower bias came through the same pfet pass | nfet half on that pass, followers biased at 30 µA (15 mV/ns into the 2 pF pads) |
| both hold nodes rose by 55 mV just after the clear ended | the folded cascode and the tails came up after the clear and kicked the hold nodes through the pairs | the clear is held for about 25 ns after TEST rises (RDLY and CDLY) |
| HOLDN rose while the detector was not armed | with the steering tail off, MS2 pulled its source up and MS1 conducted from it into HOLDN | XP is held low until the detector arms |
| hold common mode ran up to 0.97 V after TEST rose and clipped the readout | the readout followers (96 µm² of gate each) kicked the hold nodes as the pads slewed, and MS3, with its drain on the mirror diode, copied more than MS1 | followers of 48 µm² at 30 µA, MS3 at half of MS1 |
| readout 23 mV low with 100 µA follower bias at L 0.5 µm | channel-length modulation across the unequal drain voltages of the two bias sources | bias devices at L 1 µm and 30 µA (5 mV to 6 mV low) |
| held value 11.4% high with ff devices at 1.62 V, 85 C and low passives (a crossing) | the steering current follows NB, which is highest with low passives, and its idle current grows hot | not mended: the full knee offset brought it to 8.7% but ss_cold to 8.6% low, so the corners kept the margin |
| the zero (SEL 10) and crossed (SEL 01) modes hold about 120 mV after 32 triggers at tt and still rise by about 1 mV per trigger | the arming latch arms on the kick of the bias settling, and without the knee offset the steering integrates what it passes between pulses; half the knee offset lowered it by 8 mV only | see the fifth cut |

## Fifth cut: tp_peakhold and tp_tmux

The fifth attempt keeps the fourth design and mends its zero and crossed modes under the
self-test sequencer. Figures are from the selftest bench and a scratch deck of the zero and
crossed windows, with tp_core extracted, run with `signoff sim` at tt.

| Failure | Cause | Fix |
|---|---|---|
| the zero window held 119 mV | the readout pads start from what they leaked to while TEST was low (662 mV and 397 mV in the operating point) and slew at 15 mV/ns for up to 100 ns after TEST rises, so the followers' gates carried the slew into the hold nodes after the clear; ATN started lower and kept kicking HOLDN after ATP had settled, the held difference went 6 mV to 9 mV negative and the arming latch set | a pad boost of about 450 µA (MBSP, MBSN) for about 17 ns after TEST rises, ended before the clear, so both pads reach the follower level while the hold nodes are still held (−4.0 mV) |
| the same boost while PHCLR is high, tried next, held the positive window 3.9% low against 1.3% and left both hold nodes 40 mV to 70 mV below VCM after each clear | the boost ends with PHCLR, which also ends the clear, so the pads relax through the followers into free hold nodes | not kept |
| the crossed windows held 121 mV and 146 mV against true peaks of 23 mV and 39 mV (RSTEN 1 and 0) | the steering pair passes half its tail at zero error, so once the latch has armed on a slow input the held value runs on at 145 mV/ns for the lag of the gain chain and then creeps, while the chain's output saturates at only −0.35 V; the positive pulse never shows this because its error falls far below zero between pulses | the steering tail follows SEL: 290 µA in the straight mode as before, 24 µA in the crossed and zero modes (45.5 mV and 71.0 mV) |
| 48 µA in the crossed and zero modes, tried first, held 58.6 mV and 83.7 mV | the same run-on, a sixth as fast | 24 µA |
| with 24 µA the negative windows still hold 43 mV to 53 mV above their followed true peaks at ss_hot and ff_hot, beyond 10% of the positive peak | the same run-on and creep, larger hot | not mended; the selftest row stays on the pending list |
| the zero window holds 34.0 mV at ss_cold against a range of 34.7 mV (clean-clone sign-off run) | the weaker boost at ss_cold leaves the pad that started higher relaxing after the clear, the held difference falls by about 6 mV and the latch arms | not mended |
| the held peak read 10.5% low with ff devices at 1.98 V, −20 C and high passives (a crossing, 9.9% low with the fourth detector) | the fifth detector holds the straight mode 1.8% to 4.8% lower than the fourth at tt, ss_hot, ff_hot and ff_cold (0.9% higher at ss_cold); whether the pad boost or the split steering tail (4 µm and 44 µm devices in place of one 48 µm device) moved it was not isolated | not mended in the fifth cut; with the release timer's second trip (below) `make crossings` read 9.9% low there with the peak-hold bench, and what moved it was not isolated; see the sixth cut |
| stage-2 loads 1.5 times as long, tried in a scratch deck, lowered the crossed window with RSTEN 0 from 147 mV to 114 mV | more gain shortens the run-on only in proportion | not kept, as it also changes the straight mode's loop |

## Sixth cut: tp_peakhold

The sixth attempt keeps the fifth design and mends its straight mode for ff devices with
high passives at 1.98 V and −20 C. Figures are of the whole circuit with tp_core extracted,
from the peakhold_mission bench (TEST raised from mission mode together with PHCLR, 2 pF on
ATP and ATN, 20 ps step) run with `signoff sim` at that crossing with code 2, and from
scratch copies of its deck with the code held at 2 and the detector's devices edited.

| Failure | Cause | Fix |
|---|---|---|
| the held peak read 10.28% low at that crossing (451.1 mV against a true peak of 502.8 mV); the peak-hold bench, which starts in test mode and steps at most 50 ps, had read 9.9% | between pulses the error is about −450 mV, so both input pairs put their whole tails into one fold node, which exceeded its sink of 1.5 tails; that cascode cut off and its fold node rose to 0.85 V, and each pulse spent about 0.9 ns pulling it back before stage 1 could follow, so the steering turned on only when the pulse exceeded the held value by about 40 mV (hold 8.1% below the steady pulse peak, rising 0.1 mV per pulse) | fold sinks of 2.4 tails (MSP, MSN of 80 µm), so each cascode keeps about 80 µA with both tails on the other side, cascodes of 30 µm at the replica's density, and load sources of 39 µm for the extra cascode current: 3.7% low, hold 1.3% below the steady peak |
| the detector's passives and bias, set to typical in scratch decks at that crossing (its res_high_po shortened by 1.137, its MIM shrunk by 1.125, MREF widened by 1.137 for NB), read 9.0% (resistors), 10.0% (capacitors), 8.9% (NB) and 7.5% low (all three) | the passives and NB account for about 2.5 points; the rest was the fold's recovery above | as above |
| with the new fold and the steering tail at 290 µA the held peak read 6.2% high at ss_hot, 2.7% high at ff_hot and 1.6% high at tt from mission mode | the faster chain lets each step run on past the peak for the chain's lag, most at the hot corners | straight-mode steering tail of 192 µA (MSTF of 28 µm): 5.7% low at the crossing, and within 4.2% at the five corners in the peak-hold bench |
| a steering tail of 120 µA, tried in scratch decks, read 6.8% low at the crossing and 6.2% low at ss_hot | too small a step to reach the peak in 32 pulses | not kept |
| zero resistors of 250 Ω, tried in a scratch deck, moved the crossing by 0.3 point | the hold pins are kicked by the input pairs' gate charge during the pulse, but that is not the main term | not kept |

In the clean-clone sign-off run of revision c64cc90 the sixth detector held the peak within
4.2% at the five corners, and the self-test sequence still had the fifth detector's windows
out of range (two at ss_hot and one at ff_hot, see Self-test sequencer, Results).
At the crossing itself, `signoff sim` runs on the circuit of that revision (nominal sample, code 2) of
copies of the peakhold_mission deck with the pad capacitors altered read 5.76% low with 1 pF
and 5.72% low with 1 aF (in effect none) on ATP and ATN, against 5.69% with 2 pF, and the selftest bench held
the positive window 4.4% low (474.3 mV against 496.3 mV) with no window out of range.

## Crossings

This failure was found by `make crossings` and is not mended. It stays on the pending list.

| Failure | Cause | Fix |
|---|---|---|
| RS closes with 1.3% to 3.3% of the envelope left with low passives against tt, ss or ff devices, and with 1.4% left with ss devices at 1.62 V, −20 C and typical passives; with low passives the on-time falls to 2.7 ns to 2.8 ns | the close timer of tp_swctl is a res_high_po ramp that follows the passives, while the end of the pulse follows the shaper's transistors once the code search has set the width | not mended: the close should count from the end of T rather than from EDGE |

## Release timer at the crossings

With ff devices, high passives, 1.98 V and 85 C the release ramp of tp_swctl ran past the
next trigger. Figures are of the whole circuit with tp_core extracted, from scratch decks
run with `signoff sim` (nominal sample, code 3) unless a mismatch run is named.

| Failure | Cause | Fix |
|---|---|---|
| residual 24.9 mV (mean + 3σ of 20 samples) and pulses of 0.75 ns at that crossing, every other pulse cut short | the release ramp starts from VDD and trips at an nfet threshold against a res_high_po load, so it lengthens with high passives twice over (the ramp resistor and the load current) and with high supply, and at the five corners only the pairing of ff devices with low passives kept it short | a second trip, below |
| a release 0.6 ns to 1.0 ns late with ff devices at 85 C (two groups of samples at ff_hot) | the sense reset MRZ and its load switch MRL followed ARM, so the sense cleared as soon as ARM rose, and at ff hot EXPN returned high before ARMB had fallen; the latch fell back and the ramp tripped a second time | MRZ and MRL follow ARMN, one gate after ARMB |
| RS closed again about 2.1 ns after a trigger that came while the timer still ran, 0.35 ns before its release | that EDGE opened the pair but did not restart the close timer, whose sense was still tripped, so RS closed as soon as T fell | a latch set by EDGE while the close sense is tripped holds X1B high until ARM rises (row `early_trigger`) |

Three attempts at the release trip are recorded:

| Attempt | Trip | Outcome |
|---|---|---|
| 1 | the ramp against VDD/2 from a res_high_po divider, through a differential comparator | missed: the comparator took 0.9 ns to 1.8 ns after the crossing (slowest at ss and 1.62 V), so with the release at 6.2 ns for ff devices and low passives it came at 9.2 ns for ss devices, high passives and 1.62 V; a ratiometric trip also loses the supply dependence that makes up for the slower logic at 1.62 V |
| 2 | the ramp against VTH, a charge-shared step of a 5 µm to 7 µm MIM over a MOS capacitor, through the same comparator | missed: the release no longer followed the passives, 7.2 ns to 7.5 ns for ff devices with high passives at 1.98 V, but ss_cold and ss_hot released at 8.4 ns to 8.7 ns against the own row of 8.5 ns with ff_hot held at an on-time of 3.1 ns, and the on-time fell to 2.7 ns with ff devices and high passives, because the close timer still follows the passives |
| 3 | the nfet sense and the comparator against VTH together, whichever trips first, with VTH near 0.6 VDD | met and kept: the nfet sense sets the release at low supply and the comparator caps it with high passives; mean + 3σ of 20 samples 8.37 ns at ss_cold, 8.34 ns at ss_hot and 8.32 ns at the crossing, residual 0.08 mV there, on-time 3.1 ns or more at the five corners and at the crossing |

The shorter ramp resistor of the third attempt moves the release earlier with low passives
too, so at the crossings that already missed the on-time it fell from 2.82 ns to 2.69 ns
(ff devices at 1.62 V, 85 C) and from 2.91 ns to 2.83 ns (tt), and rose from 2.57 ns to
2.68 ns (ss devices at 1.62 V, −20 C); those crossings stay on the pending list with the
close timer above. The skewed corners with high passives, run once each on the nominal
sample with the residual bench in a scratch configuration, released at 8.75 ns (sf devices,
1.62 V, −20 C), 8.69 ns (sf, 1.62 V, 85 C), 8.22 ns (sf, 1.98 V, 85 C, narrowest pulse
0.89 ns) and 7.80 ns (fs, 1.62 V, −20 C), with residuals of 0.009 mV or less; they were not
run with mismatch.

The comparator lowers the peak by 2% to 3% at the five corners (445 mV to 435 mV at tt in
the pulse bench) and widens the pulse by about 0.01 ns. A scratch run at tt that fed the
gates of its tail, bleeds and output sink from a copy of NB through an ideal follower gave
445.1 mV, so the cause is those four devices on NB, by their gate load or the kick of
their drains; the two were not split. It is not mended, as every row still holds.

Before the second trip, changes to the nfet sense alone were run: a wider or degenerated
sense device, a pfet load in place of the res_high_po load, and the two loads in
parallel. Each moved the spread between ss devices at 1.62 V and ff devices with high
passives at 1.98 V, but none brought both ends inside. The closest, the two loads in
parallel, gave 8.71 ns at the crossing with the on-time at ff_hot at 2.82 ns.

## tp_selftest

| Failure | Cause | Fix |
|---|---|---|
| testbench rejected by Icarus | named-member assignment patterns are not supported for packed structs | a small packing function builds each expected output set |
| testbench rejected by Icarus 12 | it rejects whole-array assignment and `return` from a task | elements assigned one by one, and the STROBE test moved to the caller |
| KLayout DRC of the flow took four threads | the stock deck sets `threads(4)` | the flow bench runs a copy of the deck with one thread |
| the sequencer's outputs reached the pins 1 ns after each trigger in the d_cosim bench | the d_cosim model, like the XSPICE bridges, defaults to 1 ns of delay | delays of 10 ps on the model and on the bridges |
| a second transient in one ngspice process found no sequencer ports | d_cosim loses its Icarus ports after the first analysis | the width search runs in a deck of its own, and the sequence deck runs one transient |
| "time reversal" errors from the Icarus shim just after the trigger edges that change the outputs | the shim cannot step back when ngspice rejects a time point after the sequencer has advanced | accepted up to 20 ps and printed as `reversal_ps` (at most 9.2 ps in every run so far), any other error fails |
| four windows of five out of range at tt, ss_cold, ss_hot and ff_hot and three at ff_cold (zero 82 mV, positive 13.7 mV against 441 mV at tt) | tp_peakhold under the sequencer: the clear switches conducted only with TEST and PHCLR both high, so the operating point left HOLDP at 1.45 V to 1.98 V and HOLDN near VSS; a one-period PHCLR moved HOLDP by only 0.11 V to 0.52 V, so the arming latch never set; its bias took about 40 ns to settle after TEST rose; and the readout slewed about 1 mV/ns into the 2 pF pad | tp_peakhold parks its hold nodes on VCM while TEST is low, clears them within one period and reads out faster; the positive window then holds within 7.4% at every corner |
| zero and negative windows 60 mV to 130 mV high with the parked detector (two or three errors per corner) | the held difference rises after each clear with both inputs on VCM, and the outputs' common mode moves at each pulse, so each wire strays further from VCM than the difference does | not fixed; the row stays on the pending list |
| the negative peak with the reset pair off was expected to exceed the one with it on | with RSTEN at 0 the baseline settles 36 mV below VCM and the pulse falls to about 230 mV, so the largest OUTN − OUTP is 41 mV against 42 mV with RSTEN at 1 (tt) | each negative window is judged against its own true peak |

## Model

| Failure | Cause | Fix |
|---|---|---|
| a first-order high pass of R·C (about 5 ns) put the residual with RSTEN at 0 near 20 mV in steady state, against 36 mV and still rising after 300 ns in the whole circuit at tt | with the clamps open the shaper outputs rest on W = 0.42 µm, L = 1 µm devices of about 18 kΩ, so they are no stiff source and each pulse leaves its charge on C | each side modelled as two nodes with the shaper's current tabulated on time and output level, and the comparison made on the residual bench's 8-trigger burst |
| model pulse 0.15 ns early and 6% narrower than the circuit's | T in the block run drove one schematic shaper and rose faster than in the whole circuit | T loaded by a drawn core and the top level's wire estimates (T then falls within 10 ps of the whole circuit's) |
| residual with RSTEN at 0 2.8 mV low at tt with the current of schematic shapers | the drawn core's shaper gives a different pulse and rest current from its schematic | copies of the drawn core with PU and PD brought out as ports and held |
| those copies gave 15% more charge than the core in the whole circuit, and the residual came out 2.6 mV high | each copy had a bias of its own, and the pulse kicks NB by about 100 mV, more on a bare bias than on the shared lines | the copies take T, NB and PB through followers of the pulse path's own lines (error 0.001 mV at tt) |
| C_pu fitted as 0.05 pF at ff_cold against about 0.3 pF at the other corners, and the fast corners' errors changed sign with it | the output-side runs alone set C + C_out and C_out + C_pu well but split C_out from C_pu only weakly | a fourth run drives PU and PD themselves, on the drawn core with those nodes brought out (C_pu 0.28 pF to 0.31 pF at every corner) |
| model 0.52 mV below the circuit at ff_hot and 1.39 mV at ff_cold with RSTEN at 0 | PD ends 0.55 V below VCM at ff_cold, where its sink runs out of headroom and the junctions of the clamps, whose body is VCM, start to conduct; the table's 0.15 V steps with straight lines between them overstated the current there, so by the eighth trigger the model's PD took 39 fC in the period where the circuit took 98 fC | PU and PD held at levels of their own, in 25 mV steps where the current bends, and resampled by a monotone cubic (third attempt below) |
| model envelope 10 mV to 15 mV larger and 0.01 ns to 0.07 ns narrower than the pulse bench's | the filter's small-signal run loaded the outputs with the mixer quad alone, without the test mux's input gates and the top level's 30 fF wire estimates, 58 fF of the 0.21 pF on each output | both added to the filter run, and the test mux and detector to the core that shows the release (fourth attempt below) |
| the steady state with RSTEN at 0 did not converge in a general root search | the period map bends where PU runs out of headroom near 1 V above VCM | steps that sum the series of the linearised map, limited to 0.1 V each |

The agreement at the fast corners took four attempts. Each figure is `residual_error_mv` of
`signoff sim signoff/tidypulse.toml model --corner CORNER --samples 0` on the extracted core.

| Attempt | Change | ff_hot (mV) | ff_cold (mV) | Outcome |
|---|---|---|---|---|
| 1 | 14 levels from −0.6 V to 1.35 V in 0.15 V steps, the same for PU and PD, straight lines between levels, second period of the block run | 0.519 | 1.389 | missed; rerun at ff_cold with the test mux and the fourth detector on the outputs, 1.385 mV |
| 2 | as the first, with one table for every period of a 9-trigger block run | 0.39 | 1.25 | missed, at three times the run time, and not kept; the drift of T and the bias lines was not the main cause |
| 3 | PU from −0.3 V to 1.35 V and PD from 0.3 V to −0.65 V, 14 levels each, in steps down to 25 mV where the current bends, resampled along the level by a monotone cubic | 0.101 | 0.164 | met, at the first attempt's run time; replaced by the fourth |
| 4 | as the third, with the outputs loaded in the filter run as in the whole circuit | 0.051 | 0.040 | met, kept |

The cause was found with a scratch run of the whole circuit at ff_cold with RSTEN at 0 that
saved PU and PD. The shaper's charge in each period, taken from those nodes through the fitted
network, agreed with the first attempt's table along the circuit's own PU within 6 fC in every
period. On PD the two parted from the fourth period on, and by the eighth the table gave −39 fC
against the circuit's −98 fC. The third attempt's table gives −101 fC.

The other corners got worse, though they stay within the limit:

| Attempt | tt (mV) | ss_cold (mV) | ss_hot (mV) |
|---|---|---|---|
| 1 | 0.031 | 0.005 | 0.033 |
| 3 | 0.186 | 0.296 | 0.237 |
| 4 | 0.309 | 0.356 | 0.286 |

At these corners the model's residual with RSTEN at 0 is high. Along the circuit's own PD the
third attempt's table gives 10 fC (tt) and 15 fC (ss_cold) more charge in the eighth period
than the circuit takes, against 3 fC at ff_cold, in step with how far T's top falls along the
burst (11 mV, 15 mV and 7 mV). The model takes T from the second period of its block run, and
tables from every period were the second attempt, at three times the run time. The fourth
attempt's extra output load raises the model's residual a little at every corner. The first
attempt's table was not examined along the circuit's PD at tt or ss_cold, so how much of its
agreement there came from errors that cancelled is not known.

## Benches

| Failure | Cause | Fix |
|---|---|---|
| function bench stopped with a time step too small at 104.45 ns, tt | a PWL corner of the trigger at 104.45 ns, where ngspice's breakpoint handling failed | trigger corners placed on the same 0.1 ns grid as the pulse sources |
| residual post saw 17 triggers | the run stops just after the 17th trigger edge, which closes the last window | the post keeps the first 16 triggers |
| peak-hold post saw 33 triggers after PHCLR at every corner | the run ended just after the 33rd trigger edge at 365 ns | the transient stops at 364.5 ns |
| function post found two RS releases after the first trigger at ff_cold | the first trigger follows the operating point, where RS may already be closed, and its EDGE opens RS at once | RS timing is taken from the second trigger on |
| the pulse bench stopped on a wake-up pulse cut off by the end of its window (ss_hot) | the measurement raised an error for any window whose pulse had no half-maximum edge | such a window holds no valid pulse, and the error is raised only where exactly one pulse per trigger is required |
| whole run of the first cut: two residual runs at ss_cold had not finished after 20 minutes, and the pulse, function and peak-hold benches started from a half-set trigger latch at some corners | an operating point with EN high can settle on the latch's middle state | `.nodeset` of the latch output to its reset state in the bench fixture; the spurious pulses before the first trigger at ff_cold, from the rest clamps starting open, are still open |
| power-down current read 100 µA | the mixer quad's bias and tails were fed from the IP's supply node | the quad has a supply of its own in the fixture |
| the residual row judged "not printed in mV" | a residual of a few microvolts looks like a missing unit prefix to the tool | the residual benches list `residual_mv` as printed |
