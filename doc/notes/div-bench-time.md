# Divider bench time

## 1. Failure

The divider bench took 9.7 minutes for its three corners in the whole sign-off run, the third largest share after the loop and pfdcp benches, although it only counts periods of a small circuit.

## 2. Cause

Every ratio was simulated for 13.2 of its own output periods: two start periods, ten counted periods and a margin of 1.2. Over the nine ratios that is 1.62 us at a step limit of a fiftieth of the 880 MHz input period. The kit models give the divider and its load 1395 circuit equations, so one time point costs about 4 Newton iterations and several milliseconds of device evaluation (26855 iterations over 6467 time points in a 118 ns run at N = 16 and tt).

## 3. Fix

The counter reloads from the ratio bits once every output period, so its state repeats each period, and four periods prove a ratio as well as ten. The periods are now taken from the first fb edge after 4 ns rather than after two output periods. The supply ramp ends at 2 ns and the old deck saw the first regular edge by 2.8 ns at every corner, so this start leaves nothing of the power-up in the count. Each run ends 1.5 output periods after the last required edge, which brings the simulated time to 0.71 us.

The step limit was kept. For N = 16 at tt the delay was 110.23 ps at a fiftieth of the input period, 109.40 ps at a hundredth and 116.81 ps at a twenty-fifth, so the larger step would have moved the delay by 7 ps.

The table below compares the bench before and after the change, each run with `signoff sim` at one corner (schematic). The machine was shared and loaded, so the old deck took about two and a half times its average time a corner in the sign-off run, and the old and new decks were run at the same time or close together to give a fair ratio. The figures are those of the new deck.

| Corner | count_errors | fb delay (ps) | Power (mW) | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|
| tt | 0 | 110.22 | 0.204 | 532 | 253 |
| ss_hot | 0 | 148.54 | 0.189 | 504 | 231 |
| ff_cold | 0 | 85.78 | 0.222 | 461 | 211 |

The delay and power moved by no more than 0.02 ps and 0.1 % from the old deck at every corner. The new deck takes 0.46 of the old one's CPU time, which would put the three corners near 4.5 minutes in the sign-off run. With the swallow gate wired to ratio1 (the planted divider fault) the new deck reports `count_errors = 18` at tt, from ratios 9, 10, 13 and 14.
