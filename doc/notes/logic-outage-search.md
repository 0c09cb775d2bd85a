# logic reference outage in the band search

## 1. Failure

A 2 us outage 100 cycles after the start at N = 16, with the reference stopped low or high, ends with STATUS 0x0014 (band_fail and ref_lost), busy low and no clock ready within 2000 cycles of the return (cases outage_n16_c100_low and outage_n16_c100_high, model, logic cases of `signoff sim signoff/argyle.toml model --corner tt`). The same outage at N = 8, and at 45, 200, 350 and 500 cycles, in the trim and in lock, reaches clk_ready with ref_lost held until clear_status. On the typed parameter file used before, the outage at 350 cycles failed the same way.

## 2. Cause

The search's timer and its window mark are clocked by the reference and stop with it, while the fb Gray count runs on, so the window's count wraps and the band is judged on a wrong count. The sequencer does not see the loss while busy (the design review, E5).

## 3. Fix

The rule of the plan, section 5: while busy, a synchronised reference loss restarts the run from the hold once the reference returns, and such a restart counts neither as a lock restart nor as band_fail. Until the logic carries it, the two cases stand as listed misses of the row logic_bench.
