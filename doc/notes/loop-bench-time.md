# Loop bench: run time

## 1. Design

The loop bench measures the blocks that the closed loop at N = 16 needs, runs the behavioural settling run, and then runs ten reference cycles of the whole core. Before the changes below it took 950 CPU s at tt (loop bench at tt, schematic), with about 210 s for the block measurements (160 s of them for 16 bands at five control levels), 189 s for 100 cycles of the settling run and about 550 s for the three runs of the core. The bench now measures only what the loop uses, stops the settling run once it has settled, and shortens the core's pump-off runs. It now runs the core once (section 4), and the last column gives the cost of each part from the bench's own cpu_NAME_s figures.

The parts and their cost at tt are given in the following table, in seconds from the file times of the run folders, with the CPU total from the bench's cpu_s (loop bench at tt before and after, schematic, on a shared host). The run after still ended its first pump-off run at 35 ns, and counting it to 45 ns (section 4) adds about 15 s.

| Part | Before (s) | After (s) | One core run, CI's whole run (CPU s) |
|---|---|---|---|
| Tuning (sweep before, search run after) | 159 | 68 | 76 |
| Pump, filter, detector, divider, output | 55 | 50 | 52 |
| Settling run | 189 | 73 | 107 |
| Two pump-off runs of the core | 162 | 107 | none |
| Closed run of the core | 391 | 326 | 294, with its pump-off start |
| Whole bench, CPU | 950 | 623 | 532 |

## 2. Search run

The loop bench tunes the ring in one run in which ngspice emulates the band search itself. The run pauses at the end of each count (`stop when`, then `resume`), counts ph0, and sets the next band and control level with `alter` before it resumes. It counts band 8 and the bands that the four search steps visit at the preset level, and then the kept band at the five control levels. The bias step at band 8 comes first, as in the model bench's sweep, and the first count is taken 200 ns after release.

Afterwards every window is counted again from all nine taps and the search emulation is run on those figures. The bench fails when that search needs a band the run did not count or keeps another band. Only the kept band's table is written to the parameter file, together with every other name of the interface (all 32 pump codes and the output path, because the model reads them at start). The model bench still sweeps all 16 bands.

The kept band's curve is counted 40 ns or more after its band switch, so its plates have settled, and it reads up to 0.22 % above the sweep (band 3 at 1.05 V, 976.5 MHz against 974.4 MHz at tt). The lock point moves from 0.8059 V to 0.8050 V and the gain from 745.6 to 743.7 MHz/V.

## 3. Settling run

The settling run pauses every four reference cycles, counts the cycles in a row whose feedback edge lies within 100 ps of the reference edge, and ends once 16 cycles in a row have been counted, or at 120 cycles. The bench then takes its verdict from the waveform as before and fails when the run stopped early but the verdict is not locked. The check is made every four cycles to keep the pauses few, so the run can end up to three cycles after the 16th.

At tt the loop settles within 100 ps after 0.46 us, as before, and the run ends at cycle 40 instead of 100. The last cycle of the shorter run still carries the slow tail of the filter zero, so settle_final_ps reads -70.1 ps against -27.7 ps at cycle 100, while the final error fitted to the whole response moves only from -27.1 to -29.9 ps.

## 4. Core run

The bias of the core's ring settles within about 25 ns of release. The divider starts from an arbitrary count at the operating point, so two runs of the core at different vctrl do not share it (fb at 9.6, 29.6 and 49.5 ns in one and 24.6 and 44.5 ns in the other, tt). The bench therefore first took three runs of the core: a pump-off run of 45 ns that counted the ring and moved vctrl by the measured gain, a second pump-off run of 35 ns at the new vctrl that found the feedback edges, and the closed run, which repeated the second from release.

The core now runs once. It is released with the pump off, and ngspice pauses 40 ns after release (`stop when`). The control script counts the divider's input clock from 25 ns to the pause and finds the last feedback edge. It sets the reference period to N times the counted ring period, so that the run starts in frequency lock at the settling run's vctrl instead of moving vctrl, and places the first reference edge 300 ps after the next feedback edge at the detector. A clearing reference edge 0.5 ns after the pause, or 1 ns after the feedback edge before the first one, ends the dn pulse that the pump-off stretch left, and the pump is enabled 2 ns before the first reference edge. Both sources are written with `alter`, and the run resumes for the ten reference cycles. The reference then runs up to 0.12 % off 50 MHz (19.964 ns at tt, 19.997 ns at ss_hot and 20.023 ns at ff_cold).

