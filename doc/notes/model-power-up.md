# model power-up

## 1. Failure

The release check fired at 0 us in every lock run ("ring_rst fell with vctrl at 0.000 V"), before the logic had seen a reference edge.

## 2. Cause

Verilator starts every register at zero, and an asynchronous reset that is already low at time zero makes no edge, so the logic's registers take their reset values only at the first edge of their own clock. ring_rst therefore read 0 for the first nanoseconds and seemed to fall from the check's starting value of 1. Starting the registers at one instead showed the lock flag set until the first reference edges, and left the fb domain, whose clock does not run during reset, with its reference-loss flag set until the ring ran.

## 3. Fix

Registers start at zero, rst_n is held low for four reference cycles, and the model's checks and the bench's lock monitor run only while rst_n is high. By then every ref_clk register has been reset, and the fb domain is held by ring_rst until the ring is released.
