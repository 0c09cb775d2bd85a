# Drift bench lost its first count at ss_hot on the extracted ring

## 1. Failure

With the extracted ring and the reworked bias, the drift bench at ss_hot gave no value: at -40 C the first period measure after the band change (two rising edges of ph0 between 181 and 184 ns) found only one edge, the following counts divided by zero, and the run was void.

## 2. Cause

The bench changes from band 15 to band 3 at 180 ns and reads the first period in a fixed 3 ns window. The extracted ring's band 3 at ss, -40 C runs near 600 MHz, so its second edge could fall after 184 ns. The schematic ring had been fast enough for the window.

## 3. Fix

The window now closes at 187 ns, room for periods up to about 3 ns. `signoff sim signoff/argyle.toml ring_drift --corner ss_hot` (extracted ring) then gave drift_max_pct = 4.36 %, and CI's whole run gave 4.44, 4.00 and 7.55 % at tt, ss_hot and ff_cold.
