# Model bench CPU time

## 1. Failure

CI's CPU tally is over its budget on this host, and the model bench took 808 CPU s at tt, 607 at ss_hot and 725 at ff_cold in CI's last whole run. The bench runs at every corner and again for each planted fault that aims at its rows.

## 2. Where the time went

The runs below were made on this host with `signoff sim signoff/argyle.toml model --corner C`, tt and ff_cold side by side, schematic with the extracted ring. They print cpu_s and cpu_NAME_s for each run. The tuning run took 378 s at tt and 435 s at ff_cold, the jitter estimate at tt took 185 s (its settling run 69 s, its kick run 72 s and its edge run 27 s), and the model runs took 123 and 121 s, of which the logic cases took 101 and 99 s.

The tuning run is one transient of 954 ns with a 25 ps step ceiling. It wrote 38718 time points at tt, one every 24.6 ps on average, so the ceiling and not the truncation error set the step throughout. A fixed step gives a different number of steps a period in each band. At tt it gave about 150 a period in band 12 at 0.45 V but only 37 in band 0 at 1.25 V, below the 50 a period that a frequency count needs.

The nine lock runs (`+scenario=lock`, N = 8 to 16) and the two loss-of-lock runs (`+scenario=lol`) repeated work of the logic cases. The cases ready_n8 to ready_n16 call the same lock_from_reset at the same 5 ps step and the same limit of 4000 cycles, and frequency_step_up and frequency_step_down call the same lock at N = 16, wait the same 16 cycles and call the same lol_after_step with the same 1 % step. They give the same lock time, report cycles and loss-of-lock cycles.

The jitter estimate's three transients (settling, kicks and edges) used the default sparse solver, while the tuning run selects KLU.

## 3. Changes

No corner, row, limit, case or check changed, and the circuit, the ring's schedule and every counting window are as before. The changes are listed below.

| Change | Where | Reason |
|---|---|---|
| The tuning run takes trtol = 1 and a 100 ps step ceiling in place of the 25 ps ceiling | bench model, tuning_deck | the truncation error then sets the step by the period, 54 to 89 steps a period over the bands at tt and ff_cold |
| The ready and frequency-step cases print lock_time_nN_us, lock_report_nN_cycles and lol_plus_cycles or lol_minus_cycles, and bench model reads them from the logic run in place of the eleven separate model runs | bench/logic/logic_bench.cpp, bench model, model_figures and logic_cases | the same runs were made twice |
| The jitter estimate's settling, kick and edge transients select KLU | bench/jitter.py | KLU is kept out of the .noise runs, as before. The edge transient later went back to the default solver, because its start with KLU left the divider without an edge in CI's whole run |
| The model bench's time-out is 70 minutes in place of 60 | signoff/argyle.toml | six times the slowest run after the change is 65 minutes (section 4) |

A lock that does not reach clk_ready, or a loss of lock not flagged within 100 cycles, now leaves its figure unprinted, and bench model stops with an error naming the missing figure, as it did when the separate lock run failed. The separate loss-of-lock run waited up to 200 cycles, against 100 in the case, and both are far beyond the row's 8 cycles.

## 4. Result

The figures below come from four runs of `signoff sim signoff/argyle.toml model --corner C --out DIR` on this host, schematic with the extracted ring. The old bench ran at tt and ff_cold side by side from 09:31 UTC, and the new one at ff_cold from 09:52 and at tt from 09:57 UTC, each beside one scratch run. The table compares every figure that a row reads, with the loop figures at each ratio and the lock time at each ratio.

