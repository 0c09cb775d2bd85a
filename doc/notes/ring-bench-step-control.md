# Ring benches: a time step source that stopped working when altered

## 1. Failure

The first single-transient ring bench was meant to run at about 50 time steps a period in every band. It ran at about 21, took 224 CPU seconds at tt, and the bias-step bench built the same way gave a delay of 2.2 ns where a run at 78 steps a period gave 3.4 ns.

## 2. Cause

The step was set by a pulse source whose corners are breakpoints, and its period was changed between bands with `alter @vtick[pulse]`. ngspice took the new values but scheduled no further breakpoints from the altered source, so the step fell back to the truncation-error control at its default tolerance. The phase lost in a small vctrl step is about 30 ps, which that step control does not resolve.

## 3. Fix

The pulse source was removed and the step is left to the truncation-error control with `trtol=2`. That gives about 46 steps a period at every band, because the edges scale with the period. Against runs at 100 steps a period the frequency is within 0.2 % and the bias-step delay within 3 % (3.50 ns against 3.41 ns at `trtol=0.5`, tt, schematic). Each count now runs two periods at the last period measured, then extends to eight periods of the new one, so no window is longer than it needs to be.
