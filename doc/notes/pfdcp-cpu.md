# pfdcp bench CPU time

## 1. Failure

The pfdcp bench runs 24 times in the sign-off (8 mismatch samples at tt, ss_hot and ff_cold), and a run took 51 to 98 CPU s on this host. Its share of the CI time, together with the 3 runs of the missing reference bench, allows about 33 s a run.

## 2. Cause

A run is 23 to 25 transients: 12 phase runs at reltol 1e-4, 6 current runs at reltol 1e-3 and 5 to 7 window runs at reltol 1e-4. The kit models give the circuit 2146 equations, so a Newton iteration costs about 2 ms, nearly all of it device evaluation, and each transient starts with an operating point and setup of about 0.35 s. A run needed 26,000 to 32,000 iterations.

Nearly all of the iterations fall on edges. One detector cycle at reltol 1e-4 costs 700 to 900 iterations, because after the pulses the sampler's delay chain keeps switching for about 1 ns (clock, clear and release). The phase runs went on to 3 ns after the reference edge and the window runs to 2.5 ns after it, so each ran through the sampler's release, which neither figure needs. At ff_cold every edge of the current runs costs about 460 iterations at reltol 1e-3 (about 250 at tt), so the 6 current runs take about 11,000 iterations there. The quiet stretches before and between the edges cost little.

## 3. Fix

The circuit, tolerances, step limits, source waveforms, codes, levels, offsets, current runs and the window search are unchanged. The changes are listed below.

| Change | Reason |
|---|---|
| The first phase run still runs 3 ns past the reference edge and gives the end of the up and dn pulses and the two sampler clocks | the end of the other runs is then known at every corner and sample |
| Every phase charge is integrated to 0.3 ns after the later pulse end, and the other 11 phase runs stop there | the sampler's clear and release are no longer simulated |
| Each window run stops 0.8 ns after the later sampler clock of the first phase run, moved on the early side by the run's offset, and reads its flag there | the flag crosses mid-supply 0.34 ns after the clock at ss_hot, sample 1, and on the early side the sampler clock follows the late fb edge by up to the 500 ps offset |

Cutting the charge integral short moves the phase error by less than the run-to-run spread of the method itself. At ss_hot, sample 1, an integral that ends 0.5 ns after the pulses gave -50.38 ps at code 6 and 0.45 V against -49.93 ps to 4 ns. Across the ends tried (0.2 to 2.4 ns after the pulses at tt, ss_hot and ff_cold) it scattered by up to 1.1 ps, about as much as it does between reltol 1e-4 and 2e-4.

A first version also moved every reference edge from 1 ns to 0.5 ns, to shorten the quiet lead-in. That moved the sampler margin of the window runs by about 0.6 ps at ff_cold, sample 5, whose early flip lies within 0.6 ps of a grid point, and the early side came out one grid step (9.4 ps) higher (198.87 against 189.85 ps). The edges were put back at 1 ns, because the lead-in costs only about 60 iterations a run.

## 4. Result

The table below compares the old and the new deck at the same corners and samples, schematic. The old deck ran as a copy under its own bench name and the new one as `signoff sim signoff/argyle.toml pfdcp` or as a copy that also prints its iteration count, both with `--corner C --samples 2 -j 1`, and at ff_cold also with `--samples 5 -j 2`. t_rst_ps, w_early_ps, w_late_ps, mismatch_pct and the four pump currents came out equal to the last printed digit in every run, so they are given once. w_ps and w_max_ps are the smaller and the larger side of the window.