The first version of the single run kept 4.5 ns between the pause and the next feedback edge and otherwise took the edge after it, but it placed the clearing edge after the pause only. At ff_cold the next feedback edge came 4.3 ns after the pause, the skipped edge raised dn with no reference behind it, and the pump drew that dn pulse at pump-on. The error jumped from -313 to +281 ps in one cycle and step_error_pct read 123.7 % (loop bench at ff_cold, schematic). The clearing edge now follows the last feedback edge before the first reference edge, and the run skips an edge only when fewer than 3.5 ns remain.

The simulated time of the core falls from about 315 ns in three runs to about 245 ns in one, or 265 ns where an edge is skipped.

## 5. Results

The figures of the loop bench are given in the following table (schematic). The first column is the bench with three runs of the core at tt (`signoff sim signoff/argyle.toml loop --corner tt` on a host loaded with up to nine runs), the last three are the single run from CI's whole run on a clean clone, where the host ran eight benches at a time.

| Figure | tt, three core runs | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| band, pump code | 3, 6 | 3, 6 | 2, 7 | 6, 6 |
| vctrl_lock_v | 0.8050 | 0.8050 | 0.8650 | 0.9085 |
| kvco_mhz_per_v | 743.7 | 743.7 | 599.8 | 776.7 |
| settle_cycles | 40 | 40 | 56 | 36 |
| settle_us | 0.46 | 0.46 | 0.74 | 0.40 |
| settle_final_ps | -70.1 | -70.1 | -64.6 | -41.8 |
| tran_ref_period_ns | 20 | 19.959 | 19.994 | 20.018 |
| tran_first_ps | -309.0 | -306.2 | -312.7 | -300.4 |
| tran_last_ps | -77.9 | -74.2 | -175.4 | -9.0 |
| tran_fitted_final_ps | -83.5 | -77.9 | -168.2 | -28.6 |
| step_error_pct | 6.7 | 6.9 | 10.6 | 5.8 |
| power_mw | 4.93 | 4.94 | 4.31 | 6.24 |
| locked | 1 | 1 | 1 | 1 |
| cpu_s | 725 | 532 | 557 | 663 |
| of which the core | about 378 | 294 | 280 | 365 |

## 6. Offset of the core at ss_hot

At ss_hot the core's errors settle near -180 ps, while the behavioural loop settles near -45 ps (tran_fitted_final_ps = -178.4 against settle_fitted_final_ps = -45.1 in the single-run form, loop bench at ss_hot, schematic). The search for the cause has narrowed it without finding it:

- The detector and pump alone do not carry it. The pfdcp deck run at code 7, the code the table gives band 2, at ss_hot without mismatch gives a static error of -55.1 ps at worst over the control window (`bench/pfdcp.sp` with both codes set to 7, schematic).
- Nothing leaks from vctrl in the core while the pump is off. Over the 57 ns before pump-on of the ss_hot run, vctrl holds 864.934 mV to within 2 uV.
- The frequency reference matches the ring. The reference period is the counted ring period times N, so the run starts in frequency lock.
- The ring's creep is too slow to explain it. Over cycles 5 to 11 the loop moves vctrl, sampled 1 ns before each reference edge, by -738 V/s, which takes about 0.02 uA through C1 and a static error near 25 ps at 16.3 uA.

About 100 ps is still untraced. The core's own feedback edge, which comes from the transistor divider, and the coupling of the running ring and divider into the detector are the parts left to examine.

With the drawn ring in the loop and the reworked bias, CI's whole run gave fitted final errors of -27.1, -31.5 and -14.7 ps at tt, ss_hot and ff_cold for the transistor run (extracted ring). The offset of about -170 ps at ss_hot did not appear again, and its cause was not traced.

## 7. Cuts tried in the loop bench, none kept

The cuts below were tried against the loop bench at tt and ff_cold (`signoff sim signoff/argyle.toml loop`, extracted ring, on a host loaded with up to ten runs). Before them the bench took 828 CPU s at tt (search 161, settling run 133, core 421) and 1158 s at ff_cold (search 201, settling run 160, core 622). The loads made CPU figures of the same deck differ by up to a factor of two, so time points are compared as well.

