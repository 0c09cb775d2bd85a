# model withheld reference edge at ff_cold

## 1. Failure

The logic case withheld_edge (one reference edge withheld in lock at N = 16, miss_arm high) lost lock at ff_cold: the next two phase errors were 268.2 and 236.1 ps against the 209 ps window, locked fell, and STATUS read 0x0203 (model, logic cases of `signoff sim signoff/argyle.toml model --corner ff_cold`).

## 2. Cause

The pump runs on dn from its rise until the miss flag is set t_miss later, so a missing edge leaves a charge of Idn t_miss that no phase error called for. Its pulse through the filter resistor moves the next fb edge by about Kvco Idn R t_miss VCO periods. At ff_cold (band 3, code 6, 22.6 uA, 15.1 kohm, 782 MHz/V) that shift is the largest and the window the narrowest of the three corners, which is the trap of the design review, Q1.

## 3. Fix

None in the model, which follows the circuit's t_miss and t_miss_dn. The case was run with t_miss from 0.5 to 1.1 ns and t_miss_dn = t_miss + 0.2 ns on the parameter files measured at each corner. Lock holds at tt and ss_hot over the whole range, and at ff_cold only up to t_miss = 0.7 ns. The detector's miss delay must therefore stay under about 0.7 ns at ff_cold, or the charge before the flag must be cut otherwise.