| Figure | tt, before | tt, after | ff_cold, before | ff_cold, after |
|---|---|---|---|---|
| bandwidth_min_mhz | 2.20226 | 2.20795 | 2.5727 | 2.57798 |
| bandwidth_max_mhz | 2.5568 | 2.56306 | 2.90272 | 2.90208 |
| phase_margin_min_deg | 69.2588 | 69.2351 | 68.6987 | 68.6975 |
| fc_N8_mhz | 2.31118 | 2.30996 | 2.90272 | 2.90208 |
| fc_N9_mhz | 2.25523 | 2.25485 | 2.62764 | 2.62928 |
| fc_N10_mhz | 2.28563 | 2.28572 | 2.6263 | 2.62946 |
| fc_N11_mhz | 2.32929 | 2.33219 | 2.59947 | 2.60056 |
| fc_N12_mhz | 2.26102 | 2.26414 | 2.66518 | 2.66788 |
| fc_N13_mhz | 2.23034 | 2.23433 | 2.5727 | 2.57798 |
| fc_N14_mhz | 2.20226 | 2.20795 | 2.66196 | 2.66762 |
| fc_N15_mhz | 2.5568 | 2.56306 | 2.63415 | 2.64032 |
| fc_N16_mhz | 2.334 | 2.34272 | 2.64009 | 2.6477 |
| pm_N8_deg | 69.8259 | 69.8215 | 68.6987 | 68.6975 |
| pm_N9_deg | 69.934 | 69.928 | 69.0668 | 69.0631 |
| pm_N10_deg | 69.8764 | 69.8694 | 69.0681 | 69.0629 |
| pm_N11_deg | 69.7891 | 69.7762 | 69.0947 | 69.0917 |
| pm_N12_deg | 69.9232 | 69.9107 | 69.0265 | 69.0214 |
| pm_N13_deg | 69.9792 | 69.9654 | 69.1194 | 69.1127 |
| pm_N14_deg | 70.0279 | 70.0117 | 69.0301 | 69.0217 |
| pm_N15_deg | 69.2588 | 69.2351 | 69.06 | 69.0515 |
| pm_N16_deg | 69.7794 | 69.7543 | 69.0538 | 69.0436 |
| lock_time_N8_us | 16.3 | 16.54 | 13.66 | 13.44 |
| lock_time_N9_us | 16.14 | 16.58 | 16.1 | 15.82 |
| lock_time_N10_us | 16.68 | 16.34 | 15.76 | 16.06 |
| lock_time_N11_us | 16.76 | 16.5 | 16.16 | 16.26 |
| lock_time_N12_us | 16.1 | 16.22 | 16.3 | 16.26 |
| lock_time_N13_us | 16.04 | 16.26 | 16.42 | 16.42 |
| lock_time_N14_us | 16.46 | 16.4 | 16.42 | 16.4 |
| lock_time_N15_us | 16.58 | 16.6 | 15.76 | 15.66 |
| lock_time_N16_us | 16.34 | 16.36 | 16.08 | 15.98 |
| lock_time_max_us | 16.76 | 16.6 | 16.42 | 16.42 |
| lock_report_max_cycles | 26 | 26 | 26 | 26 |
| lol_plus_cycles | 6 | 6 | 6 | 6 |
| lol_minus_cycles | 6 | 6 | 6 | 6 |
| lol_flag_max_cycles | 6 | 6 | 6 | 6 |
| ref_spur_dbc | -97.5061 | -97.4584 | -92.3527 | -92.3377 |
| jitter_rms_ps | 9.99714 | 9.98257 |  |  |
| logic_failures | 0 | 0 | 1 | 1 |
| logic_cases | 48 | 48 | 48 | 48 |
| bias_poles_hz_0 | 1.32494e+08 | 1.31625e+08 | 1.7019e+08 | 1.69654e+08 |
| model_kvco_diff_max_pct | 0.000403951 | 0.000662607 | 0.000885572 | 0.000540268 |

All 48 logic_case figures are equal before and after at both corners. Every case passes at tt, and at ff_cold fixed_wrong_band fails in both runs (lock_fail not set, because band 15 reaches the target there), which gives logic_failures = 1 before and after.

The band table moved by at most 0.13 % at tt and 0.31 % at ff_cold, and by 0.06 % and 0.04 % on average. The largest moves are in band 0 at 1.25 V, the band that the fixed step sampled at 37 and 30 steps a period. The bias poles moved by 0.66 % and 0.31 %, the unity-gain frequencies by at most 0.37 % (N = 16 at tt) and the margins by at most 0.03 degrees. The spur moved by 0.05 dB.

