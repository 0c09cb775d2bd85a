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
     - One more count on the other band of the bracket, keeping the band whose mid-window count is nearer the target. band_fail when that count is still more than 14 % off (P3).
     - Logic bench cases ready_n8 to ready_n16, whose targets fall in and between bands, and case band_fail. The model bench emulates the same search at every ratio and corner. The ring bench prints each band's reach (reach_min_pct).
   * - R2
     - serious
     - A frequency-count mode check cannot tell the split mode (look-back 3 alone), which runs only about 1.4 times faster than the primary.
     - modechk samples ph5 and ph4 on the rising edge of ph0 and reports the primary order. The sequencer holds and releases the ring up to three more times, then sets mode_fault.
     - Start bench rows primary_mode and primary_mode_mismatch, which print the mode from modechk and from the order of the tap edges. Logic bench case split_mode (mode_fault after four releases).
   * - R3
     - serious
     - The lock window is really w = t_w - t_rst, which the budgets allowed anywhere from 0 to 0.65 ns.
     - t_w is built from a copy of the detector's reset delay plus a short fixed delay.
     - pfdcp bench prints t_rst_ps and w_ps at every corner and mismatch sample. The model bench runs a 1 % frequency step of both signs with the measured window (row loss_of_lock), and the logic bench cases frequency_step_up and frequency_step_down.
   * - R4
     - serious
     - The phase margin left out the detector's sampling lag and the spread of the filter RC over corners.
     - Zero near f_c/6.3, pole near 6.3 f_c (18 kohm, 28 pF, 0.7 pF), and f_c held by the fixed per-band pump code (L6).
     - Model bench rows bandwidth_low, bandwidth_high and phase_margin on the sampled loop at every ratio and corner, and the loop bench's phase-step comparison with the model (row model_agreement).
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
     - Missing-edge bench (missref) and logic bench case ref_outage. The five-microsecond reference-loss bench of cp, lpf, vbias, ring and div at ss_hot and ff_cold is not built yet (signoff/pending).
   * - R8
     - moderate
     - The CI budget did not add up, and the duty bench costs several CPU minutes a run.
     - Budget kept as a sum over benches, corners and samples. Faults are aimed at short benches.
     - CI prints each bench's and each fault's CPU time (tools/bench_cpu.py), from the /proc line that every deck prints and the cpu_s of the command benches. The loop bench now takes the two-run form (P2).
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
     - A restart follows only a live out-of-lock condition lasting more than 240 reference cycles, never the sticky lol bit.
     - Logic bench cases ref_outage (relock without a ring restart) and frequency_step_up and frequency_step_down (lol without a restart).
   * - C5
     - moderate
     - Lock can be reported before the duty trim has finished, so software may release a clock that is still being trimmed.
     - clk_ready (STATUS bit 9) is locked and not busy, and busy is held until the trim ends. The C bring-up code that polls both is not built yet.
     - Logic bench cases ready_n8 to ready_n16, which wait for clk_ready through the bus. The C bring-up tests are not built yet (signoff/pending).

2. Review of the first loop
===========================