| Corner, sample | phase_error_ps, old | new | phase_error_low_ps, old | new | phase_error_high_ps, old | new | t_rst_ps | w_early_ps | w_late_ps | mismatch_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | -32.719 | -32.965 | -32.347 | -32.786 | -32.719 | -32.965 | 254.977 | 244.439 | 268.588 | 1.149 |
| tt, 2 | -47.717 | -47.693 | -47.717 | -47.693 | -44.329 | -44.280 | 253.760 | 236.152 | 295.560 | 0.963 |
| ss_hot, 1 | -53.655 | -53.887 | -49.932 | -50.198 | -53.655 | -53.887 | 339.901 | 336.763 | 373.435 | 0.534 |
| ss_hot, 2 | -72.748 | -73.372 | -72.748 | -73.372 | -65.444 | -65.554 | 338.153 | 337.866 | 400.355 | 1.120 |
| ff_cold, 1 | -23.620 | -23.558 | -23.620 | -23.558 | -23.221 | -23.209 | 195.422 | 187.170 | 213.119 | 0.985 |
| ff_cold, 2 | -40.066 | -40.091 | -40.066 | -40.091 | -34.961 | -34.952 | 194.886 | 187.933 | 231.005 | 1.123 |
| ff_cold, 3 | -25.609 | -26.433 | -25.609 | -26.433 | -19.574 | -20.198 | 192.176 | 195.442 | 223.540 | 1.004 |
| ff_cold, 4 | -39.560 | -39.683 | -39.560 | -39.683 | -30.271 | -30.251 | 197.433 | 175.471 | 234.397 | 2.233 |
| ff_cold, 5 | -23.372 | -24.670 | -23.372 | -24.670 | -21.077 | -21.984 | 190.416 | 189.845 | 229.281 | 0.595 |

The phase error moved by 0.02 to 1.30 ps. Wherever it moved by more than 0.1 ps it became more negative, because the charge that still arrives 1 to 3 ns after the edge is no longer counted. The largest move is at ff_cold, sample 5, code 6 and 0.45 V, where an integral ending 0.3, 0.5 or 0.8 ns after the pulses gave -24.67, -24.67 and -24.74 ps against -23.37 ps for the old one.

The Newton iterations and CPU time of each run are given in the following table. The iteration count comes from `rusage totiter` at the end of a copy of each deck and is the steadier measure, because the host was shared with other runs (load average 3 to 6). The old deck's CPU times are from runs made at the same time as those of the first version of the new deck described in section 3, which needed about 400 fewer iterations a run and took 9 to 23 % less CPU than the old deck in those paired runs. The new deck's CPU times are from later runs under another load.

| Corner, sample | Iterations, old | Iterations, new | CPU old (s) | CPU new (s) |
|---|---|---|---|---|
| tt, 1 | 28188 | 23410 | 47.8 | 49.3 |
| tt, 2 | 26175 | 21367 | 43.5 | 38.2 |
| ss_hot, 1 | 24345 | 19676 | 47.7 | 36.3 |
| ss_hot, 2 | 24286 | 19664 | 49.4 | 42.1 |
| ff_cold, 1 | 31646 | 26986 | 63.1 | 45.1 |
| ff_cold, 2 | 32158 | 27517 | 67.9 | 51.8 |

The new deck needs 14 to 19 % fewer iterations. At ff_cold the 6 current runs take about 11,000 of its 27,000 iterations. The new deck's runs in this note averaged 44 s a run (tt 44, ss_hot 39, ff_cold 49), and the old deck's 54 s (tt 49, ss_hot 47, ff_cold 65), so the 24 runs would take about 18 minutes against about 21. The bench is still over its share.

## 5. Tried and not kept

The following were run at tt, sample 1 (code 6, 0.85 V, both phase offsets), at ff_cold, sample 1 (one current run), or as whole runs where marked, and not kept:

- reltol 1.5e-4, 2e-4 and 3e-4 in the phase runs, which save 13, 22 and 33 % of their iterations but move the phase error by 1.2, 0.9 and 1.2 ps and the reset pulse by 0.9, 0.8 and 2.5 ps,
- device bypass, which saves 22 % of the time and moves the phase error by 2.0 ps,
- trtol 20 in the phase runs, which saves 30 % and moves the phase error by 3.0 ps,
- a larger step limit (250 or 500 ps), reltol 2e-3 or 5e-3, gear integration, trtol 1 or 3, vntol 1e-5 or 1e-4 and itl4 20 or 40 in the current runs, none of which saves more than about 6 % of their iterations at ff_cold (the larger step limit saves 11 to 15 % at tt),
- a shorter gap between the up pulse and the dn pulse of a current run (1 ns or 0.6 ns instead of 2 ns), which saves 5 to 25 % of their iterations but moves the dn current by up to 0.3 % at 1.25 V and the mismatch by up to 0.4 points (tt, sample 1),
- a flip-flop setup of 0.16 t_rst instead of 0.19 t_rst in the window prediction on the early side, which took as many window runs over four whole runs at tt and ss_hot,
- the first window run of each side placed by the margin of the phase run with the wider pulse on that side, instead of 1.227 t_rst and 0.892 t_rst. The margin at 40 ps does not extrapolate to the flip on the late side, and over six whole runs the late search took up to six runs (tt, sample 1).

