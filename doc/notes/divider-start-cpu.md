# Divider and start-up bench time

## 1. Failure

The divider and start-up benches were over their CPU budgets on this machine. The divider's three corners took 7.6 CPU minutes and the start-up bench's eleven runs (three corners and eight mismatch samples at tt) took 11.2, against about 6.5 minutes for each bench.

## 2. Causes

In the start-up bench the 640 ns hold before release ran at the 100 ps step limit, although only the loop filter moves there, charged through the preset. At tt the hold took 6446 of the run's 7576 time points and 13427 of its 23134 Newton iterations. The pulse on the tick node never forced 25 ps steps after release, as its comment claimed: the 100 ns after release held only 1130 time points.

In the divider bench every time point of the 1395-equation circuit costs about four Newton iterations, and the step limit of a fiftieth of the input period sets most points. That limit is needed only for the feedback delay, which is read at N = 16 alone.

## 3. Fixes

The start-up bench runs its hold with `nostepsizelimit` set, so the step may grow to a fiftieth of the stop time, and it pauses when the tick node rises 1 ns before release. ngspice rereads the step limit on `resume`, so after `unset nostepsizelimit` the ring runs at the old 100 ps limit. At tt the hold now takes 79 time points and 593 iterations.

The divider bench runs ratios 8 to 15 at a twenty-fifth of the input period and keeps N = 16 at a fiftieth. The first counted edge comes at most one output period after 4 ns, so each run now ends at 4 ns plus 5.1 output periods rather than 5.5. The count of four periods and the 4 ns start are unchanged.

## 4. Results

The table below compares the old and new divider decks, run side by side at each corner with `signoff sim` (schematic) on the shared machine. Each deck had one `rusage` line added to print its Newton iterations.

| Corner | count_errors | fb_delay_ps old / new | power_mw old / new | Iterations old / new | CPU old / new (s) |
|---|---|---|---|---|---|
| tt | 0 / 0 | 110.22 / 110.22 | 0.204403 / 0.204403 | 161807 / 114422 | 124.8 / 89.9 |
| ss_hot | 0 / 0 | 148.54 / 148.51 | 0.188679 / 0.188650 | 158714 / 111886 | 143.3 / 96.4 |
| ff_cold | 0 / 0 | 85.78 / 85.78 | 0.221743 / 0.221743 | 176501 / 139987 | 182.0 / 142.5 |

At ss_hot the old window held a fifth period at N = 16, so its power is the mean of five periods and the new one of four. Ratios 8 to 15 at the coarser step moved their fb edges by about 7 ps at tt, against the count's tolerance of a tenth of an input period (114 ps). With the swallow gate wired to ratio1 (the planted divider fault) the new deck reports `count_errors` of 17 at tt, 16 at ss_hot and 17 at ff_cold, from ratios 9, 10, 13 and 14.

The next table compares the start-up decks over all eleven runs. Both sets ran with `signoff sim`, and primary_mode was 1 in every run of both.

| Run | f_mhz old / new | vctrl_at_release_v old / new | CPU old / new (s) |
|---|---|---|---|
| tt | 482.998 / 482.963 | 0.862622 / 0.862623 | 51.4 / 29.2 |
| ss_hot | 367.502 / 367.505 | 0.828471 / 0.828472 | 36.1 / 14.6 |
| ff_cold | 648.866 / 648.877 | 0.891496 / 0.891498 | 77.5 / 65.4 |
| tt, sample 1 | 483.892 / 483.834 | 0.860495 / 0.860497 | 69.4 / 25.4 |
| tt, sample 2 | 484.256 / 484.291 | 0.871014 / 0.871016 | 71.8 / 23.8 |
| tt, sample 3 | 496.253 / 496.383 | 0.869122 / 0.869124 | 52.1 / 22.5 |
| tt, sample 4 | 480.371 / 480.377 | 0.857312 / 0.857314 | 55.4 / 20.0 |
| tt, sample 5 | 454.778 / 454.778 | 0.845961 / 0.845962 | 64.9 / 26.5 |
| tt, sample 6 | 502.424 / 502.424 | 0.870474 / 0.870475 | 65.4 / 27.1 |
| tt, sample 7 | 474.473 / 474.496 | 0.855238 / 0.855239 | 61.7 / 26.6 |
| tt, sample 8 | 503.518 / 503.582 | 0.866672 / 0.866674 | 66.1 / 21.5 |

The tap phases moved by at most 0.33 degrees against the check's 20 degrees. The bench's eleven runs took 671.7 CPU seconds before and 302.6 after, and the divider's three corners 450.1 and 328.8. At ff_cold the ring after release still costs most of the start-up run, because the 100 ps limit there leaves about 700 rejected time points.
