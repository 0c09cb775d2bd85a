# model bus after reset

## 1. Failure

The lock runs at N = 8 and 12 chose band 3, the band for 800 MHz, and RATIO read 16 after the ratio had been written.

## 2. Cause

The bench wrote RATIO in the first cycles after rst_n rose. The register block is reset through the logic's reset synchroniser, which releases two reference edges after rst_n, so the write arrived while the registers were still held.

## 3. Fix

The bench waits four reference cycles after rst_n rises before its first bus transfer. Lock time is still counted from the rise of rst_n.