The first closed loop on transistors was read netlist by netlist, and short decks were rerun at tt, ss_hot and ff_cold. Each finding below was checked with the shortest run that shows it and fixed at its cause. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - L1
     - serious
     - vbias set the ring's bias through diodes of 1/13 of the ring's tail devices with 3.2 pF of MIM on each bias node. A 10 mV vctrl step reached the ring's frequency with a delay of 18.4 ns at tt (one pole near 8.6 MHz, 13 degrees at 2 MHz), most of the undershoot of the first lock transient.
     - The MIM capacitors were removed and the diodes widened to 1/5.1 of a ring device at about 120 uA, so the ring's own gates set the poles (doc/notes/vbias-bias-poles.md). The floors were reweighted to keep the drift. The bias draws 0.54 mW at tt.
     - Bias-step bench, rows bias_lag_typical (2.45 degrees at tt against 6) and bias_lag_corners (2.89 at ss_hot and 1.93 at ff_cold against 4). The model carries the fitted pole, and its margin rows include it.
   * - L2
     - serious
     - The preset PMOS, off with gate and source at vdd, passed 555 nA into vctrl at ff, 125 C and 1.71 V with vctrl at 0.85 V (1185 nA at 0.45 V), which the loop cancels with a static phase error near -0.6 ns.
     - The preset switch is a single NMOS whose gate sits at least 0.45 V below both terminals when off (doc/notes/cp-preset-leak.md).
     - Leak bench, row pump_leak at -40 and 125 C and 1.71 and 1.89 V at every corner: 0.103 nA at the worst point against 1 nA.
   * - L3
     - serious
     - The ring and drift benches timed edges 5 to 15 ns after release, while the bias settled for tens of nanoseconds: band 3 at 0.85 V read 772 MHz against about 838 MHz settled at tt.
     - Both benches count from at least 200 ns after release and print the creep that remains (0.07 to 0.09 % over the sweep). Range, overlap, reach, gain and drift were redone (doc/notes/ring-bench-settling.md).
     - Ring and drift benches at every corner (creep_pct, creep_hz_per_s).
   * - L4
     - moderate
     - pfdcp ran the pump at code 7 with vctrl held by a source, while the loop runs at its table codes into the filter and vbias. A fixed switch charge scales as 1/Icp.
     - pfdcp judges both ends of the table's codes with lpf and vbias on vctrl and the feedback edge from the divider's output stage. The static error moved 20 to 75 ps more negative, as expected (doc/notes/pfdcp-operating-point.md).
     - pfdcp bench, row static_phase_error at every corner with 8 samples.
   * - L5
     - moderate
     - The loop bench computed f_c with R = 18 kohm at every corner, 20 % off at ss_hot and ff_cold.
     - f_c is computed from the pump current and the filter resistance measured at the corner.
     - Model and loop benches (fc_mhz, and every fc_N of the model bench).
   * - L6
     - serious
     - With 5 uA steps only one pump code kept f_c inside 1.2 to 3 MHz at all three corners.
     - A 5-bit code of 2.5 uA steps (doc/notes/cp-five-bit-code.md), and a fixed table by band generated by tools/pump_table.py, now from the model bench's f_c on the pump's gain near lock at three corners (codes 2 to 5, N1).
     - Model bench rows bandwidth_low and bandwidth_high at every corner.
   * - L7
     - moderate
     - The loop bench chose the pump code from its own gain measurement at each corner.
     - The model and loop benches read the code from the logic's table (rtl/pump_table.svh) for the band that the search emulation picks.
     - Model and loop benches (icp_code).
   * - L8
     - moderate
     - ring.sp hung an inv_1 on every tap, the loop bench's oscillator measurement drove 10 fF, lockwin and vbias had no wire loads, and pfdcp stood a source in for the filter and vbias.
     - Every oscillator bench loads the taps with modechk and restore as the core does, with the first stages of the divider and output buffer behind restore (doc/notes/ring-bench-loads.md, doc/notes/loop-oscillator-loads.md). lockwin and vbias carry estimated wire loads. pfdcp has lpf and vbias on vctrl.
     - Ring, drift, bias-step, pfdcp, model and loop benches.
   * - L9
     - serious
     - With its switch off, a band capacitor's bottom plate was held only by the switch's drain junction. At tt, band 6 and 0.85 V, stage 0's off plates swung from -0.41 to 1.33 V and the ring crept by 9.1e11 Hz/s, with the off switch drains forward biased every cycle.
     - A PMOS hold from every plate to its stage output, gated by the band bit, so an off plate follows its own phase with no DC across the capacitor and an on bit carries no DC. Hold widths follow the bit (0.42 to 1.68 um). Switches of bits 0 and 1 widened to 1 and 1.5 um. A res_xhigh_po hold worked but more than doubled the ring's simulation time (doc/notes/ring-band-plates.md). The ring is drawn as one stage cell placed nine times (doc/notes/ring-stage-schematic.md).
     - Ring bench at tt (schematic): plate_min_v -0.115 V and plate_max_v 1.798 V over every counted window from one period after each band change. A release at band 6 and 0.85 V counted from 200 to 800 ns gave 8.5e10 Hz/s against 3.7e11 Hz/s with floating plates, and off plates from +0.09 to 1.77 V against a low of -0.38 V.

3. Review of the changed plan
=============================