- The curve's four later levels, which change vctrl on the kept band without a band switch, settled for 20 ns instead of 40 ns. The bias residual at 20 ns is 1e-4 % at tt, 5e-3 % at ss_hot and 1e-6 % at ff_cold. The search run fell from 18863 to 15663 time points at tt (simulated 389 ns against 469 ns). The four points moved by 8 to 71 ppm at tt (up to 0.063 MHz) and by up to 19 ppm at ff_cold, vctrl_lock_v by -57 uV at tt and -6 uV at ff_cold. The settling run and core run moved as much as any other change would move them: at tt tran_last_ps went from -14.9 to -8.8, tran_fitted_final_ps from -31.3 to -25.2, tran_ref_period_ns from 20.0197 to 20.0181, power_mw from 6.711 to 6.710 and step_error_pct from 5.13 to 5.11. At ff_cold vctrl_settled_v moved from 0.873336 to 0.873353 V, and the core's operating point then failed (section 8). Not kept.
- The search run without the step limit (`set nostepsizelimit`, the limit given as the tran step) up to 15 ns before the bias step, the first count and each level's count. The steps there grew to about 92 ps and the run fell to 11766 time points at tt, but the bias poles moved by 1.5 % (132.49 to 134.46 MHz), the curve's 0.45 V point by -264 ppm and the search's counts by up to 23 ppm. Not kept.
- The core run without the step limit up to 15 ns after release. The run fell from 10207 to 9887 time points, the counted ring period moved by -24 ppm and the ten errors by up to 3 ps. Not kept.
- The settling run at a step limit of 200 ps and 500 ps instead of 100 ps. The first error moved by up to 18 ps and later ones by up to 15 ps, settle_cycles went from 36 to 40 at 200 ps and settle_final_ps from -61.4 to -51.5 and -52.7 ps, so the run's errors are not converged in the step and step_error_pct would move with it. Not kept.

## 8. Operating point of the core at ff_cold

At ff_cold the whole core's operating point fails dynamic gmin stepping, true gmin stepping and source stepping at every vctrl tried, and only ngspice's transient operating point (its last fallback) finds it. That fallback succeeded at vctrl = 0.873336 V (the bench's own value before section 7) and 0.873360 V and failed at 0.873345 V and 0.873353 V with `Transient op failed, timestep too small` at node xcore.xobuf.xmsa4's drain (the core deck with a 0.2 ns run, ff_cold, extracted ring). The loop bench at ff_cold therefore passes or stops on the last digits of the settled vctrl, and any change upstream of the core run, in the search, the settling run or the blocks, can stop it. The 0.2 ns deck alone took 56 to 76 CPU s at ff_cold, most of it in the operating point. A start that converges, for example a nodeset of the output path's internal nodes, would make the bench robust at ff_cold and save most of that time, but it moves the core run's start and was not tried here.

## 9. Operating point, curve settle and solver bypass

The cuts below were tried against the loop bench at tt and ff_cold (`signoff sim signoff/argyle.toml loop --corner C -j 1`, extracted ring), with two loop runs and other benches sharing the host. The bench before them took the CPU seconds in the following table, from its cpu_NAME_s figures, with the accepted time points taken from the runs' waveform files.

| Part | tt (CPU s) | tt time points | ff_cold (CPU s) | ff_cold time points |
|---|---|---|---|---|
| Search run | 183.9 | 18863 | 212.1 | 18992 |
| Settling run | 104.0 | 7821 | 136.7 | 8272 |
| Core run | 548.1 | 10202 | 757.5 | 10616 |
| Block measurements | 99.3 | | 123.7 | |
| Whole bench | 938.9 | | 1234.0 | |

The block decks are unchanged between runs, and they took 8 to 11 % more CPU in the second pair of runs than in the first, so the host's speed moved by as much as some of the cuts. Iterations and time points from ngspice's `rusage all` are therefore given beside the CPU. Every run takes four to six Newton iterations for each time point that ngspice tries, accepted or rejected (4.6 in the search run, 3.9 at tt and 5.3 at ff_cold in the settling run, 5.1 at tt and 6.5 at ff_cold in the core run), and the core costs about 7 ms an iteration.

The core's operating point was measured alone with the core deck cut to a 0.2 ns run. Its cost with each start is given in the following table (total iterations of the deck, about 40 of them in the transient, and ngspice's analysis time). The ss_hot deck is the tt deck with the ss_hot models, 1.71 V and vctrl = 0.865 V.

| Start | tt | ss_hot | ff_cold |
|---|---|---|---|
| ngspice's sequence (bench) | 2296, 23.7 s, true gmin stepping | 3541, 38.2 s, true gmin stepping | 8170, 126.1 s, transient start |
| Transient start alone (`optran 0 0 0 100n 10u 0`) | 971, 10.6 s | 1019, 10.0 s | 1289, 16.4 s |
| Source stepping skipped (`optran 1 1 0 100n 10u 0`) | | | 6053, 58.0 s, transient start |

