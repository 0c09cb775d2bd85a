# Ring benches counted an unsettled ring

## 1. Failure

The ring and drift testbenches timed the edges of ph0 from 5 to 15 ns after release. Band 3 at 0.85 V read 772 MHz at tt, where the same ring settled runs at 838 to 840 MHz, and every corner read 4 to 10 % low. The band table, Kvco and the drift figures all came from that count.

## 2. Cause

With 3.2 pF on each bias node the previous vbias settled over tens of nanoseconds after release, and the off band plates drift for microseconds. The benches released the ring afresh for every point to keep the runs short, so no point was ever counted late.

## 3. Fix

The ring bench releases the ring once and keeps it running in one transient. It settles for 200 ns at band 15 and 0.45 V, then sweeps the bands from 15 to 0 at each control voltage in turn, so vctrl moves only three times, each time at the slowest band with 20 ns to settle. A band change settles for two periods. Eight periods are counted at every point. Band 3 at 0.85 V is counted again at the end, and the difference is printed as creep_pct and creep_hz_per_s. The drift bench releases the ring once for each temperature at 1.80 V. The bias settles for 180 ns at band 15, where a period costs about a third of one at band 3, and band 3 is counted from 201 ns. The supply then steps to 1.71 and 1.89 V with 20 ns to settle, and returns to 1.80 V for the creep.

The sweep agrees with a separate release. Band 3 at 0.85 V, released on its own and counted from 201 ns, read 833.95 MHz at tt (an earlier form of the drift testbench, which released at band 3), and the sweep reads 831.77 MHz for the same band about 1.0 us after release, 0.26 % lower. Both runs used the same loads and step control (schematic). The creep that the sweep prints for band 3 at tt is +0.08 % over a further 0.33 us (2.1e12 Hz/s).
