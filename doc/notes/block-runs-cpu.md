# Block runs CPU time

## 1. Failure

The model and loop benches both measure the blocks at every corner before they build the model's parameter file: the pump currents of all 32 codes, the filter, the detector's reset pulse, window and receiver delay, the missing-edge delays, the divider's delay and fb_mid fall, and the output duty, trim steps and chopper offsets. These runs took about 90 CPU s a corner in each bench, of which the detector took 30 to 55 s and the pump, missing-edge, divider and output runs 10 to 30 s each.

## 2. Causes

Every pump code's operating point fails its direct Newton attempt after the full 100 iterations and then converges by dynamic gmin stepping, about 300 iterations more. The 32 codes took 13,241 iterations at tt.

The missing-edge run lasts 64 ns, three reference periods and 4 ns, while the circuit switches only near the edges. 85 % of its time points were set by the 40 ps step limit in the stretches between.

## 3. Fixes

The pump run sets `noopiter`, so that each code goes straight to gmin stepping. The currents came out equal to the last printed digit at tt, ss_hot and ff_cold.

The missing-edge run lifts its step limit where nothing switches. It holds the 40 ps limit from 50 ps before each ramp of the reference, fb and fb_mid sources to 2.5 ns after each rising ramp and 0.6 ns after each falling one, and between these windows `set nostepsizelimit` leaves the step to the truncation error, up to a fiftieth of the run. ngspice takes the limit afresh on every `resume`, as it does in the start-up bench, and the source ramps are breakpoints, so a lifted step never runs into the next window.

The detector, divider and output runs are unchanged. Each way of cutting them that was tried moved a figure or failed at a corner, as listed below. The CPU figures in the table come from single runs on the loaded machine and are given only as a guide.

| Tried | Iterations or CPU | Moved |
|---|---|---|
| Detector, step limit lifted between windows around the edges | 7 % fewer iterations | t_refrx by -0.35 ps |
| Detector, step limit 80 ps in place of 40 ps | 13 % fewer iterations | t_refrx by -2.5 ps, t_window_early by +1.7 ps |
| Detector, step limit lifted throughout | 40 % less CPU | t_rst and t_window_early by -0.8 ps |
| Detector, cycle of 2.5 ns in place of 4 ns | 19 % fewer iterations | t_rst by -0.43 ps, t_refrx by -0.30 ps, not run at ss_hot or ff_cold |
| Output, step limit lifted throughout | 47 % less CPU | duty_untrimmed by +0.09 points, trim_step by -0.014 points, dcd_offset by -0.09 points |
| Missing-edge run, step limit lifted throughout | 54 % less CPU | t_miss by +60 ps |
| Divider run, step limit lifted throughout | 45 % less CPU | t_mid_delay by +3.7 ps |
| Divider run, 16 clock edges in place of 22 | 27 % fewer iterations | no second fb edge at ff_cold, where the first comes at clock edge 13 |
| Pump, static gmin stepping (`gminsteps` 5 or 6) | 70 to 76 % fewer iterations at tt | fell back to source stepping at ss_hot or ff_cold, with more iterations than before there and currents moved by up to 2.4e-5 of their value |

The output duty shows why it is so sensitive: at a 25 ps step limit the duty of the 800 MHz chains alternates between 50.29 % and 50.21 % from one period to the next, so a changed step sequence moves the mean of five periods by several hundredths of a point.

## 4. Results

The block runs were driven outside the benches, from a script that calls the measure functions of the old and the new bench file with a Runner built on the header and cells of a `signoff sim signoff/argyle.toml model --corner tt -j 1` run folder (schematic). The ss_hot and ff_cold headers came from earlier model run folders, with the same cells. Every parameter came out as before at all three corners: the 64 pump currents, the filter, the detector and divider figures and the output figures to the last digit, and t_miss and t_miss_dn within 0.001 ps.

The next table gives the Newton iterations of the two changed runs, from copies of each run's deck with an `rusage` line, which do not depend on the load.

| Corner | Pump, old / new | Missing edge, old / new | Missing edge, operating point alone |
|---|---|---|---|
| tt | 13,241 / 10,009 | 6,263 / 3,204 | 83 |
| ss_hot | 10,210 / 6,978 | 8,951 / 5,885 | 2,905 |
| ff_cold | 18,667 / 15,435 | 18,249 / 15,189 | 11,418 |

The table below gives the CPU time of the block runs in single runs of the old and new files, close together on the loaded machine. The detector, divider and output rows did not change, and their spread between runs (36.6 s and 45.9 s for the same detector deck at tt) is as large as the cut.

| Corner | Pump old / new (s) | Missing edge old / new (s) | All block runs old / new (s) |
|---|---|---|---|
| tt | 18.8 / 13.7 | 15.0 / 9.0 | 100.1 / 99.8 |
| ss_hot | 14.4 / 10.5 | 16.2 / 13.3 | 97.8 / 90.0 |
| ff_cold | 23.1 / 18.9 | 29.5 / 25.1 | 139.3 / 139.6 |

The cut falls short of a third of the block runs. It removes about 3,200 pump iterations at every corner and about half of the missing-edge transient, which together is roughly 10 % of the block runs' iterations. The detector run, the largest, keeps its cost. At ss_hot and ff_cold the operating points before the missing-edge and detector transients end in gmin stepping, which at ff_cold takes 11,418 of the missing-edge run's 18,249 iterations. These operating points set the initial state of the detector's flip-flops, so a faster route to them must be shown to reach the same state before it can be used.