After L1 to L9 the plan changed, and a fresh reading of it gave P1 to P5. Each was fixed in the plan and is covered here as below.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - P1
     - serious
     - A single bias budget of 9 degrees left 55.0 degrees at the worst corner, because the filter's own phase moves with the RC corner and f_c.
     - The bias is budgeted at 6 degrees at tt and 4 at the slow and fast corners, with 2 degrees held for the sampled loop.
     - Rows bias_lag_typical and bias_lag_corners, and the model bench's phase_margin row on the sampled loop.
   * - P2
     - serious
     - The CI budget added up to more than its own total, and the whole transistor loop did not finish on a slower host.
     - The loop takes the specification's two-run form, with one run of the core whose reference is written at a pause. The pfdcp, ring, drift, mode-check, start, divider and trim benches were cut without fewer samples, ratios or corners, and every run reports its own CPU time.
     - CI's per-bench tally of CPU time (tools/bench_cpu.py): 128.4 CPU minutes with the faults in CI's whole run (129.9 and 132.5 in two earlier runs) on a host 1.31 times slower than the plan's reference, about 98 minutes there (datasheet section 11.3, doc/notes/ci-cpu-budget.md).
   * - P3
     - moderate
     - The search counted a ring whose plates had not settled, 64 counted cycles resolved only 1.6 %, and band_fail at 12 % lay 0.5 % above half the largest step.
     - 16 settling cycles before each count, 128 counted cycles in the last two steps, band_fail above 14 % (18 counts of 128). The off plates are held across a band change by the PMOS holds of L9.
     - Logic bench cases ready_n8 to ready_n16 and band_fail, and the model bench's lock_time row.
   * - P4
     - moderate
     - After an outage a read could show locked 1, busy 0 and ref_lost 0 for about four cycles.
     - ref_lost is sticky until clear_status, and the fb-domain monitor clears locked and the lock count through a reset synchroniser.
     - Logic bench cases ref_outage and status_after_outage.
   * - P5
     - moderate
     - Restarts repeated without limit, for example with auto_band 0 and a wrong band.
     - Three restarts, then lock_fail. With auto_band 0, lock_fail at the first timeout.
     - Logic bench case fixed_wrong_band, and the sequence testbench (bench/reset/run_sequence.sh) with an automatic band that never locks.

4. Findings while building the logic and the model
==================================================

The logic bench and the sequence testbench found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - N1
     - serious
     - miss_arm followed locked, and the reference-loss clear drops locked about four fb edges into an outage. The detector's missing-reference flag was then disarmed while dn stayed high, so the pump would have pulled vctrl down for the rest of the outage.
     - miss_arm is locked or the live reference-loss flag of the fb domain, so the flag stays armed through the outage and is disarmed once the reference is back.
     - Sequence testbench (miss_arm holds while the reference is stopped) and logic bench case ref_outage.
   * - N2
     - serious
     - The reference monitor compared a reference toggle sampled on fb. During the band search fb can run at a third of the reference, where two flips look like none, and after the fb domain's reset the first samples counted as misses. ref_lost was set with the reference running at N = 8, 15 and 16.
     - The reference edges are counted in a 4-bit Gray code synchronised into fb, and the first fb edge after reset only takes a sample.
     - Logic bench cases ready_n8 to ready_n16, three of which failed before the fix.
   * - N3
     - minor
     - A reference outage during the band search ends in band_fail with no retry, because the counts of the search are lost.
     - None in the logic. ref_lost and band_fail are both set and sticky, so the bring-up code can see the outage and restart the sequence, which the C bring-up tests are to cover.
     - A scratch run of the model only. The C bring-up tests are not built yet (signoff/pending).

5. Review of the drawn ring and the jitter estimate
===================================================