- The transient start alone closed at every corner, and at ff_cold also at the two levels that had stopped the bench in section 8 (0.873345 V and 0.873353 V, 1747 and 1214 iterations). Its state is not a DC solution, though. At tt up and dn start at 0.12 and 0.14 V and an internal node of the duty detector at -0.26 V. With the same settled vctrl as the bench, the core run at tt moved tran_last_ps from 3.3 to 12.7 ps, tran_fitted_final_ps from -14.6 to -4.3 ps, step_error_tran_pct from 2.60 to 3.05 and tran_ref_period_ns from 20.0210 to 20.0173 (10134 accepted time points and 53828 iterations). At a settled vctrl 12 uV lower (0.913268 V) the core run crawled and had used 31 CPU minutes when it was stopped, against about 9 for a normal run. Not kept.
- With source stepping skipped the transient start at ff_cold began from the failed gmin iterate and left an internal node of the detector at 11.8 V. Not kept.
- Nodesets at the tt operating point, scaled to 1.89 V, did not let Newton or dynamic gmin stepping close at ff_cold, neither on the 58 nodes of the output buffer and duty detector nor on all 567 nodes of the core outside the filter. Neither did a shunt of 10 Gohm or 1 Gohm instead of 1 Tohm.
- `option gminsteps=10` at tt replaced dynamic and true gmin stepping by spice3 gmin stepping, which failed, and source stepping, which closed in 1447 iterations. That is another start again, so it was not taken further.
- Solver bypass (`bypass=1`) on the settling deck at tt gave 21523 time points and 85551 iterations, with "Too many iterations without convergence", and the run went on to cycle 84 instead of 32. Not kept.

The curve's four later levels were settled for 20 ns again (section 7), together with the transient start. The search run fell from 18863 to 15663 accepted time points at tt and from 18992 to 15785 at ff_cold, and its CPU from 212.1 to 174.0 s at ff_cold. At tt kvco_mhz_per_v moved from 639.195 to 639.460 and vctrl_lock_v by -57 uV. The settling run's errors then moved by at most 4.1 ps a cycle, but its undershoot lies at -101 ps against the 100 ps lock window, so the run found its 16 cycles one batch earlier. settle_cycles went from 32 to 28, settle_us from 0.26 to 0.24 and settle_final_ps from -46.3 to -60.5. At ff_cold vctrl_lock_v moved by -6 uV and the settling errors by up to 6.5 ps. With both changes the ff_cold bench took 1117 CPU s against 1234 (core 639.6 s against 757.5 s), tran_first_ps moved from -296.6 to -301.3, tran_last_ps from 11.9 to 16.2, step_error_pct from 5.73 to 5.04 and power_mw from 8.2293 to 8.2269. Not kept, because the settling run's stop and its last-cycle figures move by a batch.

The core run at tt with a step limit of 50 ps instead of 25 ps, from the bench's own start, took 6183 accepted time points and 44372 iterations against 10202 and 54213, and 402 s of analysis against 611 s. The counted ring ran 0.40 % slow (tran_ref_period_ns 20.1008 against 20.0210), the ten errors moved by up to 22 ps and tran_fitted_final_ps went from -14.6 to -29.9 ps. The ring is not resolved at that step, so it was not kept.

The search, settling and core decks now end with `rusage all`, so that their iterations and time points can be compared where the host's load differs. Nothing else in the bench changed, and the core run at ff_cold still passes or stops on the last digits of the settled vctrl (section 8). The start alone moves the core's figures by about 10 ps and its counted ring period by 185 ppm at tt, so a cut of the core that changes its start is measured against that.

The bench with the rusage lines was run once at each corner (`signoff sim signoff/argyle.toml loop --corner C -j 1`, extracted ring). At tt and ff_cold every figure it prints equals the run before to the last printed digit, and the core took the same 10202 and 10616 accepted time points. Its CPU is given in the following table, beside the run before on this host (CI's whole run at ss_hot) and the block decks, whose own CPU shows how the host's speed moved.

| Corner | Whole, before (CPU s) | Whole, after (CPU s) | Block decks, before | Block decks, after |
|---|---|---|---|---|
| tt | 938.9 | 968.0 | 99.3 | 108.1 |
| ss_hot | 853 (CI) | 825.4 | about 95 (CI) | 99.0 |
| ff_cold | 1234.0 | 1312.7 | 123.7 | 143.1 |

At ss_hot the bench locked with step_error_pct = 4.62, power_mw = 5.783, tran_first_ps = -300.0, tran_last_ps = 4.5 and tran_fitted_final_ps = 18.6 (band 0, code 7, vctrl_settled_v = 1.03662).

The bench's time-out must be at least six times the CPU of its slowest run. CI's whole run took 1276 CPU s at ff_cold and the bench with the rusage lines 1313 s on this host (131.3 minutes at six times), so the time-out was raised from 120 to 135 minutes.
