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

## 4. Ratio changes within one transient

The bench still spent most of its time on what it does not count. Each of the nine runs started from the supply ramp, and the first counted edge after 4 ns is the second fb edge of the run, so about one output period and 1.6 ns of every run were lead-in. At the end each run went on to 1.1 periods past the last required edge at most, however early that edge came.

The bench now runs two transients, each from the 2 ns supply ramp. N = 16 runs alone at a step limit of tin/50, so its lead-in, its first counted edge and the clock edge that the delay is taken from are those of the old deck. Ratios 8 to 15 run in turn in one transient at tin/25, and the ratio bits change at pauses (`stop when`, `alter`, `resume`). Every ratio after the first starts counting at the fb edge at which it took over, so it has no lead-in.

A clean change depends on when the counter reads each bit. The count bits (ratio1 to ratio4) are loaded at the reload that ends a period, and the swallow bit (ratio0) acts in the last pck cycle before that reload, from about 2.7 input periods before the fb edge. A change of all five bits 0.2 input periods after an fb edge therefore gave one period of mixed length. The count bits now change 3.4 input periods before the expected fb edge, when the count is 2 and neither the reload mux nor the fb_mid decoder reads them. The swallow bit changes one input period after the edge, when tc has fallen and swb is high again. Both points lie at least half an input period from the nearest clock edge at which the bits are read.

Each ratio is now proven by two whole periods instead of four. The counter reloads from the ratio bits once every period, so the first counted period runs from the reload that took the ratio's bits, and the second from the state the first left, which shows that state repeats. The fb_mid check is made on both. The delay is taken at the last counted N = 16 edge and the power over its two periods, and each transient ends 0.1 period after its last counted edge.

Running ratios 8 to 15 with the step limit lifted was tried and not kept. It cut the Newton iterations by a further 4 % but moved the fb_mid rises by up to 0.33 points of the period (59.36 % to 59.69 % at N = 11 and ss_hot, against the 60 % bound).

The table below compares the old and new decks, each run with `signoff sim signoff/argyle.toml divider --corner C -j 1` (schematic), the two of a corner side by side on the shared machine.

| Corner | count_errors old / new | mid_errors old / new | fb_delay_ps old / new | power_mw old / new | CPU old / new (s) |
|---|---|---|---|---|---|
| tt | 0 / 0 | 0 / 0 | 116.40 / 116.40 | 0.224135 / 0.223917 | 208.5 / 102.7 |
| ss_hot | 0 / 0 | 0 / 0 | 156.19 / 156.19 | 0.206117 / 0.205962 | 266.6 / 113.7 |
| ff_cold | 0 / 0 | 0 / 0 | 91.09 / 91.09 | 0.244283 / 0.244006 | 311.3 / 145.2 |

The fb_mid rise of every ratio, as a fraction of its period, came out within 0.0004 points of the old deck at all three corners, the closest to a bound being 59.3606 % at N = 11 and ss_hot. The power falls by about 0.1 % because at tt the first counted period at N = 16 draws 0.4 % less than the ones after it and now carries half the mean instead of a quarter. At tt a copy of the new deck with an `rusage` line needed 50,064 Newton iterations against 115,411 for a copy of the old deck, so the cut does not depend on the load on the machine. The CPU time of the three corners fell from 786 s to 362 s. The planted fault reruns the same deck at the three corners, so its share falls in the same proportion.

The deck gives its save list again before each transient, because `delete all`, which clears the pause of the previous transient, clears the save list as well, and the transient would otherwise keep every node. This changed no figure, and the deck then took 107.2, 100.8 and 112.3 CPU s at tt, ss_hot and ff_cold, single runs on the loaded machine.

With the swallow gate wired to ratio1 (the planted divider fault), `signoff sim signoff/argyle.toml divider --corner tt -j 1` on a patched copy reported `count_errors = 8` and `mid_errors = 5`, from ratios 9 to 14, and the row divider_ratios missed its limit.
