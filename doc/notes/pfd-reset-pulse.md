# pfd reset pulse

## 1. Failure

With a dlygate4sd1 cell between the o21a reset gate and the reset driver, the reset pulse t_rst measured 438 ps in the pfdcp testbench at tt (schematic), above the 400 ps limit before any slow corner was run.

## 2. Cause

The dfrtp_1 reset-to-Q delay alone is near 200 ps at tt, so a two-stage o21a gate, a delay cell and a reset driver added more than the dead zone needs.

## 3. Fix

The reset path is one o21ai_1 gate driving both RESET_B pins directly. The pfdcp testbench then gives t_rst = 257 ps at tt and 373 ps at ss_hot (schematic, no mismatch). The window copies in lockwin and in the missing-reference delay use the same o21ai_1 gate.
