# logic case of a fixed wrong band at ff_cold

## 1. Failure

The logic case fixed_wrong_band (BAND 15 with auto_band 0 at N = 16) expects lock_fail. At ff_cold the loop locked instead, with STATUS 0x0201 (model, logic cases of `signoff sim signoff/argyle.toml model --corner ff_cold`).

## 2. Cause

Band 15 at ff_cold runs at 599.1 MHz at vctrl 1.25 V. Above the table the model ring went on along the spline's end slope, so band 15 reached 800 MHz near 1.7 V, and the logic does not judge vctrl once the loop is closed. The tuning run stopped at 1.25 V, so the model had no measured curve above the window.

## 3. Fix

The model bench now finds the highest vctrl that the pump can drive and counts every band there. The pump run sweeps vctrl from 1.25 V to vdd in 50 mV steps at the pump table's highest code (7), and vctrl_reach is the level at which the up current has fallen to half its value at 1.25 V. The tuning run adds that level after 1.25 V. Above the window the model ring runs straight to the band's point at vctrl_reach and stays there. The loop analysis still takes only the five points inside the window, so the rows on the lock points do not move.

The up current holds within 4 % of its 1.25 V value up to 1.5 V at ss_hot, 1.6 V at tt and 1.65 V at ff_cold, and collapses over the last 0.1 to 0.2 V below vdd. The table below gives the reach and band 15 there (model bench, `signoff sim signoff/argyle.toml model --corner C`, schematic with the extracted ring).

| Corner | vctrl_reach (V) | Band 15 at 1.25 V (MHz) | Band 15 at the reach (MHz) |
|---|---|---|---|
| tt | 1.734 | 449.0 | 525.3 |
| ss_hot | 1.643 | 339.3 | 377.9 |
| ff_cold | 1.823 | 599.0 | 747.2 |

Band 15 stays below 800 MHz at every corner, so the circuit cannot lock it at N = 16 and lock_fail is what it does. The case passes at every corner on the measured curve.

The added level costs the tuning run 118 ns of its 992 ns at ff_cold, and 18 % more time points (39805 against 47144). Section 9 of the datasheet gives its CPU time.
