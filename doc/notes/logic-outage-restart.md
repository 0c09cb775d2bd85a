# Logic: reference outage while busy

## 1. Failure

The sequence testbench (`signoff sim signoff/argyle.toml sequence`, stand-in ring at N = 16) was given a 2 us outage with the reference stopped high and stopped low. Run on the logic as it stood, an outage 100 cycles after a start ended in band_fail with busy 0 and band 8 left in use, and an outage in the last search step ended in lock on band 1 where band 2 is the nearest. Four outages in one search stopped at the first with band_fail. The logic never restarted after an outage, because the sequencer did not see the loss.

The first fix sampled lock_rst_n as data, and Verilator's lint stopped on SYNCASYNCNET, because the same net also resets the lock detector.

## 2. Cause

ref_clk stops with the reference, so the search's timer and its mark stop too, while the fb Gray count runs on with the ring. The window count then holds the fb edges of the whole outage and wraps. The same holds for the trim's decision timer.

## 3. Fix

A second reset synchroniser (u_loss_reset) is cleared from the fb-domain loss flag, like the lock detector's, and one ref_clk flop samples its output. The synchroniser is cleared while ref_clk is stopped and releases only two ref_clk edges after the flag falls, so the first edge after the return always sees the loss. The flop feeds the sequencer and the sticky ref_lost bit. In HOLD, MODE, SEARCH, CLOSE and TRIM the sequencer then restarts from the hold with the ring reset and vctrl preset. This restart keeps the ratio and modes in use and counts neither as a lock restart nor as band_fail. A single flop is used, not two, so the sequencer sees the loss on the same edge as a search or trim that ends on the spoiled count, and the restart takes priority. An outage in the hold is not seen at all, because the fb domain is held with the ring and fb is still, and the hold simply resumes. After the fix the testbench passes all 301 checks. They cover 2 us outages in the hold, the mode check, the search (100 and 350 cycles after start, and the last step), lock detection (auto_band 1 and 0), the trim and in lock, with the reference stopped high and low, outages of 150 ns and 20 us in the search, and four outages in one search.