The plan's changes for the drawn ring, its extraction and the jitter estimate were read afresh against the specification, which gave D1 to D7. Each is covered as below. Figures marked extracted come from the drawn ring with capacitance extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - D1
     - serious
     - The first drawn ring reached 741 MHz at ss_hot at its fastest band (extracted), so 750 and 800 MHz had no band there. About 43 fF of wiring sat on each phase node beside about 48 fF of devices.
     - Stage devices widened by 1.5, so the fixed wiring weighs less. Phase tracks stacked in phase order, so neighbours switch together, with the stages in row slots that keep each phase's taps within about 90 um (doc/notes/ring-layout.md).
     - Row drawn_range_high of signoff/ring.toml and row range_high of the main configuration at every corner (extracted).
   * - D2
     - moderate
     - Capacitance alone leaves out the resistance of gates and straps. With resistance extracted too, the fastest band at ss_hot ran at 755.6 MHz against 848.0 MHz with capacitance alone (ring_core deck, a scratch configuration with parasitics = "rc", the same bias netlist in both runs).
     - None yet. signoff judges the ring on the capacitance extraction, and its rows are met there. The 11 % lost to resistance stands open in signoff/pending, and the nets that carry it are not traced yet.
     - The scratch runs above, recorded in doc/notes/ring-layout.md.
   * - D3
     - moderate
     - A band bit switched while the ring runs kicks several phase nodes at once, and the mode after such a step was not checked.
     - The ring bench reads the mode check (ph0, ph5, ph4) in every counted window after each of its 48 band and vctrl steps, all made with the ring running.
     - Row mode_after_band_steps (ring bench, every corner, extracted).
   * - D4
     - moderate
     - ring_enb lags ring_en through the inverter that drives the nine header switches, so the snapshot may be lost before the ring starts.
     - None in the design. The start bench releases the ring through its own inverters, as the sequencer does, with the wiring of the drawn ring.
     - Rows primary_mode at every corner and primary_mode_mismatch with 8 samples at tt (start bench, extracted).
   * - D5
     - minor
     - Without its estimated wire loads a schematic run of the ring is about 1.9 times too fast.
     - Every bench of both configurations simulates the extracted ring (keys layout and extracted of the ring). Only a run with --schematic by hand sees the bare schematic.
     - Every ring figure in the datasheet is marked extracted.
   * - D6
     - minor
     - Twelve bias points and 20 kicks may resolve the ISF and the stage noise too coarsely near the edges.
     - The kick phases come from a least-squares fit of all nine taps with a drift term, and kicks of 1, 2 and 4 fC gave the ISF within 3.5 % at its peaks and 1.2 % in rms. A run with doubled points was not made.
     - doc/notes/jitter-budget.md.
   * - D7
     - minor
     - An ideal reference edge would understate the receiver's share.
     - The receiver is driven through 50 ohm with a 200 ps edge, as in the benches. The reference source's own phase noise is left out, and the budget says so.
     - Bench model at tt, jitter_reference_ps.

6. Review of the drawn ring, the logic and the model
====================================================

