# Closing the loop one leaf at a time

## 1. Method

The loop was first closed at tt with every leaf taken from the bench fixtures in `bench/fixtures/behavioural.spice`, and the leaves were then swapped for their transistors one at a time. Each step ran the loop bench outside signoff with the header and cells that `signoff sim signoff/argyle.toml loop --corner tt` had written:

```
python3 bench/argyle_bench.py loop --header HEADER --netlist CELLS --dir RUN --fixtures LEAVES
```

Every step measures the band, gain and pump current through the leaves it has, presets vctrl, starts with a 1 ns phase error and runs the closed loop at N = 16. Locked means that over the last 16 reference cycles every feedback edge lies within 100 ps of its reference edge at the detector inputs, with no slipped cycle. The fixtures' ring runs at 800 MHz at vctrl = 0.85 V with 300 MHz/V, so the steps before the ring swap use its band and gain.

## 2. First series

The first series used the leaves of the first full-loop run and 50 closed-loop cycles.

| Step | Leaves on transistors | Result |
|---|---|---|
| 0 | none | locked, settled within 100 ps after 0.44 us |
| 1 | lpf | locked |
| 2 | lpf, cp | locked |
| 3 | lpf, cp, refrx, pfd | first run slipped a cycle; after the bench fix below, settled to -65 ps but only at 0.80 us, too late for 16 cycles in the window |
| 4 | as 3, and div | as step 3, final error -65 ps |
| 5 | as 4, and vbias, ring | stopped: the restorer fixture's bridges on the real ring taps forced a time step of 1e-23 s |
| 6 | as 4, and vbias, ring, restore, obuf | not locked: undershoot to -400 ps, final error -145 ps |
| 7 | every leaf | not locked: final error -152 ps |

Four failures were found, each with its cause and fix.

| Failure | Cause | Fix |
|---|---|---|
| Cycle slip at step 3 | The extra reference pulse that pairs an early feedback edge overlapped the next regular pulse, so the detector saw one reference edge too few. | The bench shortens a pulse that the next edge follows within half a period, and places the extra edge 2 ns after the early feedback edge. |
| Final error near -65 ps at steps 3 and 4 | The first-cut pump's static phase error, which added to the loop's slow tail. | The cascoded pump with latched switch drive (doc/notes/cp-switch-charge.md). |
| Step 5 stopped | A fixture limit, not a leaf fault: the XSPICE bridge could not drive the restorer's gate load. | The ring was swapped together with restore and obuf. |
| Undershoot at steps 6 and 7 | The preset missed 800 MHz by 0.7 to 4 %. The bench measured the ring before its bias nodes had settled after release (the frequency still rises by 1 % between 40 and 100 ns), and took vctrl from a secant gain that misses the curve's bend. | The bench measures the ring from 100 ns after release, with the loop run's own time step, and corrects the preset by one Newton step on a further measurement. |

## 3. Second series

The second series used the leaves of the commit that brought the cascoded pump, with the fixed bench and 50 closed-loop cycles. The last row is the bench itself under signoff, `signoff sim signoff/argyle.toml loop --corner tt`.

| Step | Leaves on transistors | Locked | Final error (ps) | Worst of last 16 (ps) | Settled within 100 ps (us) | CPU (s) |
|---|---|---|---|---|---|---|
| 0 | none | 1 | -22.1 | -67.3 | 0.44 | 7 |
| 1 | lpf | 1 | -22.1 | -65.4 | 0.40 | 7 |
| 2 | lpf, cp | 1 | -22.1 | -61.2 | 0.40 | 92 |
| 3 | lpf, cp, refrx, pfd | 1 | -20.7 | -47.0 | 0.12 | 218 |
| 4 | as 3, and div | 1 | -23.7 | -35.9 | 0.12 | 969 |
| 6 | as 4, and vbias, ring, restore, obuf | 1 | -47.4 | -66.2 | 0.28 | 908 |
| 7 | every leaf (signoff) | 1 | -52.5 | -77.6 | 0.52 | 1576 |

The loop locked after every swap. The final error of the whole loop, -52.5 ps with feedback early, is the static phase error of the detector and pump at the preset vctrl of 0.79 V together with the last of the slow tail of the filter zero.
