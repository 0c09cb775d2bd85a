# model bench detector start

## 1. Failure

At ss, 1.71 V and -40 C with high RC, the model bench's miss run found no operating point. Gmin and source stepping failed, and the transient operating point then ran for over 15 CPU minutes until it was stopped. The same deck, rerun alone with that corner's models, stopped the same way after 400 s.

## 2. Cause

The detector's state stages are dynamic, and the miss run held the detector with no initial state, so its state nodes had no DC path that fixed them. The pfdcp and missref benches start the same detector from cleared state nodes and solved at that corner.

## 3. Fix

Every deck of the bench script that holds the detector (the detector, miss and spur runs, and the loop bench's settling and core runs) now starts with the detector's state nodes (qub, qdb) at vdd, up and dn cleared, and the window's first flip-flop nodes (ua1, da1) at 0, as the missref bench does. The former miss deck with only this start added solved at that corner with no gmin or source stepping and ran to its end. The jitter estimate's edge run, which also holds the detector, keeps its former start, because it runs at tt only.

## 4. Results

`signoff sim signoff/argyle.toml model --corner ss_hot --at temp=-40` (schematic) now runs to its end in 390 s of CPU, with the miss run in 11.0 s and every row of the bench met there, logic_bench included.

The start alone moves the detector and spur runs by little. The runs below hold the present detector, at tt, run alone through the bench script's own functions with and without the start (schematic, spur at code 7 and vctrl 0.914 V).

| Figure | Without the start | With the start |
|---|---|---|
| t_rst (ps) | 270.29 | 270.33 |
| t_window early, late (ps) | 252.16, 260.66 | 252.16, 260.66 |
| t_refrx (ps) | 105.32 | 105.32 |
| spur ripple A1 (uV) | 4.11 | 3.90 |

Between the parent commit and this one, the model bench at tt (`signoff sim signoff/argyle.toml model --corner tt`) moved in t_miss and t_miss_dn (the miss run, model bench miss run note), in t_rst from 268.0 to 270.3 ps with the pump duty of the jitter estimate that follows it, and in the spur run from -96.7 to -92.0 dBc (ripple A1 2.28 to 3.90 uV, zero-charge offset -14.05 to -14.38 ps). The 48 logic cases, the lock times, the bandwidths and margins are equal, and every other figure moved by under 0.5 %. Both moves come from the detector's added loads, not from the start, and both lie within the runs' own numerical spread. The same detector and spur runs at reltol 1e-4 give t_rst 260.88 ps before and 261.23 ps after, and a ripple of 0.72 uV before and 1.62 uV after. The spur stays over 55 dB below its limit.

The loop bench at tt (`signoff sim signoff/argyle.toml loop --corner tt`, extracted ring and the schematics of the other blocks) gives the figures below on the parent commit and on this one, with the settling and core runs started from the cleared detector. A run of this commit with the start in the core run only settled along another path (24 cycles, last error -71.2 ps, fitted final error -10.5 ps) and met the same rows.

| Figure | Parent commit | This commit |
|---|---|---|
| locked | 1 | 1 |
| settling run, cycles run | 32 | 32 |
| settling run, last and fitted final error (ps) | -46.3, -6.4 | -46.9, -6.9 |
| transistor run, first and last error (ps) | -304.6, 3.3 | -301.7, 9.2 |
| transistor run, fitted final error (ps) | -14.6 | -8.7 |
| power (mW) | 6.716 | 6.719 |
| step_error_pct | 5.80 | 5.70 |
| CPU of the bench (s) | 632 | 622 |
