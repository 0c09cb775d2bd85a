# lockwin window scaling

## 1. Failure

Once the detector's flip-flops were replaced by dynamic state stages (see the pfd timing mismatch note), the reset pulse shortened at ss_hot, and the window of the RC sampler grew to 283 ps on the late side and 349 ps on the early side at ss_hot, while the late side at ff_cold was 119 ps (pfdcp testbench, schematic, no mismatch). The early side was about 60 ps wider than the late side at every corner.

## 2. Cause

The window is the sampling delay less the reset pulse. The RC part of the sampling delay moves by 0.70 to 1.43 times of its tt value from ff_cold to ss_hot, as measured on a res_high_po_0p35 and MIM delay at each corner, which is more than the 0.77 to 1.32 times of the new reset pulse. The dn edge also reaches the sampler earlier than it did with the flip-flops, so the smaller dn capacitor now made the late side the shorter one.

## 3. Fix

The RC and its squaring inverters were replaced by gates alone: a clkdlybuf4s15 cell, a second delay cell and two inverters after the holding flip-flop. The up side uses a clkdlybuf4s18 and the dn side a clkdlybuf4s25 as the second cell, which brings the two sides within about 30 ps of each other at tt. The table below gives the window from the pfdcp testbench with 8 mismatch samples (schematic).

| Corner | Early side (ps) | Late side (ps) |
|---|---|---|
| tt | 179 to 197 | 180 to 232 |
| ss_hot | 243 to 277 | 267 to 335 |
| ff_cold | 123 to 156 | 148 to 183 |

## 4. Limitation

The kit delay cells move by about 0.73 to 1.45 times from ff_cold to ss_hot, so the window still spans nearly the factor of two between 0.15 and 0.3 ns, and the mismatch of the delay cells (sigma near 27 ps on the late side at ss_hot) leaves no margin. The late side exceeds 0.3 ns in some ss_hot samples and falls below 0.15 ns in some ff_cold samples.