The lock time at a single ratio moved by up to 2.7 % (N = 9 at tt, 16.14 to 16.58 us), while lock_time_max_us moved by 0.95 % at tt and not at all at ff_cold. The lock time follows the band table through the band search and the trim in steps of whole reference cycles. The lock run at ff_cold on the old parameters, with every band frequency scaled by 1.0005, 0.9995 and 1.001, gave 13.62, 13.46 and 13.56 us at N = 8 against 13.66 us, 16.28, 15.48 and 12.62 us at N = 9 against 16.10 us, and 15.82, 16.12 and 16.14 us at N = 10 against 15.76 us. A change of the table about as large as the mean move above thus moves a single lock time by up to 22 %, so the moves seen are of the size this figure has anyway. The loss-of-lock cycles and the report cycles did not move. The other figures that moved by more than 1 % are search_count_error_NN (a residue of 0.25 to 16 counts, moved by at most 0.12 counts), model_kvco_diff_max_pct (below 0.001 %) and tuning_settle_residual_pct (about 1e-11 %), each small beside its scale.

jitter_rms_ps moved by 0.15 % at tt (9.997 to 9.983 ps). Some of the jitter estimate's inner figures moved by more: jitter_ring_ps by 2.6 %, bias_gain_tail_mhz_per_v by 3.0 %, bias_gain_header_mhz_per_v by 1.3 %, and isf_fit_residual_fs and isf_dc, both small beside their scale (3.4 and 6.8 fs of fit residual, -0.023 and -0.053 against an ISF rms of 0.57), by more than that. Scratch runs of the jitter estimate alone (bench/jitter.py with `--params`) separate the two causes. On the old parameter file, KLU moved jitter_rms_ps by 0.03 %, jitter_ring_ps by 0.26 % and the bias gains by 0.46 % and 0.25 %. On the new parameter file, the old solver gave 10.031 ps, 2.397 ps, 2577 and -2434 MHz/V and KLU gave 9.983 ps, 2.395 ps, 2483 and -2458 MHz/V. So the ring's share, the ISF residual and isf_dc follow the new band table (isf_vctrl_v moved from 0.79728 to 0.79705 V), and the bias gains move by up to 3.6 % with the solver alone. The gains come from the frequency change that a 5 uA step makes over 8 ns windows of a ring whose plates still drift, so they carry that much numerical spread whatever the solver, and jitter_rms_ps moved by 0.5 % or less in every pairing.

The CPU seconds of each run are given in the following table. cpu_model_runs_s holds the logic run and the nine tuning runs of the model, and before also the eleven lock and loss-of-lock runs.

| Run | tt, before | tt, after | ff_cold, before | ff_cold, after |
|---|---|---|---|---|
| cpu_detector_s | 41.065 | 22.6683 | 45.871 | 40.299 |
| cpu_divider_s | 11.1075 | 10.3246 | 12.1931 | 10.2087 |
| cpu_filter_s | 2.28438 | 2.02969 | 4.53694 | 2.29278 |
| cpu_jitter_edges_detector_dn_s | 1.25446 | 1.21749 |  |  |
| cpu_jitter_edges_detector_up_s | 1.36566 | 1.40344 |  |  |
| cpu_jitter_edges_divider_s | 3.97744 | 3.36621 |  |  |
| cpu_jitter_edges_output_s | 1.39875 | 1.45358 |  |  |
| cpu_jitter_edges_receiver_s | 0.385124 | 0.266949 |  |  |
| cpu_jitter_edges_s | 26.8236 | 14.0085 |  |  |
| cpu_jitter_isf_s | 71.6729 | 35.2813 |  |  |
| cpu_jitter_loop_noise_s | 6.36359 | 3.91445 |  |  |
| cpu_jitter_ring_noise_s | 2.69736 | 2.43055 |  |  |
| cpu_jitter_settle_s | 69.205 | 28.6516 |  |  |
| cpu_logic_s | 100.778 | 90.5239 | 98.6866 | 112.026 |
| cpu_miss_s | 11.3977 | 11.5771 | 17.4439 | 18.4165 |
| cpu_model_runs_s | 122.75 | 90.5686 | 121.059 | 112.079 |
| cpu_output_s | 18.1947 | 16.726 | 15.1169 | 17.2334 |
| cpu_pump_s | 18.8703 | 10.2798 | 23.0563 | 18.9713 |
| cpu_s | 813.2 | 571.437 | 727.358 | 647.989 |
| cpu_spur_s | 19.3305 | 13.0214 | 48.7363 | 30.9579 |
| cpu_tuning_s | 377.844 | 297.531 | 435.126 | 393.573 |

