Design review
=============

The plan of tidypulse was reviewed before any circuit was designed, and a second
reading of the plan against the specification added two cases. Each case below was
worked by hand on the plan. The plan was changed for every one and no limit was eased.
The last column names the test or run that covers the case now, or the stage that will.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With VCM at VDD/2 and the body on VSS, the reset pair sees 0.81 V of gate drive
       against a raised threshold of 0.73 V to 0.94 V at ss_cold, so it sits in weak
       inversion, and a pair wide enough to give R·C near 1 ns injects about 100 fC per
       side at ff.
     - high
     - VCM at VDD/3, and the pair in one isolated p-well in deep n-well with its body on
       VCM, for about 0.35 V of overdrive at ss_cold.
     - The switch bench prints the pair's threshold, overdrive and on resistance at every
       corner (``make switch-report``, recorded in ``doc/reset_switch.md``). The residual
       row runs at ss_cold and ff_hot with the other corners.
   * - 2
     - Shorting R only pins OUTP to VCM. The 0.1 pC that each pulse leaves on C must leave
       through the starved shaper output, and about a fifth of it is still there after
       the on-time, returning as 5 mV to 7 mV at 9 ns. The two sides decay through an
       nfet and a pfet, so the decay differs.
     - high
     - Unstarved rest clamps hold PU on VSS and PD on VDD from the moment RS closes until
       the next EDGE, so the reset loop is the pair plus the clamp in series with C.
     - The residual bench prints each filter capacitor's voltage at the release against
       its value before the pulse, at every corner. The comparison with RSTEN off comes
       with the model bench in the third stage.
   * - 3
     - The plan drove T down in one table and up in another, and parked PU and PD against
       their idle levels in power-down, so every EN edge coupled a full supply step
       through C (OUTN towards 3 V, OUTP towards −1 V at ff_cold).
     - high
     - One polarity throughout: T idles low and rises, PU idles low and pulses up, PD
       idles high and pulses down. Power-down parks each node at its idle level and pulls
       only OUTP, OUTN and VCM to VSS.
     - The enedge bench (EN falling at a pulse peak and in the reset window, and rising
       again) and its row ``enedge`` at every corner: OUTP and OUTN stay within −0.3 V and
       VDD + 0.3 V. The function row checks the sign of every pulse.
   * - 4
     - Minimum-size transmission gates in series with OUTP and OUTN are off at mid-rail at
       ss_cold and 10 kΩ to 30 kΩ at tt, so the detector loses 8% to 20% of a 1 ns peak
       before any detector error.
     - high
     - No switch in series with the pulse path. The detector's PMOS pairs have their
       gates on OUTP and OUTN (straight and crossed) and on VCM (zero), and SEL selects by
       turning on one tail.
     - The peakhold row at every corner, with the true peak read at the output pins in
       the same run.
   * - 5
     - A run with no pulse prints a residual near 0 mV, which the mismatch statistic
       accepts. A true peak taken behind the mux compares 0 with 0.
     - medium
     - Every measurement finds exactly one pulse of the right sign per trigger, at least
       half the peak row above the baseline before that trigger, or it fails. The true
       peak is read at the output pins.
     - The measurement's tests: a flat waveform, a missing pulse, a double pulse and a
       decaying offset alone each fail.
   * - 6
     - With a resistor-referenced bias the slowest corner is ss_cold, and the pair's
       channel charge at ff and 85 C is about twice that at −20 C, which four corners
       without a fast hot one miss.
     - medium
     - Five corners: tt, ss_cold, ss_hot, ff_hot and ff_cold.
     - Every row runs at the five corners.
   * - 7
     - The natural width spans about 2.2 to 1 over the corners, and eight steps under 8%
       cover only 1.67 to 1.
     - medium
     - The bank covers at least 2.2 to 1 in steps of about 12%.
     - The pulse bench prints the chosen code and the widths at its neighbours. The row
       ``code_inside`` fails when the code is at an end of the bank at any corner.
   * - 8
     - Starved delays spread about 1.6 to 1 over the corners, so a release fixed between
       6 ns and 8 ns lands at 9.3 ns at ss_cold and leaves 3.1 ns of on-time at ff_cold.
     - medium
     - The release is placed for the slowest corner, the reset loop is sized for the
       fastest corner's on-time, and a trigger that comes while RS is closed releases it
       at once.
     - The function bench prints RS close, release and on-time at every corner, held by
       the rows ``rs_release`` (at most 9.0 ns) and ``rs_on`` (at least 3 ns).
   * - 9
     - A residual bench at a fixed code measures pulses that the IP never sends, at the
       corners with the shortest on-time and the largest injection.
     - medium
     - Every bench whose figure depends on W searches the code per corner in three binary
       steps and prints it.
     - The pulse and residual benches both print the code they used at every corner.
   * - 10
     - 13 pF per side in the largest MIM unit needs about 126 µm by 126 µm, more than the
       area planned for the whole core.
     - low
     - C near 6 pF unless the residual needs more.
     - The area of tp_core from its analog configuration, in the second stage.
   * - 11
     - The gates of a wide reset pair take about 0.17 mW at 100 MHz, more than was planned
       for tp_swctl.
     - low
     - tp_swctl is budgeted at 0.3 mW with the RS and CLAMP gates, 1.3 mW in all.
     - The power row.
   * - 12
     - No row sees VCM. In power-down VCM and both outputs sit at VSS, and the AC-coupled
       shaper gives a good differential pulse as soon as its bias is up, so an OTA that
       needs 2 µs, or settles far from VDD/3, still passes every differential row while
       the mixer gates are unbiased.
     - high
     - A wake-up pulse counts only when VCM and both output baselines are within 20 mV of
       VDD/3 before its trigger, and every later pulse of the run meets the same.
     - The pulse bench's ``wake_ns``, and the row ``function_cm``, which holds VCM and both
       baselines within 20 mV of VDD/3 before every trigger of the function burst.
   * - 13
     - The port table allows any high time from 1 ns, so at 100 MHz the trigger can be low
       for only 0.5 ns. A detector built from the trigger and its delayed complement needs
       a delay near 1 ns and cannot re-arm, and a 1 ns high time cuts its pulse short at
       the slow corners. A bench with one comfortable high time passes either way.
     - medium
     - The port table states a low time of at least 0.5 ns. The detector is a latch set by
       the trigger edge and reset when T reaches its top, so its pulse depends on neither
       the high time nor the low time.
     - The function bench at every corner runs eight triggers high for 1 ns and then eight
       high for 9.5 ns (low for 0.5 ns).

