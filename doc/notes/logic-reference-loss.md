# Logic: reference loss and the missing-reference flag

## 1. Failures

miss_arm first followed locked. The reference-loss clear drops locked about four fb edges into an outage, so the detector's missing-reference flag was disarmed while dn stayed high, and the pump would have pulled vctrl down for the rest of the outage (sequence testbench, bench/reset/run_sequence.sh).

The reference monitor first compared a reference toggle sampled on fb. The logic bench raised ref_lost with the reference running in cases ready_n8, ready_n15 and ready_n16 (logic scenario of the model, on the parameter file then typed from the tt schematic figures).

## 2. Causes

During the band search fb can run at a third of the reference, where two flips of the toggle between fb edges look like none. After the fb domain's reset the synchronised toggle and its last sample both started at 0, so the first compares counted as misses.

## 3. Fixes

miss_arm is locked or the live reference-loss flag of the fb domain, so the flag stays armed through the outage and is disarmed once the reference is back. The reference edges are counted in a 4-bit Gray code synchronised into fb, and the first fb edge after reset only takes a sample. The logic bench then gave failures = 0, and the sequence testbench 104 checks with none failed.
