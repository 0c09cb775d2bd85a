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