Several cycles in one transient (pause, alter the sources and resume) were not built. Every further cycle needs the reference and fb to fall first and the pump to settle, and those edges and the quiet stretch were estimated to cost about what the 0.35 s operating point saves.

A further cut needs fewer detector cycles or cheaper ones. The phase error and the reset pulse moved by about 1 ps or more with every looser setting tried, the window moves by about 12 ps at the default tolerance (pfdcp operating point note), and the current runs at ff_cold are limited by Newton iterations rather than by the step limit or the tolerance.

The first form read every window run's flag at the same time, 0.8 ns after the first phase run's sampler clock. On the early side the sampler clock follows the late feedback edge, so at the widest offsets it came up to 0.5 ns later and the flag had only about 0.1 ns to settle at ss_hot. The read now moves with the offset on that side. The 16 runs at ss_hot and ff_cold with 8 samples each gave the same figures as before to the last printed digit (`signoff sim signoff/argyle.toml pfdcp --corner C --samples 8`, schematic).

## 6. Second cut

### 6.1 Cause

A run still took 101 to 166 CPU s at the three corners (samples 1 and 2, two runs of the bench at a time on a shared host), and about a third of its Newton iterations went into operating points. Every one of the 23 operating points fell back on dynamic gmin stepping, about 440 iterations each at tt (10,800 of 31,800 iterations at tt, sample 1, and 15,800 of 43,000 at ff_cold, sample 1).

The sign-off runs ngspice in its HSPICE compatibility mode (`ngbehavior=hsa` in the `.spiceinit` it writes for each run). In that mode the operating point differs from that of the default mode by up to 19 mV on the pump's bias nodes, and the 112 nodesets no longer helped at all. A copy of the deck at tt, sample 1, code 6 and 0.85 V, run with the sign-off's `.spiceinit`, needed 442 iterations for its first operating point with the nodesets and 437 without them, and 97 with them in the default mode. The old set also left out about half of the nodes, among them those of the missing-edge cells and of the ring bias.

Each transient also kept all 1595 node and device vectors, of which the measures read nine.

### 6.2 Fix

The circuit, tolerances, source waveforms, codes, levels, offsets and the grid of the window search are unchanged. The changes are listed below.

| Change | Effect |
|---|---|
| Nodesets on all 228 nodes of the operating point at tt, sample 1, code 6 and 0.85 V as the hsa mode solves it, except the source nodes and the nodes that follow the code bits | every operating point at tt, ss_hot and ff_cold (samples 1 and 2, both codes, the three levels, both source resistances) converges in 10 to 31 iterations with no gmin stepping. The solution agrees with the gmin-stepped one within the Newton tolerance (at most 44 uV at reltol 1e-4 and 0.6 mV at 1e-3, on high-impedance nodes), with every flip-flop in the same state |
| `save` of the nine vectors that the measures read | 7.5 % less CPU time at tt, sample 1, with the same iterations and the same figures to the last printed digit |
| Each window run stops 0.8 ns after its own sample clock (ua6 early, da6 late) instead of 0.8 ns after the later of the two, and a run whose clock comes later runs on | the read lands 0.80 to 0.81 ns after the clock in every run. Next to the flip at ss_hot the flag crossed mid-supply up to 0.43 ns after its clock. The saving is small (15 to 50 iterations a run) |
| The window search bisects after four predictions instead of two | ss_hot, sample 1 takes seven window runs instead of eight. Any order of runs ends in the same bracket, so both sides are unchanged |
| 200 ps step limit in the six current runs instead of 100 ps | a tenth fewer iterations in those runs (640 at tt, 1,200 at ff_cold, sample 1). The currents move by at most 0.02 % and the mismatch by at most 0.03 points (tt, sample 2). That is 1 % of the 3 % limit, though above the 0.014-point spread of the mismatch between step limits of 35, 50, 70 and 100 ps at ff_cold, sample 1 |