The bench took 571 CPU s at tt against 813 s, and 648 s at ff_cold against 727 s. At tt the tuning run took 298 s against 378 s with 34693 time points against 38718. At ff_cold it took 394 s against 435 s, although it wrote 43893 time points against 38766, because the fast corner's ring now gets at least 55 steps a period in its fastest bands where the fixed step gave it 30. The jitter estimate took 92 s against 185 s. Its settling, kick and edge runs took 29, 35 and 14 s against 69, 72 and 27 s.

Part of the difference is the host's load. The detector, miss, pump, filter, divider, output and spur runs did not change and took 36 s less at tt and 29 s less at ff_cold in the later runs. The logic run did not change either and took 10 s less at tt and 13 s more at ff_cold. Taking those runs out, the changes saved about 200 s at tt and about 60 s at ff_cold. The old bench was not run at ss_hot. The new bench there (`--corner ss_hot`, from 10:11 UTC, alone) took 331 CPU s against 607 s in CI's last whole run, with 167 s in the tuning run at 26815 time points and 52 to 85 steps a period over the bands. It gave bandwidth_min_mhz = 1.5566, bandwidth_max_mhz = 2.0589, phase_margin_min_deg = 69.6079, lock_time_max_us = 17.32, lock_report_max_cycles = 26, lol_flag_max_cycles = 6 and ref_spur_dbc = -99.891. logic_failures was 9 there, because ready_n8 to ready_n16 read a duty of 51.38 to 51.69 % after the trim. The model's duty follows only duty_untrimmed, trim_step, trim_step_low and dcd_offset (dcd_offset = -1.90 % there), which come from the output run, and that run did not change, so the old bench gives the same failures at ss_hot.

The slowest run after the change took 648 CPU s (ff_cold). Six times that is 65 minutes, above the bench's time-out of 60 minutes, which was 4.4 times the 813 s of the old bench at tt. The time-out is raised to 70 minutes, 6.5 times the slowest run here.

## 5. Tried and not kept

The following cuts were weighed or run and not kept.

- The settle after each change of vctrl in the tuning run (40 ns) was cut to 20 ns in a scratch run of the tuning deck alone at tt with the new step control. It wrote 31430 time points against 34694, moved no band frequency by more than 0.04 % and the loop figures by at most 0.05 %, but took 268 CPU s against 267 s in the run beside it. The fitted bias poles at tt and ff_cold (132 and 170 MHz) leave a residual of about 1e-6 after 20 ns, but the poles at ss_hot were not measured here and Loop model (section 3) gives poles of 50 and 120 MHz, and a 50 MHz pole leaves 0.2 % after 20 ns. The settle was kept at 40 ns, and the constant is shared with the loop bench's search.
- A larger fixed step ceiling in the tuning run was not run. The fixed 25 ps already gave only 37 steps a period in band 0 at 1.25 V at tt and 30 at ff_cold.
- trtol 1.5 or 2 in the tuning run were not run. The truncation-error step scales as the square root of trtol, so they would give about 44 and 38 steps a period in the fastest band at ff_cold, below 50.
- The counting windows (1.8 to 3 periods of the band) and the 3 ns settle after each band change were left as they are. The settle was set in the note on the loop bench's ring settling after a band change, where a 1 ns settle read 0.4 % low, and the windows already hold only about two periods.
- The logic cases were left as they are. In the runs above the time of each case follows its lock from reset (1.3 to 2.6 s of wall time each), and the fixed waits in the cases (200 quiet cycles after a lock, 300 to 1000 cycles that check that a stopped sequence stays stopped, 100 cycles after a withheld edge) are checks, not waits that a poll could end. The 8.2 s of fixed_wrong_band at ff_cold is its poll running to its limit of 4000 cycles while the case fails. Sharing one lock from reset between the cases that start from it would need saving and restoring the Verilated model, and a model check that fails during the shared lock would then count against one case only.
- KLU was not tried in the pump, filter or noise runs. The noise runs must not use it.

