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