The landing of the logic, the model, the loop at every corner and the drawn ring was read again as netlists and waveforms, which gave E1 to E12, and a fresh reading of the plan changed for them gave Q1 to Q5. The rows below are those built here. E3, the circuit half of E6, E7, E8, E11 and E12 belong to later parts: the ring with resistance stands in signoff/pending (ring_gate_resistance), and the duty bench (duty_bench) carries the detector's path offset. Figures marked schematic come from the blocks' schematics with the extracted ring where the ring enters, and figures marked model from the model on the parameters that the model bench measured at the corner.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - E1
     - serious
     - The missing-reference flag was held clear by the level of ref_clk. A reference that stopped high left dn set by the next fb edge for good: in the missref bench at tt with the old detector, vctrl fell 209.3 mV over the next period and miss stayed low (schematic).
     - The flag is cleared only by a pulse made from each rising edge of ref_clk, and its flip-flop gets no clock while it is set, so the cut dn pulse cannot clear it. The model's reference source stops high as well as low.
     - missref bench at every corner, reference stopped high and stopped low, rows missing_reference_drop and missing_reference_flag. The model's outage cases, each with the reference held high and held low.
   * - E2
     - serious
     - While armed, the check folded the detector. With fb 1.5, 3 and 8 ns ahead of the reference, the late reference edge opened an up pulse of most of a period, and the net charge over two periods was +758, +691 and +475 fC at tt (old detector, schematic), the wrong sign.
     - The divider has a new output fb_mid, high from its mid-count until just after the next fb edge. While the flag is set the detector is held in reset when fb_mid is low, so a reference edge in the first half of the period only clears the flag, and one in the second half sets up as usual. The detector saturates with the right sign. The model's detector follows the same rule with the measured t_miss and t_miss_dn.
     - Row missref_wrong_sign (fb 0.5, 1, 1.5, 3 and 8 ns ahead and 1.5 ns behind) at every corner. Row divider_mid_count (fb_mid between 40 and 60 % of the period at every ratio).
   * - Q1
     - serious
     - Holding the up side in reset until the next fb edge drops the reference edge that follows a single missing edge, because the cut dn pulse delays the next fb edge by about 0.2 ns, and the misses then chain until lock falls.
     - fb_mid falls only just after the fb edge, so a reference edge 0.2 ns ahead of fb counts as the second half and sets up.
     - missref case of one withheld edge followed by fb 0.2 ns late (counted in missref_wrong_sign). Logic cases withheld_edge_n8, withheld_edge_n12 and withheld_edge_n16 in bench model at every corner (no loss of lock).
   * - Q4
     - moderate
     - Outside lock miss_arm is low, so a reference lost while the loop relocks drained vctrl. In the sequence testbench pump_en stayed high for all 100 fb edges of a 2 us outage in lock detection, the trim, in lock and while relocking.
     - pump_en is the sequencer's enable and not the fb-domain loss flag, which now counts both reference edges and rises on the fourth fb edge with no reference edge.
     - Row logic_sequence (pump_en low by the fifth fb edge of every outage, reference stopped high and low, in every state). Logic outage cases in bench model.
   * - E4
     - serious
     - The logic bench ran around the model from a parameter file typed for the old schematic ring, and on the model bench's own tt file the same binary failed 9 of 18 cases.
     - The logic bench's cases run inside bench model at every corner on the parameters that it has just measured. The typed file, its runner and the bench of its own are removed. Cases that fail stay in as listed misses.
     - Row logic_bench (model.logic_failures) at tt, ss_hot and ff_cold. It stands in signoff/pending while the circuit half of E6 is open.
   * - Q2
     - serious
     - A 1 % drift gate on committed parameter files fails on changes that are not faults, cannot run at the crossings, voids every model figure when it trips, and signoff's rebuilt check does not see files written during a run.
     - No parameter file is committed. The logic bench's cases and the C bring-up tests run inside bench model at every corner on the parameters that it has just measured, and print their failures as figures. Only the unit tests under `make test` use a small typed set, labelled as such, which gives no figure of the specification.
     - Rows logic_bench (model.logic_failures) and c_bringup (model.c_failures) at tt, ss_hot and ff_cold in CI's whole run.
   * - E5
     - serious
     - A 2 us outage during the band search, 100 cycles after start at N = 16, ended in a false band_fail (STATUS 0x0014, busy 0, no ready), because the search's timer stopped with the reference while the fb count ran on.
     - A reference loss seen while busy (hold to trim) restarts the run from the hold once the reference returns. That restart keeps the ratio and modes in use and counts neither as a lock restart nor as band_fail, and ref_lost stays set until clear_status.
     - Row logic_sequence (outages of 150 ns, 2 us and 20 us in every busy state, four in one search). Logic cases outage_nN_cS_L in bench model (N = 8 and 16, 45 to 500 cycles after start, in the trim and in lock, reference held high and low).
   * - E6 (model)
     - serious
     - The model flipped the duty detector at 50 + dcd_offset where the circuit flips at 50 - dcd_offset.
     - Sign mended, and the offset is the mean of the detector's two chopper states, each measured on its own chain. The circuit's path offset is left to the duty bench.
     - tests/test_model_blocks.py, with offsets of both signs on clocks of known duty. Logic cases ready_n8 to ready_n16, which miss at ss_hot (duty after trim 51.4 to 51.7 %, model) until the circuit half is mended.
   * - E9
     - moderate
     - RATIO read back the value written. Writing 8 while locked at 16 left the divider at 16 and read 8, and the next automatic restart moved the output to 400 MHz.
     - RATIO reads the ratio in use. A written ratio, auto_band and auto_duty are taken only at a software start, and automatic restarts keep those in use.
     - Row logic_sequence, and logic case ratio_while_locked in bench model at every corner.
   * - E10
     - moderate
     - The model ring interpolated its band table linearly while the margin rows used spline slopes, so the model's Kvco differed by -7.2 to +7.8 %.
     - The model ring evaluates the natural cubic spline of the loop analysis, with second derivatives computed once from the table.
     - tests/test_model_blocks.py on a typed table, and model_kvco_diff_max_pct in bench model (0.0004 % at tt).
   * - F1
     - serious
     - Found while building E1. Once the flag is cleared only by reference edges, its flip-flop samples dn in lock too. It sampled 0.75 ns after dn's rise at tt, and a locked dn pulse is about 0.29 ns wide, so an fb lead above about 0.16 ns, inside the lock window, raised miss in lock and dropped the next correction.
     - The clear pulse from each reference edge is two clkdlybuf4s50 long and spans the sample whenever the reference edge came first, so the flag means that no reference edge came by the sample. The sample delay was lengthened (F2 bounds it).
     - missref bench: missref_false_miss 0, and the largest flag-free fb lead is 0.8, 1.0 and 0.6 ns at tt, ss_hot and ff_cold (schematic), above the window's larger side plus 0.3 ns and above the 1 % step's 0.86 ns at ss_hot.
   * - F2
     - serious
     - Found while mending F1. The dn current that flows until the flag rises kicks vctrl through the filter resistor, so the next fb edge comes late by about 0.22 t_miss. With a sample delay of 1.41 ns at tt and 1.10 ns at ff_cold, one withheld edge lost lock in the model at both corners.
     - Sample delay of one clkdlybuf4s50 and one clkdlybuf4s15: 0.85 ns at tt, 1.15 ns at ss_hot and 0.69 ns at ff_cold (schematic). A model sweep on the measured parameter files keeps lock up to 1.1 ns at tt and 0.7 ns at ff_cold, so the fast corner's margin is thin.
     - Logic cases withheld_edge_n8, withheld_edge_n12 and withheld_edge_n16 in bench model at every corner, on the delays that the model bench measures itself (H1 replaced the sample delay by the early cut as the end of the pump's charge); the missref bench's lead figures of F1.


7. Review of the missing-edge landing
=====================================

The landing of the missing-edge rule, the outage restart, RATIO read back and the logic cases on measured parameters was read again as netlists, logic and benches, which gave H1 to H8, and a fresh reading of the plan changed for them gave J1 to J5. The rows below are those built here. H7 and J2 belong to the redraw of the ring, and J1 is not a fault. Figures marked schematic come from the blocks' schematics with the extracted ring where the ring enters, and figures marked model from the model on the parameters that the model bench measured at the corner.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - H1
     - serious
     - One reference edge withheld in lock at N = 8 and ff_cold lost lock, because the pump's dn ran until the miss flag's sample (0.691 ns, cut at 0.898 ns) and the charge grew with the sample delay that F1 needs.
     - The detector has a new output, cut, which turns the pump off from an early tap of dn (a clkdlybuf4s25 after the flag's copy of dn) while no reference edge has come since dn rose, and while miss is set. The flag keeps its sample. The pump's charge after a withheld edge now equals 0.355, 0.469 and 0.278 ns of full dn current at tt, ss_hot and ff_cold, and a later reference edge releases the cut, so the charge keeps the lead's sign (schematic, doc/notes/pfd-early-cut.md).
     - Logic cases withheld_edge_n8, withheld_edge_n12 and withheld_edge_n16 in bench model at every corner: peaks of 123 to 184 ps against the narrowed late side, margins 72.7 to 75.0 ps at tt, 113.5 to 131.5 ps at ss_hot and 29.3 to 37.2 ps at ff_cold (model). missref rows at every corner: vctrl drop 7.17, 8.53 and 5.37 mV, no wrong sign, no false miss (schematic).
   * - H2
     - serious
     - The model's withheld-edge case passed on two artefacts: the miss delays came from a run without the pump on dn, and the model's window was the mean of its two sides.
     - The model bench's miss run holds the pump at the table's code with the filter and ring bias on vctrl, and returns t_miss, t_miss_dn and t_pump_cut (0.664, 0.855 and 0.278 ns at ff_cold, schematic). The model's window has separate sides. The side that fb behind the reference sets is 178.0 ps at ff_cold and the other 211.8 ps, the reverse of the flag pins' names (doc/notes/model-window-sides.md).
     - bench model at every corner (parameters t_window_early, t_window_late, t_miss, t_miss_dn and t_pump_cut in its log).
   * - H3
     - serious
     - missref_false_miss read only the natural lock lead of 15 to 22 ps, so it could not see F1.
     - The missref bench finds the largest fb lead that raises no flag on a 0.05 ns grid near the limit. Rows of the project's own hold it at least the window's larger side (worst of 8 samples) plus 0.3 ns and at least the 1 % step's peak lead at each corner.
     - Rows missref_flag_free_lead_tt, _ss_hot and _ff_cold: 0.95, 1.25 and 0.70 ns against 0.87, 0.81 and 0.62 ns, with the flag's later sample (schematic).
   * - H4
     - moderate
     - Two consecutive withheld edges lost lock at ff_cold in the model.
     - The early cut shrinks the kick. The specification does not bind the case, so the bench prints it.
     - bench model at every corner prints two_withheld_nN_kept and the peaks: kept at N = 8 and 16 at every corner, peaks of 67 to 97 ps on the nominal window (model).
   * - H5
     - minor
     - A 0.3 ns runt on the reference gives an up pulse of 5 to 9 ns at every corner, as any tri-state detector does, and the receiver has no glitch rejection.
     - None required by the specification. The datasheet states it.
     - Datasheet section 4.
   * - H6
     - moderate, plan
     - The CPU budget scaled by host-speed could not be shown to hold, because hosts drift up to twofold within hours and the fixed deck follows that only in part.
     - CI signs off as many runs at a time as the host has cores, one ngspice thread each, and prints its CPU tally, serial part and wall time against 200, 15 and 60 minutes, with host-speed's reading beside them, which gates nothing.
     - CI's own printout (tools/bench_cpu.py budget, tests/test_bench_cpu.py) and datasheet section 11.3. Three whole runs on clean clones, eight at a time, with the same row figures: 164.55, 155.43 and 197.80 CPU minutes and 28.95, 27.78 and 34.55 minutes of wall time, within their limits, the tally by 1 % in the last, when every bench ran 10 to 45 % slower while host-speed read the same.
   * - H8
     - moderate
     - The model bench's miss run had no DC operating point at ss, 1.71 V and -40 C with high RC, and its transient operating point crawled for over 15 CPU minutes.
     - Every deck of the bench script that holds the detector (detector, miss, spur, settling and core runs) starts from an initial state of the detector's dynamic nodes and the window's first stages (doc/notes/model-detector-start.md).
     - `signoff sim signoff/argyle.toml model --corner ss_hot --at temp=-40`: every row of the bench met there, t_miss 1.147 ns (schematic).
   * - J3
     - serious
     - The withheld-edge case was judged on the nominal window and offset. At ff_cold the smallest sample's side is narrower, and the case lost lock with it.
     - Benches share no results, so the model bench narrows both window sides and moves the static offset late by per-corner allowances, each the whole spread over the pfdcp bench's 8 samples on the present detector (18.6 to 50.4 ps of window, 56.9 to 141.3 ps of offset at the pump table's codes 2 and 5), which bounds a sample's distance from the nominal figure. The model carries the detector's static offset, taken from the model bench's own spur run. The case runs at N = 8, 12 and 16.
     - Logic cases withheld_edge_n8, withheld_edge_n12 and withheld_edge_n16 in bench model at every corner (see H1).
   * - J4
     - moderate
     - Loss of lock after a 1 % step needs the step's peak lead to pass the widest sample's window side, and the model's step ran on the nominal window.
     - The frequency-step cases widen both window sides by the whole spread of the larger side over the 8 samples (23.7 to 46.1 ps).
     - Row loss_of_lock in bench model: 6 and 6 cycles at tt, 6 and 7 at ss_hot, 6 and 6 at ff_cold for the two signs (model).
   * - J5
     - moderate
     - The budget rule left out the part of CI that spreads over no cores, so a 2-core host could miss CI's two hours.
     - CI prints its serial part, the set-up, build and tests plus the longest single run, against 15 minutes.
     - CI's own printout and datasheet section 11.3. The same runs gave serial parts of 19.77, 19.83 and 22.81 minutes (about 1.2 of set-up and tests, the rest the flow bench), over its 15, which stands in signoff/pending with the flow's routing and the loop bench's core run as the next cuts.


8. Gain near lock
=================

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - N1
     - serious
     - Near lock the pump gave 1.29 to 1.57 times its DC current, so f_c reached 4.22 MHz.
     - Gain near lock measured and modelled, pump table chosen on it, later flag sample.
     - bench model bandwidth rows, loop step_error_small_pct.
