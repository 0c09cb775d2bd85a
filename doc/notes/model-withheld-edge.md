# model withheld reference edge at ff_cold

## 1. Failure

The logic cases withheld_edge_n8, withheld_edge_n12 and withheld_edge_n16 (one reference edge withheld in lock, miss_arm high) lose lock at ff_cold. They run on the narrowest mismatch sample's window and with the static offset moved late, as section 9.5 of the datasheet gives. The next phase errors reach 222.6, 206.6 and 205.5 ps against a late side of 165.1 ps, the lock check fails on two cycles, locked falls and STATUS reads 0x0203 (model, logic cases of `signoff sim signoff/argyle.toml model --corner ff_cold`, schematic with the extracted ring). The same cases pass at tt and ss_hot.

## 2. Cause

The pump runs on dn from its rise until the miss flag gates it off t_miss later, so a missing edge leaves a charge of Idn t_miss that no phase error called for. It slows the ring, so fb falls behind and the excursion is judged against the window's late side (up still high). At ff_cold that side is the narrower one, 178.0 ps nominal against 211.8 ps on the other side (doc/notes/model-window-sides.md), and its allowance takes 12.85 ps more. The static offset moves from -9.4 ps to +17.5 ps with its allowance, which leaves 147.6 ps for the excursion. The excursion itself is 188 to 205 ps over the ratios, largest at N = 8, where a fb period holds the fewest ring periods.

On the nominal window and offset the case still misses at ff_cold, by 17.6 ps at N = 8, 1.6 ps at N = 12 and 0.6 ps at N = 16. Leaving the cycle in which miss rose out of the lock detector would not help, because the two cycles after it both lie outside the late side and the lock check fails on the first.

## 3. Fix

Not made in the model, which follows the circuit's miss delays. The pump's dn must be cut earlier than the flag's sample. The model now takes the pump's cut as a parameter of its own, t_pump_cut, the charge-equivalent width of the pump's dn current from dn's rise, and keeps t_miss and t_miss_dn for the flag and the detector's dn. Until the circuit cuts the pump apart from the flag, the model bench sets t_pump_cut = t_miss.

The case was run by hand on each corner's parameter file from the model bench, with t_pump_cut bisected to 2 ps between 0.1 ns and t_miss_dn (the model ends the pump's charge at dn's fall). The largest t_pump_cut at which the case holds, with the corner's allowances, is given below.

| Corner | t_miss (ns) | t_miss_dn (ns) | N = 8 (ns) | N = 12 (ns) | N = 16 (ns) |
|---|---|---|---|---|---|
| tt | 0.810 | 1.068 | 0.862 | 0.877 | 0.852 |
| ss_hot | 1.100 | 1.467 | 1.365 | at least 1.467 | at least 1.467 |
| ff_cold | 0.631 | 0.824 | 0.452 | 0.492 | 0.494 |

The pump's cut must therefore come at most 0.45 ns after dn's rise at ff_cold, against a flag sample of 0.63 ns there. On the nominal window and offset the same sweep at ff_cold gives 0.575, 0.624 and 0.629 ns at N = 8, 12 and 16. With the offset moved early instead of late by its allowance, the peaks at ff_cold fall to 168.6 ps at N = 8 and 151.5 ps at N = 16, so late is the adverse direction, and N = 8 still misses the narrowed side by 3.5 ps.

## 4. Result with the early cut

The detector now cuts the pump's dn from an early tap (doc/notes/pfd-early-cut.md), and the model bench's miss run gives t_pump_cut = 0.355, 0.469 and 0.278 ns at tt, ss_hot and ff_cold. The allowances are now the whole spread over the pfdcp bench's 8 samples on that detector, not half of it, because half the spread does not bound a sample that lies farther from the nominal figure than the middle of the spread. With both, every withheld-edge case holds at every corner (`signoff sim signoff/argyle.toml model --corner C`, model). The peaks and the margins to the narrowed late side are given below.

| Corner | Late side, narrowed (ps) | Settled error (ps) | Peak at N = 8, 12, 16 (ps) | Margin at N = 8, 12, 16 (ps) |
|---|---|---|---|---|
| tt | 222.5 | 63.3 | 148.8, 147.4, 149.8 | 73.7, 75.0, 72.7 |
| ss_hot | 297.7 | 87.7 | 184.3, 175.1, 166.3 | 113.5, 122.6, 131.5 |
| ff_cold | 159.9 | 39.7 | 130.7, 123.2, 122.7 | 29.3, 36.7, 37.2 |

## 5. Model of the early cut

The first model of the early cut held the pump's dn off until the pair's reset even when a reference edge came after the cut. In the detector that edge raises up, upb falls and releases cut, so dn drives the pump together with up until the reset and the two cancel. The model instead pumped up alone for t_rst, which took most of the cut dn charge back (at ff_cold a net of t_pump_cut - t_rst = 0.07 ns of dn where the detector leaves 0.28 ns). A reference edge that raises up now clears the model's cut too. The figures above are from the model with this change.
