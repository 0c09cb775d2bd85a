# pfdcp operating point

## 1. Failure

The pfdcp testbench ran the pump at code 7 (40 uA) with vctrl held by a source through 100 ohm, while the loop runs the pump at the table's codes into the filter and the ring bias. At the table's currents a fixed switch charge moves the static phase error by a larger time, so the testbench judged another operating point than the loop's. A run also took about 2 CPU minutes (220 s at ff_cold), mostly in repeated operating points that needed gmin stepping and in 20 to 30 ns transients at a 10 to 30 ps step.

## 2. Fix

The testbench now judges both table codes, given in a `.param` line at its top (code_low = 5 and code_high = 9, about 15 and 25 uA at tt). vctrl carries the filter (lpf) and the ring bias (vbias), and the pump output reaches the filter through a 0 V source whose current, integrated over the cycle, is the pump's charge. fb comes through a copy of the divider's output inverter (XMP71 and XMN72 of div), driven at fbb through 200 ohm with 50 ps edges. A 10 Mohm source sets the operating point of vctrl, and is lowered to 100 ohm only to hold vctrl while the pump currents are read.

The other changes cut the CPU time.

| Change | Reason |
|---|---|
| `.ic` on the detector's dynamic state nodes and the sampler's flip-flops, so every run starts with them cleared | the first edge pair is then a clean cycle, and no 20 ns lead-in cycle is simulated; the operating point also takes several times less without a floating state node |
| Phase runs of 4 ns at a 50 ps limit and reltol 1e-4 | at this tolerance the phase error moved by about 1 ps between step limits of 10, 20 and 50 ps (-36.2, -35.0 and -35.6 ps), at the default by up to 5 ps between 10 and 200 ps; the charge integrated to 6 ns differs from that to 4 ns by under 0.03 fC |
| Up and down currents in one 12.7 ns run a level | one operating point instead of two |
| Window bisection in 3.5 ns runs at reltol 1e-4, still six steps over -100 to 500 ps | the window moves by about 12 ps at the default tolerance |
| KLU solver | about 10 % faster, same result |

The first-cycle method was checked against the former second-cycle method at tt (nominal). The phase error moved from -39.9 to -40.8 ps, t_rst from 256.6 to 253.6 ps and the window sides by under 1 ps.

## 3. Pump current creep

During a held pulse of several nanoseconds the pump current still rises by about 1 % a nanosecond while the dump node slews, once only one side flows into it. The mechanism was not traced further. The currents are therefore read over the same stretch of each pulse, 3.0 to 4.5 ns after its start. The former pump at code 7 showed the same creep.

## 4. Result

The table below gives the range over 8 mismatch samples at each corner (schematic, `signoff sim CONFIG pfdcp --corner C --samples 8 -j 2`, codes 5 and 9). The phase error is the worst over vctrl 0.45, 0.85 and 1.25 V and both codes, the currents are at vctrl 0.85 V.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| phase_error_ps | -49.6 to -27.0 | -78.3 to -48.5 | -41.7 to -17.8 |
| phase_error_low_ps (code 5) | -49.6 to -27.0 | -78.3 to -40.0 | -41.7 to -17.4 |
| phase_error_high_ps (code 9) | -44.1 to -23.9 | -67.0 to -44.1 | -34.4 to -17.8 |
| t_rst_ps | 247.6 to 258.4 | 329.4 to 345.5 | 190.4 to 197.4 |
| w_ps | 223.3 to 255.6 | 324.5 to 357.3 | 175.5 to 199.2 |
| w_max_ps | 268.6 to 299.2 | 373.4 to 414.0 | 213.1 to 234.4 |
| mismatch_pct | 0.54 to 1.79 | 0.77 to 2.98 | 0.36 to 2.04 |
| icp_up_low_ua | 15.10 to 15.46 | 12.01 to 12.29 | 18.94 to 19.35 |
| icp_dn_low_ua | 15.00 to 15.57 | 11.93 to 12.36 | 18.76 to 19.45 |
| icp_up_high_ua | 25.21 to 25.82 | 20.05 to 20.52 | 31.61 to 32.26 |
| icp_dn_high_ua | 24.95 to 26.00 | 19.75 to 20.58 | 31.28 to 32.52 |

Against the ranges of the former testbench (code 7, vctrl held, pfdcp third attempt note) the phase error has moved by 20 to 75 ps towards negative values, and at ss_hot it comes within 2 ps of the -80 ps limit at code 5. It is most negative at vctrl 0.45 to 0.85 V and about 40 ps less negative at 1.25 V, which points at an excess of up charge from the switch nodes (see the dump buffer section of the cp five-bit code note). The window exceeds 300 ps at ss_hot in every sample. The former testbench with this pump, and this testbench with the former pump, give the same window at tt (about 255 and 290 ps, nominal), so the window is set by the detector and the sampler alone.

A run took 104 s of CPU at tt, 111 s at ss_hot and 165 s at ff_cold (mean of the 8 samples from /usr/bin/time), 51 minutes for all 24 runs. Every operating point still needs dynamic gmin stepping, at about 1 s each, though none falls back on true gmin stepping, source stepping or a transient. The pump alone needs it in some of its own operating points, and a `.nodeset` from a converged solution of every node did not avoid it. These runs also had a `.nodeset` on the pump's bias amplifier and `.ic` on early and late, which were then removed, because they made no difference here and the `.nodeset` made the leak testbench's operating points slower. A nominal tt run of the testbench with and without them gave the same figures to the last printed digit and the same CPU time. The 30 operating points, the 12 phase runs at reltol 1e-4 and the 12 window runs take most of the time.