Review of the first cut
-----------------------

The first cut was reviewed as built at the typical corner, with the residual bench run for
nine mismatch samples. Its cases continue the table above. The second cut changed the
architecture in one place, the rest level of the shaper outputs, and that change is case
22, worked through in the same way before it was taken in. Case 23 came from a run at a
crossing of the specification's ranges.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The release timer's current came from a 4/0.5 mirror of a 1 µm² NB diode, so the
       release moved with a sigma of 0.50 ns at tt and 3 of 9 samples released inside the
       residual window (6.1 mV). The release row judged only the nominal sample.
     - high
     - The release is timed by res_high_po ramps started by EDGE rising and sensed against
       a resistor load that tracks the ramp, so only local ratios set it. No NB current is
       used. The sigma is 0.05 ns.
     - The row ``rs_release`` (residual bench, mean plus 3 sigma of 20 samples, at most
       8.5 ns at every corner) and the residual row.
   * - 15
     - PU rested on a 20 µm nfet clamp with a 6.5 µm slope capacitor and PD on a 50 µm pfet
       clamp with a 9.5 µm one, so the RS fall kicked the two sides unequally: a 5.6 mV
       spike and a −0.37 mV step through the window, the whole nominal residual.
     - high
     - Both shaper outputs rest on VCM through equal 60 µm nfet clamps with equal dummies,
       and every device of one side has its mirror on the other (case 22).
     - The residual bench prints ``release_spike_mv`` and ``release_step_mv`` at every
       corner, and the capacitor recovery of both sides.
   * - 16
     - The pair's body sits on VCM and RS swings the full supply, so VCM rose 19 mV at each
       close and fell 15 mV at each release. At ss_hot VCM settled 28 mV low. A run with
       RSTEN at 0 at ss_hot showed that most of this was not the buffer: the kit's p-well
       to deep n-well diode model, placed on VCM, made ngspice lose microamperes at that
       node.
     - medium
     - The last RS stage is starved to a fall of about 0.5 ns with RSB as its aligned
       complement, dummies of the pair on RSB and of the clamps on CLAMPB take the gate
       charge off VCM, two MIM units decouple VCM beside the pair, and the diode model is
       left out of the schematic.
     - The row ``function_cm`` at every corner, and the failure recorded in
       ``doc/failures.md``.
   * - 17
     - CLAMP closed 0.91 ns after RS, so the reset loop ran for 2.6 ns rather than the
       3.5 ns that the on-time row reported.
     - medium
     - The clamp latch is set by the node that starts the RS stages.
     - The function bench prints ``clamp_lag_ns`` (row ``clamp_lag``, at most 0.2 ns) and
       counts the on-time only while both are closed (row ``rs_on``).
   * - 18
     - With PD clamped to VDD and PU to VSS in the window, a 3 mA step of another block on
       the shared 1 Ω feed reached OUTN alone (2.2 mV at tt).
     - medium
     - Both sides rest on VCM (case 22), so a supply step reaches them alike.
     - The row ``supply_step`` (bench ``supplystep``, 3 mA on the feed 9.5 ns after a
       trigger, at most 3 mV at every corner).
   * - 19
     - The load put both gates of one output on a private tail, which made two source
       followers and bootstrapped their gate capacitance.
     - low
     - Every bench loads the outputs with the Gilbert quad: two current-fed tails, each
       with one OUTP and one OUTN gate of 20 µm by 0.15 µm, on a supply of its own.
     - ``benches/include/loads.spice``, used by every bench.
   * - 20
     - The clamps' release charge took PU below VSS and PD above VDD, a wrong-sign lobe of
       −19 mV to −45 mV before each pulse.
     - low
     - With both clamps on VCM their release charge is common mode, and dummies on CLAMPB
       take most of it.
     - The function bench prints ``wrong_lobe_pct`` (row ``wrong_lobe``, at most 5% of the
       peak).
   * - 21
     - The fixture set only the trigger latch by nodeset, and at ff_cold the clamp latch
       started open and gave two spurious pulses. On the drawn core the operating point at
       ff_cold also settled on the trigger latch's middle state, because gmin stepping
       lost the nodeset.
     - low
     - Every latch takes its state from EN. The function bench and the wake-up run start
       from power-down. Benches of the steady state hold the latches in the state that EN
       leaves with ``.ic`` for the operating point.
     - The function row at every corner, and the rows of every steady-state bench, which
       require exactly one pulse of the right sign at every trigger from the first.
   * - 22
     - Moving the rest level of PU and PD from the rails to VCM puts each pulse's charge
       through the clamps into VCM, and a clamp that is slow to close leaves part of it on
       C. Worked case: 0.1 pC per side returns through the 60 µm clamp and the pair in
       series with C (about 0.3 ns at ss_cold), and the two sides' charges are equal and
       opposite, so VCM carries only their difference. A clamp that closes 1.4 ns after RS
       leaves 0.3 mV at ss_cold, which is why the clamp must close with RS.
     - medium
     - Clamps of the pair's size on both sides, closed with RS (case 17). In power-down
       VCM is at VSS, and so are PU and PD, so no step couples through C on EN.
     - The residual and ``supply_step`` rows, the capacitor recovery printed by the
       residual bench, and the ``enedge`` row.
   * - 23
     - With ff devices, high passives, 1.98 V and 85 °C the release timer ran past the
       next trigger and cut every other pulse.
     - high
     - A comparator against a charge-shared MIM reference also trips the release.
     - Rows ``residual_ff_passives_high``, ``width_ff_passives_high`` and
       ``early_trigger``.
   * - 24
     - ff devices, high passives, 1.98 V, −20 °C, TEST raised from mission mode: held peak
       10.3% low, as both input tails cut off one fold cascode between pulses.
     - medium
     - Fold sinks of 2.4 tails, steering tail 192 µA.
     - Row ``peakhold_ff_passives_high``.
