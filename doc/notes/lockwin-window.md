# lockwin window

## 1. Failure

The pfdcp testbench reported a window of 11 ps at tt (schematic). Once the testbench was corrected, the window measured -215 ps, so early and late were both set at zero phase error.

## 2. Cause

The testbench bisection mixed the offset it searched with the offset it measured, so the search did not converge. The sampling clock of the first cut was a copy of the reset gate, an inverter and a clkdlybuf4s15 cell, 190 ps in all, while the reset pulse it was meant to exceed is an o21ai gate and the flip-flop reset-to-Q delay, 257 ps at tt. A longer delay cell (clkdlybuf4s50) in the same place swallowed up pulses as short as the reset pulse, so its sampling flip-flop was never clocked.

## 3. Fix

The bisection now steps the source offset and reads the offset back at the detector inputs, and the flip-flops' start state is flushed by deciding on the second sample. In lockwin each of up and dn now clocks a dfrtp copy of the detector flip-flop, which holds the edge however short the pulse is. Its output passes through a res_high_po and MIM delay and two inverters to clock the sampling flip-flop, and clears the copy once the sample is taken. The dn capacitor is slightly smaller than the up capacitor because dn reaches the sampler later.

The table below gives the window from the pfdcp testbench (schematic, no mismatch), as the smaller and the larger of the early and late sides.

| Corner | w (ps) | larger side (ps) |
|---|---|---|
| tt | 200 | 213 |
| ss_hot | 277 | 301 |
| ff_cold | 155 | 178 |

## 4. Limitation

Every part of the window delay follows the corner, as the reset pulse does (the RC moves by 0.73 to 1.36 times), so w changes by a factor near two from ff_cold to ss_hot, which is the whole range of 0.15 to 0.3 ns. With 8 mismatch samples the window spans 140 to 241 ps at tt, 233 to 344 ps at ss_hot and 108 to 183 ps at ff_cold. Meeting the range with mismatch needs a window delay that holds over the corners, for example one derived from the reference period.