## 6. Second cut

CI's last whole run, four runs at a time, gave the model bench 810, 528 and 792 CPU s at tt, ss_hot and ff_cold. The tuning run took 394, 283 and 496 s of that, the logic cases 136 to 138 s, the spur run 19 to 30 s and the jitter estimate at tt 150 s.

### 6.1 Causes

The model was evaluated twice in each 5 ps step, once with tick low to take in the inputs that the C++ side had set and once with tick high for the step itself. Verilator evaluates its input-combinational region on every eval, and nearly every real-number block lands in it, because t_now follows from the input h. So each step ran the whole combinational part of the model three times. A callgrind count of one case (`+case=split_mode` at tt) gave 3.90e9 instructions, of which the input region took 31 % even after the change below.

Of the 48 logic cases, 32 begin with the same lock from reset at N = 8 or 16, or with part of it: ready_n8 and ready_n16, the six cases that lock at N = 16 before their disturbance, and the 24 outage cases, which take over 45 to 500 cycles after the start, 40 cycles into the trim or at clk_ready. Each ran that start itself.

The tuning run settles 40 ns after each of its four later control level changes. The bias poles measured at the three corners are 99.5, 132 and 170 MHz (ss_hot, tt and ff_cold), so 40 ns is 25 or more time constants.

### 6.2 Changes

The changes below keep every corner, case, check, row and limit, the circuit and the ring's schedule other than the level settle.

| Change | Where | Effect on figures |
|---|---|---|
| Every model block steps on either edge of tick, and the harness toggles tick once a step, so a step is one eval. A changed rst_n is evaluated first, as before, because it reaches the logic's asynchronous resets. | model sources, model_harness | none (bit for bit) |
| The model is built with --savable, and the harness saves and restores its whole state in memory. The logic bench runs the lock from reset once for each ratio and keeps the state at each point where a case takes over. A case restores it, and the failed model checks and any stop of the shared run up to that point are replayed into the case. | model Makefile, model_harness, model_params, model_scenarios, logic_bench | none (bit for bit) |
| The tuning run settles 20 ns after each later control level change (TUNING_SETTLE), which leaves 5e-5 of a step at the ss_hot poles. The first level keeps its first count at 201 ns. | bench model, tuning_schedule | band table within 0.04 % |
| The tuning run and the kick run of the jitter estimate keep only the vectors they write. | tuning_deck, jitter.py | none (waveforms byte for byte) |

The model harness sets the thread's Verilator context back to its own before it restores or destroys a model. Verilator finds a scope's context through the thread's context, and with a shared run and a case alive in one thread the destroyed shared run's context was left there, which hung the first case's model at its destruction.

The model changes were checked with a build that also prints, for each case, a hash of its cycle errors and its final vctrl, freq and time. The old and the new model gave identical logs, apart from each case's wall time, for all 48 cases on two sets of parameter files at tt, ss_hot and ff_cold (0, 9 and 1 failures): those of earlier model bench runs and those of the old runs in section 6.3. The planted fault in the register block's ratio bound (tests/faults/logic_ratio_bound.patch) gave identical logs too at tt, with bad_ratio failing in both. The step, tuning and duty scenarios printed the same lines on the tt file, and tests/ passes. The shared starts cut the model's time steps in the logic run from 2.206e8 to 1.564e8 at tt, 2.244e8 to 1.587e8 at ss_hot and 2.227e8 to 1.618e8 at ff_cold (a build that counts them, on the old runs' parameter files), and one eval a step cut the instructions of a step by a third (3.90e9 to 2.62e9 for split_mode).

The level settle was tried first as scratch runs of the tuning deck at each corner, on the baseline runs' decks with only the settle changed. The table below gives the largest and mean move of the 80 band frequencies and the time points written.

| Corner | Largest move | Mean move | Time points, 40 ns | Time points, 20 ns |
|---|---|---|---|---|
| tt | 0.029 % | 0.005 % | 34693 | 31429 |
| ss_hot | 0.040 % | 0.007 % | 26815 | 24355 |
| ff_cold | 0.021 % | 0.004 % | 43893 | 39804 |

