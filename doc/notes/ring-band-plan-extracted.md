# Slowest band too fast for N = 8 at ff_cold on the extracted ring

## 1. Failure

CI's first whole run with the drawn ring in every bench failed the model bench at ff_cold: at N = 8 the model never reached clk_ready (model_lock_N8, "clk_ready not reached within 4000 cycles"), so every model row lost its ff_cold value and the planted fault lpf_c1_units could not be caught. The search set band_fail. Band 15 ran at 466.0 MHz at vctrl = 0.85 V and about 489 MHz at the preset level of 0.898 V at which the search counts, 22 % above the 400 MHz target, against the 14 % at which band_fail is set (model bench at ff_cold, extracted ring).

## 2. Cause

The extraction adds about 45 fF of fixed wiring to each tap, which every band carries. The band bank's share of the node capacitance fell, so the 16 bands span a smaller ratio than on the schematic: the largest step between bands fell from about 20 % to 9 %, and the slowest band's mid-window frequency at ff_cold rose above the reach of the search at 400 MHz. At the top of the range the fastest band at ss_hot had about 10 % to spare (884.96 MHz, range_high).

## 3. Fix

The MIM unit grew from 2 um by 2 um to 2 um by 2.4 um in the schematic and the layout script, which widens the span of the bank by about a fifth and slows the slowest band most. A bias change alone could not serve both ends. With 6 % less current from vbias's copy to the foot diode, the fastest band at ss_hot fell from 884.96 to 854.92 MHz (ring_core deck) while band 15 at ff_cold moved by only a few percent, and with the larger unit as well band 0 at ss_hot would have counted about 21 counts of 128 below the target at N = 16, beyond the 18 at which band_fail is set. The copy was therefore raised by 3 % instead (15.6 to 16.1 um), which leaves the search a few counts of margin at both ends: band 0 at the preset level at ss_hot for N = 16, and band 15 at ff_cold for N = 8.

## 4. Runs

The table below is from CI's whole run after the fix (ring bench, ring_core deck and model bench, extracted).

| Figure | Before | After |
|---|---|---|
| ring_core f_high_mhz at ss_hot | 884.96 (ring bench) | 886.62 |
| band 15 at 0.85 V at ff_cold (MHz) | 466.0 | 429.6 |
| band 15 at the preset level at ff_cold (MHz, interpolated) | 488.7 | 450.7 at 0.898 V |
| DRC and LVS of the drawn ring | pass | pass, area 12501 um2 |
