# Oscillator benches: run time

## 1. Failure

In CI's last whole run the ring, ring_drift, modechk and bias_step benches took about 21.5 CPU minutes for their three corners, while the CI budget in section 7 (Verification) of the argyle-loop architecture gives the first three about 10.5 minutes on this host. The ring bench alone took 176 s at tt in the runs of section 3.

## 2. Cause

The benches spend their time evaluating the kit's transistor models, 1228 circuit equations in the ring, drift and bias-step benches. A time point costs close to five Newton iterations, and more than a quarter of all time points are rejected by the truncation test (in the ring bench at tt, 217796 iterations over 31653 accepted and 12356 rejected points). The step count follows the truncation error, not the step limit. A run of the ring bench with a 200 ps step limit in place of 100 ps took 135411 iterations against 134622. In a 60 ns run of the bias-step circuit, a Newton limit of 40 in place of 10 gave the same iterations, and the KLU solver gave no shorter run.

The time therefore goes with the number of ring periods simulated. The ring bench counted eight periods of every band at every control level after a two-period settle, which is about 560 of its 625 periods. The drift bench counted eight periods after each supply step, and the mode check ran its stand-in rings for about 40 periods.

## 3. Fix

The ring bench counts four periods of ph0 after a one-period settle at each band, and the drift bench counts four periods at each supply. The edges are interpolated from time points about a fortieth of a period apart, so four periods resolve the frequency far better than the 0.3 % the datasheet figures need. The 200 ns before the first count, the 20 ns after each vctrl or supply step and the creep count are unchanged. The mode check runs each stand-in ring for 1000 times its step instead of 2000, about 20 periods at tt. The ring starts in its primary order from the initial state and has settled by mid-run, where its frequency is counted.

Two further cuts were tried and dropped. Holding band 15 until 140 ns in the bias-step bench raised the creep from 2.4e12 to 1.4e13 Hz/s and moved lag_deg from 2.45 to 2.10 degrees at tt, because the band plates restart their slow settling at the switch. A supply settle of 10 ns in the drift bench moved the 125 C, 1.71 V point by 0.15 % at tt, which shows that the bias is still moving at that time.

The table below gives the CPU time of each run before and after the change (schematic, `signoff sim` at each corner, old and new decks run side by side on the same shared host) and the Newton iterations that ngspice reports for the run. The modechk runs at ss_hot and ff_cold were taken without the iteration count. The bias-step bench is unchanged and took 57, 39 and 75 s at tt, ss_hot and ff_cold.

| Bench | Corner | CPU before (s) | CPU after (s) | Iterations before | Iterations after |
|---|---|---|---|---|---|
| ring | tt | 176.2 | 117.5 | 217796 | 134622 |
| ring | ss_hot | 148.2 | 95.5 | 193502 | 117129 |
| ring | ff_cold | 220.3 | 138.8 | 259911 | 165670 |
| ring_drift | tt | 113.6 | 101.6 | 166878 | 150965 |
| ring_drift | ss_hot | 103.4 | 91.3 | 142568 | 126958 |
| ring_drift | ff_cold | 137.4 | 128.9 | 195023 | 180047 |
| modechk | tt | 77.9 | 39.2 | 28878 | 14564 |
| modechk | ss_hot | 79.5 | 36.6 | | |
| modechk | ff_cold | 131.7 | 68.6 | | |

The three corners of ring, ring_drift and modechk now take about 13.6 CPU minutes against 19.8 before, which is still above the budget of 10.5. The drift bench is held by the 200 ns start that every temperature needs and by the 20 ns settles after the supply steps.

Every figure of the three changed benches stayed within 0.3 % for frequencies, 1 % for gains, 0.3 percentage points for reach, overlap and step, and 0.2 for drift_max_pct at tt, ss_hot and ff_cold, and the order errors stayed at zero. The largest moves were 0.14 % in a band frequency (f_mid_b0_mhz at ss_hot), 0.17 % in a stand-in ring frequency (f_fast_mhz at ff_cold), 0.25 % in a gain (kvco_b0_mhz_per_v at ss_hot) and 0.049 in drift_max_pct (ss_hot).
