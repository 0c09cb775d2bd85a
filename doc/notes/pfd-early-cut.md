# pfd early cut of the pump

## 1. Failure

One reference edge withheld in lock at N = 8 and ff_cold lost lock in the model. With the pump on dn, the miss flag rose 0.691 ns after dn and dn ended 0.898 ns after its rise (missref bench, schematic), and the pump's dn current flowed until the flag turned it off. Through the filter resistor that charge moved the next fb edges by 225.0 ps against the window's larger side of 211.8 ps. Lock held only up to a sample delay of about 0.63 ns, while the flag must not rise for fb leads up to the window's larger side plus 0.3 ns or the 1 % step's peak lead, about 0.61 ns at ff_cold. A fixed delay chain had about 20 ps to work in.

## 2. Cause

The flag did two jobs with one delay. It marked the missing edge, which must wait past every lead that the loop can meet, and it ended the pump's charge, which must come early. Every nanosecond of sample delay added a nanosecond of dn current.

## 3. Fix

The pump is now turned off by a separate output of the detector, cut, and the flag keeps its sample delay. cut is an a31o_1 of three terms, or miss.

| Input | Signal | Reason |
|---|---|---|
| A1 | cdl, the flag's copy of dn (md4) through a clkdlybuf4s25_1 | the early tap |
| A2 | upb | no reference edge since dn rose, because up stays low until one comes |
| A3 | miss_arm | outside lock the detector keeps its frequency detection |
| B1 | miss | the pump stays off while the flag is set |

After a withheld edge cdl rises 0.281, 0.376 and 0.211 ns after dn, and cut 0.397, 0.535 and 0.288 ns after dn, at tt, ss_hot and ff_cold (missref bench's netlist run alone, withheld-edge case, schematic). The pump's enable gate (cp, XUEN) takes cut in place of miss, and the pump's port is renamed to cut. The flag still resets dn and holds the reset in the first half of the period, so the rule of the pfd missing-edge note is unchanged.

With a reference edge after the tap and before the flag's sample, upb falls and releases cut, and up and dn then both drive the pump until the reset. The net charge is the dn charge before the tap, which has the sign of the lead, and no up pulse is added. A reference stopped high or low gives no edge, so cut stays until the flag takes over. The tap's copy of dn (md4) is gated by the flag, so the cut term falls once miss is set, and miss then holds the pump off.

The first version also took dn into the gate (a41o_1), to end the cut with dn. The extra gate input on dn moved the window's late side by one step of the pfdcp bench's 9.375 ps grid at tt (256.70 to 266.17 ps, nominal). Without it, cut can also rise after a reset while cdl is still high, when up and dn are already low. The pump's switches then see no change, because up and dn reach the switch latches two gates ahead of the enable and have already opened them.

## 4. Results

The missref bench gives the figures below (`signoff sim signoff/argyle.toml missref --corner C`, schematic, pump at code 8). Before is the detector without cut, from the same command on the parent commit, whose short lead runs were at 0.3, 0.6, 0.7, 0.8, 0.9 and 1.2 ns. The net charge is that of the withheld-edge case over two periods.

| Corner | Drop before, after (mV) | Net charge before, after (fC) | Flag after dn, before and after (ns) | Flag-free lead before, after (ns) | wrong_sign | false_miss | CPU before, after (s) |
|---|---|---|---|---|---|---|---|
| tt | 14.83, 7.17 | -20.2, -9.95 | 0.846, 0.877 | 0.8, 0.85 | 0 | 0 | 122, 97 |
| ss_hot | 17.18, 8.53 | -23.5, -10.6 | 1.157, 1.156 | 1.0, 1.15 | 0 | 0 | 110, 89 |
| ff_cold | 13.73, 5.37 | -20.5, -8.06 | 0.691, 0.672 | 0.6, 0.65 | 0 | 0 | 159, 135 |

With fb leading by 0.5 to 8 ns, the net charge now saturates at -15.8 to -19.9 fC over the corners, against -18.9 to -43.6 fC before, and keeps the sign of the lead. The flag at ff_cold comes 19 ps earlier than before, and the flag-free lead still clears its bound (missref flag-free lead note). The CPU times of the two columns were taken at different times on a shared host.

The model bench's miss run, now with the pump on dn (model bench miss run note), gives the pump's charge after a withheld edge as a width at the code's full dn current: 0.355 ns at tt, 0.469 ns at ss_hot and 0.278 ns at ff_cold from dn's rise (`signoff sim signoff/argyle.toml model --corner C`, schematic). The model's logic case withheld_edge still reads t_miss for the end of the pump's charge, so at ff_cold it fails on this run's t_miss of 0.664 ns until the model reads t_pump_cut.

The cut leaves the detector's gain alone inside the lock window. The table below gives the net charge of one lead event, fb edge moved early once, with the former and the present detector (missref bench's netlist run alone, pump at code 8, charge from just before the moved edge to 2.4 ns after it, schematic).

| fb lead (ns) | tt former, present (fC) | ss_hot former, present (fC) | ff_cold former, present (fC) |
|---|---|---|---|
| 0.1 | -3.00, -2.96 | -2.02, -1.84 | -3.68, -3.69 |
| 0.2 | -4.92, -5.00 | -3.60, -3.64 | -6.60, -6.72 |
| 0.25 | -6.31, -6.28 | -4.51, -4.27 | -7.96, -7.47 |
| 0.3 | -7.36, -7.52 | -5.49, -5.35 | -9.56, -7.21 |
| 0.4 | -9.39, -7.64 | - | -11.64, -7.92 |
| 0.5 | - | -9.05, -8.21 | - |

The charge stays within 10 % of the former detector's up to 0.3 ns at tt, 0.5 ns at ss_hot and 0.25 ns at ff_cold, past the window's larger side at each corner, and beyond that it saturates with the sign of the lead.

At tt nominal the pfdcp bench gives a static phase error of 24.07 ps, t_rst 255.46 ps and window sides of 247.19 and 256.75 ps, against 24.22, 255.45, 247.24 and 256.70 ps with the former detector in the same deck (schematic, miss_arm low). The cut gate's input on upb and the tap's input on the flag's copy of dn are the only loads added to the detector.
