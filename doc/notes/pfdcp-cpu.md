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
