# Logic flow: fb period

## 1. Failure

The first run of the stock flow (`make flow`, sky130hd) timed fb at 4 ns. After global routing the 10-bit fb count missed setup at the slow corner by 0.072 ns (u_fb_counter.count[0] to count[9]), and repair_timing stopped with RSZ-0062.

## 2. Cause

The 4 ns period came from carrying band 0's tuning slope from the top of the control window up to vctrl = 1.8 V at ff_cold, which gave about 1.8 GHz, and then adding margin. The count's increment is a ripple of eight half adders, which repair_timing could not bring within 4 ns less the setup time at ss_100C_1v60 with the 5 % derate. The slow corner is also held to the fastest fb of the fast ring corner, because one SDC serves both.

## 3. Fix

fb is timed at 5 ns. The fastest fb that a run has measured is band 0 at the top of the control window at ff_cold, 1350 MHz on the extracted ring, or 5.9 ns at N = 8, so 5 ns leaves 18 % for vctrl overshooting the window while the loop pulls in. The crossings between ref_clk and fb take the same 5 ns as their bound. The RTL is unchanged.