The bias poles did not move, because the step and its watch come before the first level. The moves have both signs within every level, so they are mostly the scatter of a different step sequence. The first band counted after a level change moved by at most 0.022 % at tt and ff_cold, but by 0.012 to 0.040 % and each time upward at ss_hot, where part of it may be left from the change.

### 6.3 Result

The runs below are `signoff sim signoff/argyle.toml model --corner C -j 1 --out DIR` on this host, schematic with the extracted ring. The old bench ran at tt from 18:31 UTC, at ff_cold from 18:56 and at ss_hot from 19:18, and the new one at tt and ff_cold side by side from 19:38 and at ss_hot from 19:49, with the host's load average between 5 and 7 throughout. The figures that a row reads, and those that moved most, are given in the following table.

| Figure | tt, before | tt, after | ss_hot, before | ss_hot, after | ff_cold, before | ff_cold, after |
|---|---|---|---|---|---|---|
| bandwidth_min_mhz | 2.20795 | 2.20709 | 1.5566 | 1.55674 | 2.57798 | 2.57558 |
| bandwidth_max_mhz | 2.56306 | 2.56351 | 2.0589 | 2.05851 | 2.90208 | 2.90278 |
| phase_margin_min_deg | 69.2351 | 69.2339 | 69.6079 | 69.6093 | 68.6975 | 68.6964 |
| fc_N8_mhz | 2.30996 | 2.31029 | 1.94905 | 1.94989 | 2.90208 | 2.90278 |
| fc_N9_mhz | 2.25485 | 2.25387 | 1.96597 | 1.96707 | 2.62928 | 2.62855 |
| fc_N10_mhz | 2.28572 | 2.28498 | 1.87475 | 1.87576 | 2.62946 | 2.62889 |
| fc_N11_mhz | 2.33219 | 2.33162 | 1.95741 | 1.95688 | 2.60056 | 2.60104 |
| fc_N12_mhz | 2.26414 | 2.26431 | 1.74728 | 1.74898 | 2.66788 | 2.66485 |
| fc_N13_mhz | 2.23433 | 2.23458 | 2.01408 | 2.01205 | 2.57798 | 2.57558 |
| fc_N14_mhz | 2.20795 | 2.20709 | 2.0589 | 2.05851 | 2.66762 | 2.66688 |
| fc_N15_mhz | 2.56306 | 2.56351 | 1.81133 | 1.80829 | 2.64032 | 2.64133 |
| fc_N16_mhz | 2.34272 | 2.34257 | 1.5566 | 1.55674 | 2.6477 | 2.64682 |
| pm_N8_deg | 69.8215 | 69.8209 | 69.9744 | 69.9718 | 68.6975 | 68.6964 |
| pm_N9_deg | 69.928 | 69.9298 | 69.9204 | 69.9169 | 69.0631 | 69.0638 |
| pm_N10_deg | 69.8694 | 69.8709 | 70.1999 | 70.197 | 69.0629 | 69.0635 |
| pm_N11_deg | 69.7762 | 69.7774 | 69.9478 | 69.9495 | 69.0917 | 69.0912 |
| pm_N12_deg | 69.9107 | 69.9103 | 70.5369 | 70.5329 | 69.0214 | 69.0248 |
| pm_N13_deg | 69.9654 | 69.965 | 69.7619 | 69.7687 | 69.1127 | 69.1148 |
| pm_N14_deg | 70.0117 | 70.0131 | 69.6079 | 69.6093 | 69.0217 | 69.0225 |
| pm_N15_deg | 69.2351 | 69.2339 | 70.3761 | 70.3841 | 69.0515 | 69.0504 |
| pm_N16_deg | 69.7543 | 69.7546 | 70.8925 | 70.8923 | 69.0436 | 69.0446 |
| lock_time_N8_us | 16.56 | 16.54 | 16.14 | 16.18 | 13.46 | 13.44 |
| lock_time_N9_us | 16.6 | 16.64 | 15.92 | 15.94 | 15.84 | 15.96 |
| lock_time_N10_us | 16.36 | 16.32 | 16.74 | 16.72 | 16.08 | 16.06 |
| lock_time_N11_us | 16.52 | 16.52 | 17.2 | 17.2 | 16.28 | 16.28 |
| lock_time_N12_us | 16.24 | 16.24 | 16.78 | 16.78 | 16.28 | 16.28 |
| lock_time_N13_us | 16.28 | 16.28 | 16.82 | 16.84 | 16.44 | 16.42 |
| lock_time_N14_us | 16.42 | 16.42 | 15.56 | 15.56 | 16.44 | 16.44 |
| lock_time_N15_us | 16.62 | 16.62 | 17 | 17.02 | 15.68 | 15.68 |
| lock_time_N16_us | 16.38 | 16.38 | 17.34 | 17.36 | 16 | 16.02 |
| lock_time_max_us | 16.62 | 16.64 | 17.34 | 17.36 | 16.44 | 16.44 |
| lock_report_max_cycles | 26 | 26 | 26 | 26 | 26 | 26 |
| lol_plus_cycles | 6 | 6 | 6 | 6 | 5 | 5 |
| lol_minus_cycles | 6 | 6 | 6 | 6 | 5 | 5 |
| lol_flag_max_cycles | 6 | 6 | 6 | 6 | 5 | 5 |
| ref_spur_dbc | -96.6679 | -96.6693 | -91.3122 | -91.314 | -96.7436 | -96.7458 |
| ripple_a1_uv | 2.27532 | 2.2751 | 6.02013 | 6.0183 | 1.85567 | 1.85584 |
| spur_static_offset_ps | -14.0475 | -14.0474 | -16.9808 | -16.987 | -9.42821 | -9.42775 |
| jitter_rms_ps | 9.98144 | 10.0288 |  |  |  |  |
| jitter_ring_ps | 2.39479 | 2.41487 |  |  |  |  |
| jitter_bias_ps | 9.34511 | 9.3906 |  |  |  |  |
| isf_vctrl_v | 0.797054 | 0.796996 |  |  |  |  |
| isf_rms | 0.573884 | 0.578054 |  |  |  |  |
| isf_dc | -0.0534683 | -0.0530374 |  |  |  |  |
| isf_fit_residual_fs | 6.79238 | 7.36421 |  |  |  |  |
| bias_gain_tail_mhz_per_v | 2482.94 | 2572.27 |  |  |  |  |
| bias_gain_header_mhz_per_v | -2457.55 | -2433.64 |  |  |  |  |
| logic_failures | 0 | 0 | 9 | 9 | 1 | 1 |
| logic_cases | 48 | 48 | 48 | 48 | 48 | 48 |
| bias_poles_hz_0 | 1.31625e+08 | 1.31625e+08 | 9.94849e+07 | 9.94849e+07 | 1.69654e+08 | 1.69654e+08 |
| bias_poles_hz_1 | 1.31627e+08 | 1.31627e+08 | 9.94899e+07 | 9.94899e+07 | 1.69655e+08 | 1.69655e+08 |
| model_kvco_diff_max_pct | 0.000662607 | 0.000516623 | 0.000751441 | 0.000777527 | 0.000540268 | 0.000536207 |
| tuning_settle_residual_pct | 1.46438e-11 | 0.000114963 | 3.59732e-08 | 0.00502189 | 0 | 1.22968e-06 |

