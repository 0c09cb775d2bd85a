# Sign-off: bench time-outs and the drift bench's supply

## 1. Failures

The first whole `.ci/run` of this design on a clean clone ended SIGNOFF FAIL. The trim bench had not finished within its 6-minute time-out at any corner, and signoff refused the ring_drift row because its deck never used {vdd}.

## 2. Causes

Every bench ran at once on 8 cores, where a trim run took 6.5 to 7 minutes of elapsed time against about 2.2 CPU minutes on an idle host. The drift bench sets the supply itself (1.71, 1.80 and 1.89 V at each temperature) since it was rewritten to count from 200 ns after release.

## 3. Fixes

The trim time-out is 15 minutes, and those of ring, ring_drift and bias_step were raised to at least three times their CPU time on a host twice as slow. The ring_drift row states in its reason that the bench sets its own supply. The second whole run passed with SIGNOFF OPEN.

After the benches were cut, each time-out was checked against the slowest run of each bench in CI's whole run, where the runs share the host eight at a time, at twice that CPU time for a slower host and three times that again. The ring, ring_drift, modechk, divider, pfdcp, model, trim and bias_step time-outs were raised to 25, 20, 12, 20, 12, 45, 18 and 10 minutes, the last three after a second whole run.
