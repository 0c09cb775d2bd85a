# logic case of a fixed wrong band at ff_cold

## 1. Failure

The logic case fixed_wrong_band (BAND 15 with auto_band 0 at N = 16) expects lock_fail. At ff_cold the loop locked instead, with STATUS 0x0201 (model, logic cases of `signoff sim signoff/argyle.toml model --corner ff_cold`).

## 2. Cause

Band 15 at ff_cold runs at 599.1 MHz at vctrl 1.25 V. Above the table the model ring goes on along the spline's end slope, so band 15 reaches 800 MHz near 1.7 V, and the logic does not judge vctrl once the loop is closed. The tuning run stops at 1.25 V, so the model has no measured curve above the window, where the bias chain saturates.

## 3. Fix

Not made. The case stays in as a listed miss at ff_cold. A tuning point above the window would let the model ring stop where the circuit does.