Section 5 has the early side's sample clock following the late fb edge. In the window sampler the up side's clock (ua6) is a delayed copy of the rising up, which follows the reference edge, and only the dn side's clock (da6) follows fb, so each read is now placed from its own side's clock.

### 6.3 Result

The figures before and after at tt are given in the following table, from `signoff sim signoff/argyle.toml pfdcp --corner tt --samples 2 -j 1` (schematic), the old deck before the nodesets and the new deck after all five changes.

| Figure | Sample 1, old | Sample 1, new | Sample 2, old | Sample 2, new |
|---|---|---|---|---|
| phase_error_ps | -18.7081 | -18.7066 | -17.3826 | -17.3832 |
| phase_error_low_ps | -18.1317 | -18.1297 | -17.3826 | -17.3832 |
| phase_error_high_ps | -18.7081 | -18.7066 | -16.682 | -16.6826 |
| t_rst_ps | 252.286 | 252.286 | 252.034 | 252.034 |
| w_ps | 233.77 | 233.77 | 242.716 | 242.716 |
| w_max_ps | 241.806 | 241.806 | 270.466 | 270.466 |
| w_early_ps | 241.806 | 241.806 | 242.716 | 242.716 |
| w_late_ps | 233.77 | 233.77 | 270.466 | 270.466 |
| mismatch_pct | 0.427673 | 0.436782 | 0.663396 | 0.693195 |
| icp_up_low_ua | 17.9498 | 17.9487 | 17.8748 | 17.8721 |
| icp_dn_low_ua | 17.9569 | 17.9596 | 17.8664 | 17.8676 |
| icp_up_high_ua | 23.1912 | 23.1894 | 23.0586 | 23.0565 |
| icp_dn_high_ua | 23.1382 | 23.1403 | 23.088 | 23.0897 |

The same command at ss_hot and ff_cold gave the figures below. The window sides and t_rst came out equal to the last printed digit at all three corners.

| Figure | ss_hot 1, old | new | ss_hot 2, old | new | ff_cold 1, old | new | ff_cold 2, old | new |
|---|---|---|---|---|---|---|---|---|
| phase_error_ps | -37.8328 | -37.8326 | -39.8034 | -39.8028 | -12.3391 | -12.3392 | -12.4167 | -12.4168 |
| phase_error_low_ps | -35.1925 | -35.232 | -39.8034 | -39.8028 | -12.3391 | -12.3392 | -12.4167 | -12.4168 |
| phase_error_high_ps | -37.8328 | -37.8326 | -34.9326 | -34.9333 | -11.9022 | -11.9021 | -9.09246 | -9.09249 |
| t_rst_ps | 334.886 | 334.886 | 334.639 | 334.639 | 194.348 | 194.348 | 194.125 | 194.125 |
| w_early_ps | 342.868 | 342.868 | 334.589 | 334.589 | 193.907 | 193.907 | 194.693 | 194.693 |
| w_late_ps | 320.481 | 320.481 | 375.704 | 375.704 | 187.704 | 187.704 | 215.025 | 215.025 |
| mismatch_pct | 1.16713 | 1.19311 | 0.391323 | 0.375285 | 0.247088 | 0.266244 | 0.264813 | 0.282022 |
| icp_up_low_ua | 14.2454 | 14.2469 | 14.1916 | 14.1919 | 22.5431 | 22.5432 | 22.453 | 22.4525 |
| icp_dn_low_ua | 14.2166 | 14.2154 | 14.1734 | 14.1745 | 22.5319 | 22.5284 | 22.3937 | 22.3961 |
| icp_up_high_ua | 18.3982 | 18.3994 | 18.3025 | 18.3031 | 29.147 | 29.1474 | 28.9765 | 28.9757 |
| icp_dn_high_ua | 18.2739 | 18.2724 | 18.259 | 18.2599 | 29.0751 | 29.0699 | 28.9945 | 28.9988 |

