# Oscillator benches: second CPU cut

## 1. Failure

In CI's last whole run the ring bench took 15.8 CPU minutes over its three corners, ring_drift 14.3, bias_step 5.7 and modechk 4.3, and CI's CPU tally was over its budget on this host. The slowest runs (6.2, 5.4, 2.6 and 1.9 minutes, all at ff_cold) called for time-outs of 38, 33, 16 and 12 minutes at six times their CPU time, against the 25, 20, 10 and 12 minutes that signoff/argyle.toml gave them.

## 2. Where the time goes

The decks spend their time on ring periods, each at about 46 time steps. Before this change the ring bench at tt settled the bias for 200 ns at band 15 and 0.45 V (48 periods at 240 MHz), settled again for 20 ns before the first sweep although vctrl does not move there, and then spent about 5.7 periods on each of its 47 four-period counts (one period of settling, half a period on average to the next rising edge of ph0, four counted periods and a margin of 0.2). The drift bench spends most of each temperature on the 180 ns at band 15, the 20 ns at band 3 before the first count and the three 20 ns settles after the supply steps, which the note Oscillator benches: run time (section 3) showed to be needed. The mode check ran each stand-in ring for 1000 steps, about 20 periods at tt, and read the order checks at the end, although its frequency is counted over two periods from step 500 and the checks hold a constant value once the ring runs. The bias-step bench needs its 201 ns before the step and 45 ns after it for its two line fits.

The step limits are not finer than the measurement needs. In the ring, drift and bias-step decks the 100 ps limit does not bind, because the truncation control at trtol=2 holds about 46 steps a period at every band. The mode check's step limit (12 and 60 ps) gives about 50 steps a period of its stand-in rings at tt and was kept.

## 3. Changes

The ring bench counts two periods of ph0 instead of four, from the first crossing of ph0 after the settling period in either direction to the same crossing two periods on. Band 3 at 0.85 V is still counted over 16 periods at mid-sweep and again at the end for the creep. The first sweep starts at the settled point (band 15, 0.45 V) and settles for one period only, so its first count starts at about 205 ns instead of 221 ns. Every count, plate read and mode read still lies more than 200 ns after release, and each counted window still holds the plate swing of two whole periods and at least one clock edge of the mode check after half a period.

The mode check stops each stand-in ring 3.6 periods after step 500, by the period read from the two rising edges after step 250, instead of at step 1000. The frequency is still counted over two periods from step 500, and the order checks are read two steps before the stop, about 13 periods after the start at tt. The step limits and the initial state are unchanged. The stop at step 500 is a breakpoint of the transient, which cuts the step there once, so the counted frequencies move by up to 0.08 %.

The drift and bias-step decks are unchanged (section 5).

## 4. Results

The tables below compare the old and new decks at tt and ff_cold on the extracted ring, `signoff sim` with one other run beside each (the old decks as copies under their own bench names). The old ring runs ran beside each other at a load average near 11 and the new ones beside each other at about half that, so the CPU times of this first pair overstate the saving. A second pair at each corner, old and new side by side, is given at the end of this section. Over the 16 bands at either corner, the band frequencies (f_lo, f_mid and f_hi) moved by 0.14 % at most (f_mid_b7_mhz at ff_cold, 616.47 against 615.59 MHz), and kvco and kvco_over_f by 0.33 % at most (kvco_over_f_b7 at ff_cold, 0.8426 against 0.8454). The summary figures of the ring bench are given below.

| Figure | tt, old | tt, new | ff_cold, old | ff_cold, new |
|---|---|---|---|---|
| f_low_mhz | 240.305 | 240.312 | 306.368 | 306.368 |
| f_high_mhz | 1092.99 | 1093.55 | 1350.21 | 1351.90 |
| overlap_min_pct | 86.160 | 86.209 | 89.383 | 89.416 |
| reach_min_pct | 26.348 | 26.338 | 27.918 | 27.904 |
| step_max_pct | 10.426 | 10.436 | 9.312 | 9.307 |
| power_band | 0 | 0 | 3 | 3 |
| power_mw | 4.5511 | 4.5532 | 5.9575 | 5.9581 |
| f_b3_late_mhz | 642.302 | 642.310 | 781.487 | 781.441 |
| creep_pct | 0.00642 | 0.00642 | 0.02149 | 0.00098 |
| creep_hz_per_s | 1.73e11 | 2.28e11 | 8.62e11 | 4.98e10 |
| mode_ok_min_v | 1.79989 | 1.79989 | 1.88989 | 1.88989 |
| mode_steps_ok | 1 | 1 | 1 | 1 |
| plate_min_v | -0.11098 | -0.11091 | -0.08569 | -0.08550 |
| plate_max_v | 1.78996 | 1.78994 | 1.87720 | 1.87723 |
| CPU (s) | 303.4 | 151.1 | 415.7 | 179.7 |

The creep is the difference of two counts of band 3 at 0.85 V that agree within 0.03 %. At ff_cold the mid-sweep count rose by 0.015 % and the late count fell by 0.006 %, so the difference fell from 0.021 to 0.001 %. The rate also moved because the shorter sweep brings the two counts closer in time. These two figures gate nothing and stay far below the drift that the reach must hold.