The band table moved by at most 0.029 % at tt, 0.040 % at ss_hot and 0.022 % at ff_cold, as in the scratch runs, which wrote the same time points as the bench, and the bias poles not at all. The unity-gain frequencies moved by at most 0.044 % at tt, 0.17 % at ss_hot (N = 15) and 0.11 % at ff_cold (N = 12), and Kvco at the lock points by at most 0.18 %, because a spline's slope moves more than its values. The margins moved by less than 0.01 degrees. All 48 logic_case figures are equal before and after at every corner. The loss-of-lock and report cycles did not move, and the lock times moved by up to 0.76 % (N = 9 at ff_cold, 15.84 to 15.96 us), far less than the spread that section 4 gives for a table change of this size. tuning_settle_residual_pct reports the residual at the new settle (1.1e-4 % at tt).

The jitter estimate moved by 0.47 % (jitter_rms_ps 9.981 to 10.029 ps), its bias gains by 3.6 and 1.0 % and its ISF fit residual by 8 %. These follow the band table alone: the kick run's band and level come from the table (isf_vctrl_v 0.797054 to 0.796996 V), and bench/jitter.py alone with `--params` on the old run's parameter file and the new code gave a kick waveform byte for byte equal to the old run's and every jitter figure equal to the old run's to the sixth digit. Section 4 gives the same spread of these figures for a table change and for the solver.

