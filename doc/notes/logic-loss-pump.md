# Logic: pump off on reference loss

## 1. Failures

pump_en came from the sequencer alone, so it stayed high through an outage. In the sequence testbench (`signoff sim signoff/argyle.toml sequence`) pump_en was still high at the 100th fb edge of a 2 us outage in lock detection, the trim, in lock and while relocking. Outside lock miss_arm is low, and the pump would then drain vctrl for the whole outage.

Once pump_en was gated by the fb-domain loss flag, the pump went off only at the sixth fb edge after the reference stopped high and at the seventh after it stopped low, beyond the five edges allowed.

## 2. Causes

The sequencer runs on ref_clk, which is stopped during the outage. The monitor counted only falling reference edges, passed them through two sampling flops and compared each sample with the one before, so one edge of latency came from the extra compare stage and up to one from the missing rising edge.

## 3. Fixes

pump_en is the sequencer's pump enable and not the fb-domain loss flag. Both are flop outputs, and a runt from coincident edges of the two clocks lasts about a gate delay and moves vctrl by well under a millivolt. The lock detector keeps the sequencer's own enable, which stays in the ref_clk domain. The monitor counts rising and falling reference edges in two 4-bit Gray counts and compares the first sampling stage with the second, so the flag rises on the fourth fb edge with no reference edge. Three empty fb periods still exceed the longest half period of the reference at the fastest fb (about 160 MHz at N = 8). The testbench then finds the pump off by the fifth fb edge after the stop in every state, with the reference stopped high and low.
