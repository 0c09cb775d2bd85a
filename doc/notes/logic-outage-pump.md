# logic pump during a reference outage

## 1. Failure

In every outage case that starts in the trim or in lock (N = 8 and 16, the reference stopped low or high), pump_en was still high at the end of the 2 us outage (model, logic cases of `signoff sim signoff/argyle.toml model`). The loop came back to lock in these cases, because with miss_arm high the detector's miss flag held the pump off.

## 2. Cause

The fb-domain loss detector raises ref_lost and clears locked, but pump_en comes from the reference-clocked sequencer, which stops with the reference. The pump is then held off only by the detector's miss flag, which is armed only in lock, so a reference lost while the loop relocks drains vctrl (the design review, Q4).

## 3. Fix

The rule of the plan, section 5: the fb-domain detector (four fb edges with no reference edge) turns pump_en off directly in every state. The outage cases check pump_en at the end of the outage, and stand as listed misses until the logic carries the rule.
