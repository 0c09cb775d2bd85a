# Divider operating point

## 1. Failure

At ff_cold the divider bench spent most of its run in the operating point. For every ratio, gmin stepping and source stepping failed and ngspice fell back to a transient operating point, so the run took 14 CPU minutes against about 4 at tt and ss_hot (`signoff sim signoff/argyle.toml divider --corner ff_cold`, schematic). The periods it measured were right.

## 2. Cause

A TSPC flop has a node with no DC path at either clock level. With the clock low the output stage is off on both sides, and with the clock high the first stage holds its node dynamically. Such nodes are set only by leakage, which at -40 C is too small for the DC solver to converge.

## 3. Fix

The bench starts each ratio from `uic`, with every node at 0 V and the divider supply ramped from 0 to vdd in 2 ns, so no operating point is solved. This also makes each ratio a power-up start of its own. The ff_cold run then took 4.4 CPU minutes with `count_errors = 0`.