The mode check's figures are given in the following table.

| Figure | tt, old | tt, new | ff_cold, old | ff_cold, new |
|---|---|---|---|---|
| f_fast_mhz | 1673.33 | 1673.47 | 2048.57 | 2046.85 |
| order_errors_fast | 0 | 0 | 0 | 0 |
| f_slow_mhz | 298.651 | 298.727 | 367.468 | 367.671 |
| order_errors_slow | 0 | 0 | 0 | 0 |
| CPU (s) | 55.6 | 38.6 | 83.5 | 59.1 |

Every mode-check output read at the end of the new runs lay within 25 uV of its rail (0 V for the split, reversed and third-harmonic orders, vdd for the primary), as in the old runs.

The second pair of ring runs gave every figure of both decks equal to the first pair's to the last printed digit. Its CPU times are given in the following table with the load average at its start. The old deck took 415.7 s and 188.4 s at ff_cold in the two pairs, half an hour apart, so only runs side by side can be compared.

| Corner | Load average | CPU old (s) | CPU new (s) | New over old |
|---|---|---|---|---|
| tt | 4.7 | 217.6 | 168.1 | 0.77 |
| ff_cold | 2.9 | 188.4 | 143.0 | 0.76 |

Both decks were also run side by side at ss_hot. The ring bench's band frequencies moved by 0.16 % at most and its gains by 0.23 %, f_low_mhz from 189.970 to 189.959, f_high_mhz from 887.902 to 888.021, overlap_min_pct from 82.723 to 82.717, reach_min_pct from 25.147 to 25.109 and step_max_pct from 11.298 to 11.237, and mode_steps_ok stayed 1. It took 109.3 s against 140.8 s (0.78). The mode check read no order error in either run, f_fast_mhz moved from 1286.27 to 1285.81 and f_slow_mhz from 232.022 to 232.027, and it took 30.8 s against 39.5 s (0.78).

The unchanged bias-step deck took 84.7 s at tt (lag_deg 1.5568) and 94.5 s at ff_cold (lag_deg 1.3229). The drift deck took 162.8 s at tt and 211.7 s at ff_cold (drift_max_pct 4.4380 and 7.5475).

## 5. Tried and not kept

A first form of the ring cut counted three periods a point. Its figures moved by 0.16 % at most (kvco_b3_mhz_per_v at ff_cold), step_max_pct by 0.03 points, and it took 243.7 s at tt and 260.9 s at ff_cold in runs beside the old deck's. Two periods held the figures about as closely and were kept.

The drift bench was given the same three-period count from the first crossing. At tt it saved 4 % of the CPU time (155.5 s against 162.8 s), but drift_temp_pct moved from 3.177 to 3.138, drift_max_pct from 4.438 to 4.393 (1.0 %), and the creep tripled (0.0128 to 0.0385 %), because a window that ends earlier sees more of the settling after each supply step. A second form kept the four counted periods from the rising edge and only stopped each count at its last edge, as the ring bench does, instead of at 5.5 times the last period read (8.25 periods for the first count). At ff_cold it took 223.2 s against 211.7 s, moved the frequencies by up to 0.02 % and drift_vdd_pct by 0.7 % (1.506 to 1.495). Each extra stop is a breakpoint of the transient, which costs steps and perturbs the ring, and the drift figures are differences of frequencies 1 to 6 % apart, so a perturbation of 0.01 % in a frequency shows in them. Both forms were dropped.

The KLU solver in the mode check gave the same figures within 0.02 % and took 42.4 s at tt against 38.6 s without it, and was not kept.

No cut was found for the bias-step bench. Its lines need the edges from 35 ns before the step to 45 ns after it, the step comes 201 ns after release as its rows state, and holding band 15 through the settle was dropped before (Oscillator benches: run time, section 3). Its line before the step starts 166 ns after release, earlier than the 200 ns that Known traps on this machine (Design facts, 7) asks of a count. A later step would lengthen the run and move the rows' figures, and it was left as it is.

The creep counts at the end of the ring and drift benches (band 3 at 0.85 V, and 1.80 V at each temperature) repeat a setting whose figures no row reads. By their share of the simulated periods they cost about an eighth of each bench, but they are the check that the counts are taken on a settled ring, and they were kept.

## 6. Time-outs

Each time-out is at least six times the slowest CPU time of its bench in CI's last whole run, scaled for a changed deck by the larger of its new-over-old ratios in the runs side by side. The ring's 6.2 minutes come to 4.8 at 0.78, which calls for 29 minutes, and its time-out is 30. The mode check's 1.9 minutes come to 1.5 at 0.78 and call for 9 minutes, and its time-out stays at 12. The drift bench (5.4 minutes) gets 33 minutes and the bias-step bench (2.6 minutes) 16. The slowest runs here of the decks as they now stand took 3.0 CPU minutes (ring), 3.5 (ring_drift), 1.6 (bias_step) and 1.0 (modechk), all at ff_cold, well under a sixth of these time-outs.