The phase error moved by at most 0.04 ps (ss_hot, sample 1, code 6, from the operating point) and by at most 0.002 ps elsewhere. The mismatch moved by 0.009 to 0.030 points and the currents by at most 0.018 %, all from the current runs' step limit.

The Newton iterations and CPU time of a run are given in the following table. Both decks ran side by side on the same host, with ngspice and the sign-off's `.spiceinit` on the deck and header that `signoff sim` wrote for each corner and sample, the old deck and the new one each with `rusage` after every transient. The iteration count is the steadier measure, because the host was shared (load average 4 to 7) and its speed drifted during the work. At ff_cold, sample 2 the pair was run twice.

| Corner, sample | Iterations, old | Iterations, new | New/old | CPU old (s) | CPU new (s) | New/old |
|---|---|---|---|---|---|---|
| tt, 1 | 31,780 | 20,372 | 64 % | 140.5 | 81.5 | 58 % |
| tt, 2 | 33,901 | 21,285 | 63 % | 141.4 | 81.5 | 58 % |
| ss_hot, 1 | 31,093 | 20,549 | 66 % | 133.7 | 78.0 | 58 % |
| ss_hot, 2 | 34,157 | 21,760 | 64 % | 141.3 | 79.9 | 57 % |
| ff_cold, 1 | 42,976 | 26,713 | 62 % | 164.1 | 95.6 | 58 % |
| ff_cold, 2 | 39,717 | 26,359 | 66 % | 134.7, 126.7 | 95.7, 63.8 | 71 %, 50 % |

The operating points now take 308 to 724 iterations a run instead of 8,500 to 15,800. A new run also spends about 10 % less CPU per iteration than an old one (0.88 to 0.94 in the pairs other than ff_cold, sample 2), nearly all of it from storing nine vectors instead of 1595. From the iterations and that factor a run takes 56 to 60 % of the old CPU time, with ss_hot, sample 1 and ff_cold, sample 2 at about 60 %. The two pairs at ff_cold, sample 2 show how far a single pair can scatter on this host. The `signoff sim` runs of section 6.3 took 72.7 and 80.1 s at tt, 73.4 and 80.9 s at ss_hot and 98.0 and 95.1 s at ff_cold, against 123.4 and 131.4, 125.9 and 139.1, and 143.6 and 165.5 s for the old deck, under other loads. The bench's time-out of 16 minutes stays more than six times the slowest of these runs.

### 6.4 Tried and not kept

The following were run on the current runs alone (all six, or to 4 ns for one of them) at tt, sample 1 and ff_cold, sample 1, with ngspice on the deck that `signoff sim` wrote for that corner and sample, and not kept:

- device bypass, which moved the currents by up to 0.5 % (17.99 to 18.07 uA),
- gear integration, which saved 3 % of the iterations at ff_cold and cost 38 % more at tt,
- trtol 14 or 28, which saved 12 or 20 % at tt and cost 15 or 17 % more at ff_cold,
- the reference held high through the current runs, with no falling edge at 6 ns, which saved 3 % at tt and cost 5.5 % more at ff_cold,
- the fb falling edge 0.3 or 1.4 ns after the end of the up pulse instead of 0.95 ns, which cost 7 or 3 % more at ff_cold,
- step limits of 35, 50 or 70 ps, which changed the iterations by -2 to +4 %,
- rshunt 1e10 or 1e12 and chgtol 1e-15, which saved at most 3 %,
- a 250 ps step limit, which saved about as much as 200 ps and moved the mismatch by 0.03 points already at tt, sample 1.

At ff_cold the current runs take 43 % of the iterations, about 1,900 a run against 1,100 at tt. Their steps there grow to 60 to 85 ps while the sampler's flip-flops switch after each pulse edge, and many steps are rejected and retried about eight times shorter. Every transient also costs about 0.3 s of CPU besides its iterations (ten extra transients of 20 ps took 3.2 s more at tt, sample 1), so fewer and longer transients would save more. None was built, for the reasons given in section 5.
