==========================
argyle-loop design review
==========================

1. Review of the plan
=====================

The plan was reviewed before design began, with findings R1 to R8. A second reading of the plan and the specification gave the cases C1 to C5, which were checked here with the shortest simulation that could show each. The table below holds every finding that held, its severity, the fix, and the test or run that covers it. A cell that reads "not built yet" names the part that will carry the test, and that part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - serious
     - A four-step binary band search keeps one side of its final bracket, so the target can lie a whole band step from the chosen band's middle, beyond the band's reach, and vctrl pins at the window edge with band_fail clear.
     - One more count on the other band of the bracket, keeping the band whose mid-window count is nearer the target. band_fail when that count is still more than 12 % off.
     - Not built yet: the logic bench (a target in each band gap) and the model sweep of N = 8 to 16 at every corner. The ring bench already prints each band's reach (reach_min_pct).
   * - R2
     - serious
     - A frequency-count mode check cannot tell the split mode (look-back 3 alone), which runs only about 1.4 times faster than the primary.
     - modechk samples ph5 and ph4 on the rising edge of ph0 and reports the primary order. The sequencer's retry and mode_fault come with the logic.
     - Start bench rows primary_mode and primary_mode_mismatch, which print the mode from modechk and from the order of the tap edges. The logic bench with a forced split mode is not built yet.
   * - R3
     - serious
     - The lock window is really w = t_w - t_rst, which the budgets allowed anywhere from 0 to 0.65 ns.
     - t_w is built from a copy of the detector's reset delay plus a short fixed delay.
     - pfdcp bench prints t_rst_ps and w_ps at every corner and mismatch sample. Loss of lock with the loop closed comes with the model.
   * - R4
     - serious
     - The phase margin left out the detector's sampling lag and the spread of the filter RC over corners.
     - Zero near f_c/6.3, pole near 6.3 f_c (18 kohm, 28 pF, 0.7 pF), and f_c held by the per-band pump code. The loop bench picks the pump code from the measured oscillator gain.
     - Not built yet: the model's sampled-loop margin at every ratio and corner, and the loop bench's phase-step comparison with the model.
   * - R5
     - serious
     - A band span taken from an assumed spread of 35 % misses 800 MHz at ss_hot or 400 MHz at ff_cold.
     - The spread was measured on the first-cut ring and the bands set from it (section 5 of the datasheet).
     - Ring bench rows range_low, range_high and band_overlap at every corner. The extracted ring and the crossing runs are not built yet.
   * - R6
     - serious
     - A ring released before vctrl is preset starts from decayed, alike nodes, where the split mode competes.
     - vc_preset from reset, ring_rst held until vctrl and vtail settle, series switches on ring_en with vtail live.
     - Start bench from the power-up state (filter at 0 V, the sequencer's timing of vc_preset and ring_rst) at every corner and with 8 mismatch samples.
   * - R7
     - serious
     - On loss of reference dn stays high, vctrl falls by Icp R within one period and the ring may stop.
     - The detector's miss flag turns the pump off (see C2 for the change of trigger). vbias keeps a floor current, so the ring runs with vctrl at 0 V.
     - Missing-edge bench (missref). The five-microsecond reference-loss bench of cp, lpf, vbias, ring and div at ss_hot and ff_cold is not built yet.
   * - R8
     - moderate
     - The CI budget did not add up, and the duty bench costs several CPU minutes a run.
     - Budget kept as a sum over benches, corners and samples. Faults are aimed at short benches.
     - CI prints each bench's CPU time (tools/bench_cpu.py), and the loop bench prints its own cpu_s. The loop bench took 16.6, 15.4 and 21.6 CPU minutes at tt, ss_hot and ff_cold, over the 20-minute budget at ff_cold, and the two-run form that would bring it under is not built yet (signoff/pending).
   * - C1
     - serious
     - A band chosen at one temperature has little reach left for later drift. The first-cut ring drifted -8.0 % at -40 C and +10.5 % at 125 C at fixed band and vctrl, against about 2 % of headroom.
     - The ring's bias is made to track temperature, and each band's reach is set to half the largest step plus the measured drift.
     - Ring bench row band_reach and drift bench row ring_drift at every corner (drift now 5.2 % at tt, 7.3 % at ss_hot, 8.1 % at ff_cold). The check of lock with the band chosen at one temperature extreme and held to the other comes with the model.
   * - C2
     - serious
     - One missing reference edge leaves dn high for a whole feedback period. The drop across R pulls vctrl down by about 0.58 V, and miss, set only at the next feedback edge, comes too late.
     - While miss_arm is high, miss rises when dn is still high a fixed delay after its rise. The pump stops at once and the detector is reset before it runs again.
     - Missing-edge bench (missref), rows missing_reference_drop (24.0 mV at tt, 25.7 mV at ss_hot, 19.8 mV at ff_cold, against 50 mV) and missing_reference_flag.
   * - C3
     - serious
     - A fixed-time duty trim sized for 800 MHz reaches only half its range at 400 MHz, while the restorer's error stays a fixed share of the period.
     - obuf gains a range bit, trim5, high for low ratios. Range and step are stated at 800 and 400 MHz.
     - Trim bench rows trim_range_800, trim_range_400, trim_step_800 and trim_step_400. The duty bench at N = 8 is not built yet.
   * - C4
     - moderate
     - After a reference loss, a 64-cycle timeout restarts the ring while the loop is still settling normally, which stops a running clock.
     - Not built yet. The rule for the logic is that a restart follows only a live out-of-lock condition lasting longer than settling plus lock detection (about 240 reference cycles), never the sticky lol bit.
     - Not built yet: the logic bench and the model case of a reference returning with a 10 ns phase error.
   * - C5
     - moderate
     - Lock can be reported before the duty trim has finished, so software may release a clock that is still being trimmed.
     - Not built yet. The rule for the register block is that the clock is ready only when locked is 1 and busy is 0, with busy held until the trim ends, and the C bring-up code polls both.
     - Not built yet: the logic bench and the C bring-up tests.
