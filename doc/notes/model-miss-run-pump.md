# model bench miss run with the pump

## 1. Failure

The model bench's miss run held the detector, the receiver and the window, with 4 fF in place of the pump's inputs on up and dn. At ff_cold it gave t_miss = 0.631 ns and t_miss_dn = 0.824 ns, where the missref bench, whose dn drives the pump, gave 0.691 and 0.898 ns. The model's withheld-edge case was judged on the shorter delays and passed, while the loop's own delays lost lock (model, parameters of the model bench at ff_cold).

## 2. Cause

dn drives the pump's two request gates and the window's sampler, which load it well beyond the 4 fF stand-in. The flag's clock is a copy of dn, so every delay read from dn's rise moved with that load.

## 3. Fix

The miss run now holds the pump at the code that the pump table gives for the band of N = 16, with the filter and the ring bias on vctrl, as the missref and pfdcp benches hang them. vctrl starts at the lock point of that band, and the pump's output reaches it through a 0 V source. The stand-in loads are left out of this run. Besides t_miss and t_miss_dn, the run gives t_pump_cut, the pump's charge from 0.2 ns before dn's rise to half a period after it, divided by the code's dn current from the pump run. It is the width of a dn pulse at the full current that carries the same charge, and it is what the model's pump needs after a withheld edge. The model does not read t_pump_cut yet.

## 4. Results

`signoff sim signoff/argyle.toml model --corner C` (schematic, with the detector's early cut of the pfd early-cut note) gives the figures below. The first two rows are the former miss run on the former detector, at tt from the same command on the parent commit and at ff_cold from CI's whole run.

| Corner | Band, code | vctrl (V) | t_miss (ns) | t_miss_dn (ns) | t_pump_cut (ns) | CPU of the miss run (s) |
|---|---|---|---|---|---|---|
| tt, former | - | - | 0.810 | 1.068 | - | 6.9 |
| ff_cold, former | - | - | 0.631 | 0.824 | - | - |
| tt | 1, 7 | 0.914 | 0.861 | 1.114 | 0.355 | 11.5 |
| ss_hot | 0, 7 | 1.037 | 1.138 | 1.509 | 0.469 | 9.9 |
| ff_cold | 3, 6 | 0.874 | 0.664 | 0.855 | 0.278 | 9.8 |
| ss_hot at -40 C | 0, 7 | 0.996 | 1.147 | 1.523 | 0.469 | 11.0 |

The last row is `signoff sim signoff/argyle.toml model --corner ss_hot --at temp=-40` (ss, 1.71 V, -40 C, high RC). The missref bench, at code 8 and vctrl 0.85 V, gives a flag 0.877, 1.156 and 0.672 ns after dn and dn's end at 1.126, 1.535 and 0.874 ns at the three corners, within 30 ps of this run, which runs at the lock point and the table's code. The pump starts about 0.25 ns after dn's rise and is off by about 0.55 ns at tt, so t_pump_cut, which counts from dn's rise, is shorter than the time at which the current ends.
