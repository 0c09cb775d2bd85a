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

## 5. CPU time

The testbench still runs the same 12 phase runs, 6 current runs and window runs from a fresh operating point each, at the same tolerances and step limits, and prints the same figures. Three changes cut its Newton iterations at tt (nominal, ngspice `rusage`) from 46,314 to 24,794.

The changes and what each moved are listed below.

| Change | Effect |
|---|---|
| `.nodeset` on 104 nodes from the operating point at tt, vctrl 0.85 V and code 6 | an operating point takes about 40 iterations instead of about 550 with dynamic gmin stepping. None of the runs at tt and ss_hot fell back on gmin stepping, nor 6 of the 8 samples at ff_cold. This held in ngspice's default mode only. Under the sign-off's HSPICE compatibility mode every operating point still fell back on gmin stepping, and the nodesets of section 6 of the pfdcp CPU note replace these |
| The inner nodes of the two sampler flip-flops (dfxtp) set to the state that gmin stepping finds | without them Newton lands in the other state of the bistable cell, and the window moved by one to two search steps (240.65 to 231.43 ps, 291.14 to 272.54 ps at tt) |
| Window search from a prediction instead of a six-step bisection | four or five runs instead of twelve for the same bracket on the same 9.375 ps grid, so both sides are unchanged as long as the flag is monotonic in the offset |
| fb from a PWL source | the current runs no longer simulate fb edges at 10, 11 and 12 ns, which the former pulse made every 2 ns |

The nodesets leave out the nodes that follow the code bits. With code 6 values on them, the operating points at code 8 (vctrl 0.85 and 1.25 V) needed gmin stepping again.

The window search is started from the reset pulse (1.227 t_rst early, 0.892 t_rst late, the ratios at tt). Each run then predicts the flip from the margin between the sample clock (ua6 or da6) and the falling up or dn, both taken after the reference edge, less 0.19 t_rst for the flip-flop's setup. The next run tests the grid point beside that prediction, and after three predictions the search bisects what is left. It stops when two neighbouring grid points give different flags, which is the bracket a bisection ends in. At tt it took four runs, at ss_hot sample 1 five.

At ff_cold sample 7 the sample clock crossed mid-supply once near 0.3 ns, before any edge, and in a first version the margin was read from that crossing, so the search stepped one grid point a run (38 runs, 4 with the fix). The margins are therefore taken after the reference edge, and the bisection after three predictions bounds the count in any case. The glitch itself was not traced further.

The dn current was read from 11.07 to 12.57 ns, across the former fb edge at 12 ns. Without that edge the mismatch moves by up to 0.07 points (1.054 to 1.120 % at ss_hot sample 2, the worst sample there), and by less than 0.01 points elsewhere. Every other figure moved by under 0.1 ps.

The table below compares the former and the new testbench at tt (nominal) and at ss_hot (sample 1), schematic, `signoff sim CONFIG BENCH --corner C` with `--samples 2` at ss_hot.

| Figure | tt before | tt after | ss_hot 1 before | ss_hot 1 after |
|---|---|---|---|---|
| phase_error_ps | -36.143 | -36.143 | -53.745 | -53.655 |
| phase_error_low_ps | -35.579 | -35.580 | -50.029 | -49.932 |
| phase_error_high_ps | -36.143 | -36.143 | -53.745 | -53.655 |
| t_rst_ps | 251.13 | 251.13 | 339.90 | 339.90 |
| w_ps | 240.65 | 240.65 | 336.76 | 336.76 |
| w_max_ps | 291.14 | 291.14 | 373.44 | 373.44 |
| mismatch_pct | 0.4506 | 0.4498 | 0.5330 | 0.5340 |
| icp_up_low_ua | 17.918 | 17.918 | 14.205 | 14.205 |
| icp_dn_low_ua | 17.916 | 17.916 | 14.281 | 14.281 |
| icp_up_high_ua | 23.055 | 23.055 | 18.319 | 18.319 |
| icp_dn_high_ua | 22.998 | 22.997 | 18.324 | 18.324 |

A run took 72 s of CPU at tt, 64 s at ss_hot and 79 s at ff_cold (mean of the 8 samples from /usr/bin/time, `--samples 8 -j 2`), against 104, 111 and 165 s for the former testbench. The host was loaded by other runs (load average 4 to 8), so the iteration count is the steadier measure. Of the 24,794 iterations at tt, the 12 phase runs at reltol 1e-4 take about 13,000, the 6 current runs about 6,500 and the window about 4,000, so a further cut needs fewer or cheaper phase runs.

The following were tried at tt (nominal, vctrl 0.85 V) and not kept:

- reltol 1e-3 in the phase runs, which halves their iterations but moves t_rst by 6 ps and the phase error by 1.5 ps,
- reltol 1e-3 with trtol 1, which saves 18 % and moves the phase error by 0.9 ps,
- a 100 ps step limit, which saves 5 % and moves the phase error by 0.9 ps,
- several cycles in one transient, where the second cycle's charge differs by about 0.014 fC at code 0 because the pump has not returned to its operating point 10 ns later,
- one slope for all three vctrl levels, which varies by 13 % between 0.45 and 1.25 V at code 6.
