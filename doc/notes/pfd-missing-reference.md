# pfd missing reference

## 1. Failure

The missing-reference flip-flop was clocked by a copy of the reset gate, an inverter and a clkdlybuf4s15 cell, about 190 ps after the dn flip-flop set at tt. That is shorter than the lock window, so with miss_arm high a feedback edge leading the reference by more than about 0.2 ns would set miss during normal tracking.

## 2. Cause

The delay was sized against the first-cut window path, which was itself shorter than the reset pulse (see the lockwin window note).

## 3. Fix

The delay cell is now a clkdlybuf4s50, so the sample falls about 0.45 ns after dn rises at tt, past the widest window, and short dn pulses are swallowed by the slow cell without effect because miss is held clear while ref_clk is high. The missref testbench (schematic, pfd, cp at code 7 and lpf at 0.85 V, feedback in phase, one reference edge withheld) gives the figures below.

| Corner | dn pulse (ns) | vctrl drop, period mean (mV) | vctrl dip (mV) | miss |
|---|---|---|---|---|
| tt | 1.04 | 16.7 | 37.9 | 1 |
| ss_hot | 1.49 | 21.3 | 42.5 | 1 |
| ff_cold | 0.76 | 16.0 | 45.2 | 1 |

The dip is the charge drawn from C2 before the filter resistor shares it with C1, and it recovers with a time constant near 13 ns.
