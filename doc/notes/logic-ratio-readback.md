# Logic: RATIO read back

## 1. Failure

Writing 8 to RATIO while locked at N = 16 left the divider at 16 and RATIO read 8. A lock restart after 240 cycles out of lock, forced in the sequence testbench (`signoff sim signoff/argyle.toml sequence`), then moved the divider to 8 with no software start.

## 2. Cause

RATIO read the register written, not the divider's ratio, and every restart, the automatic ones included, copied the written ratio, auto_band and auto_duty into the run.

## 3. Fix

RATIO reads the ratio in use. The written ratio waits, and only a software start (the restart bit, or enable set from 0) copies it, auto_band and auto_duty into the run. Lock restarts and outage restarts keep the settings in use. A refused ratio (outside 8 to 16) sets bad_ratio and is not kept. The testbench writes 8 while locked at 16, reads 16, forces a lock restart and an outage restart, finds the divider still at 16, and then sees 8 taken at the restart bit. It also checks that the refused writes of 17, 7 and 0x0110 leave 8 in use after a restart.