The CPU seconds of each run are given below. The host's load moved runs that did not change by up to half between the two sets (the divider run at ff_cold and the jitter edge run at tt), so the time points and model steps above are the firmer measure.

| Run | tt, before | tt, after | ss_hot, before | ss_hot, after | ff_cold, before | ff_cold, after |
|---|---:|---:|---:|---:|---:|---:|
| cpu_tuning_s | 385 | 311 | 310 | 253 | 613 | 438 |
| cpu_logic_s | 152 | 65 | 103 | 79 | 158 | 58 |
| cpu_spur_s | 20 | 20 | 22 | 23 | 33 | 22 |
| cpu_pump_s | 11 | 14 | 13 | 14 | 23 | 20 |
| cpu_filter_s | 3 | 3 | 3 | 3 | 3 | 3 |
| cpu_detector_s | 33 | 41 | 40 | 38 | 53 | 41 |
| cpu_miss_s | 15 | 15 | 18 | 19 | 31 | 29 |
| cpu_divider_s | 10 | 13 | 10 | 14 | 15 | 8 |
| cpu_output_s | 18 | 17 | 13 | 15 | 18 | 13 |
| cpu_jitter_settle_s | 34 | 46 |  |  |  |  |
| cpu_jitter_isf_s | 81 | 55 |  |  |  |  |
| cpu_jitter_edges_s | 40 | 22 |  |  |  |  |
| cpu_jitter_ring_noise_s | 4 | 3 |  |  |  |  |
| cpu_jitter_loop_noise_s | 8 | 8 |  |  |  |  |
| cpu_s | 833 | 646 | 535 | 460 | 952 | 638 |

The bench took 646 CPU s at tt against 833 s, 460 s at ss_hot against 535 s and 638 s at ff_cold against 952 s. The old run at ff_cold met the heaviest load, and its unchanged spur run took 33 s against 22 s. By the measures that do not depend on the load, the tuning run writes 9.2 to 9.4 % fewer time points at every corner, and the logic run does about half the model's work before (27 to 29 % fewer steps, each with a third fewer instructions). On the tallies of CI's last whole run that comes to about 109 s at tt (13 %), 97 s at ss_hot (18 %) and 117 s at ff_cold (15 %), short of a cut of 30 %. The rest of the bench's time is the tuning run's schedule of counts, band settles and the 201 ns before the first count, the block measurements and, at tt, the jitter estimate. Section 6.4 gives what was tried in them.

The slowest run here took 646 CPU s. Six times that is 65 minutes, within the bench's time-out of 85 minutes, which is left as it is.

### 6.4 Tried and not kept

- Device bypass in the tuning run (`option bypass=1`) cut the load time of a 60 ns scratch run by about a quarter but moved the ring's frequency by 1.2 %.
- A larger transient iteration limit (itl4 = 20 and 50) left the 60 ns scratch run's iterations and rejected points exactly as they were, so the rejected points (28 %) come from the truncation error and not from Newton failures.
- A step ceiling of 200 or 500 ps in the spur run, in place of 50 ps, took 2241 and 1802 iterations against 4737, but read ref_spur_dbc at -82.8 and -76.4 dBc against -96.7 dBc at tt. The spur is the small remainder of the pump's charge balance, and the coarser current waveform does not hold it.
- trtol set at a pause of the tuning run (`stop when`, `option trtol=7`, `resume`) did not change the step after the resume, so the settling parts of the run cannot take a coarser step inside one transient.
- -O3 for the model's C++ took 2.3 % fewer instructions than -O2 (callgrind, split_mode) and was left out.
- The model's input-combinational region still runs once a step. Only a model whose real-number blocks read no top-level input could drop it, and the bypass codes, the ring scale and the reference controls are all read combinationally inside the step.
- The jitter estimate's settling run was not started from the tuning run's end. It would move the ISF figures, and the tuning run would have to write every node's last value.
