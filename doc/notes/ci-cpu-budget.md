# CI CPU budget

## 1. Failure

The plan's section 7 (Verification) gives CI 110 CPU minutes for every bench, corner, sample and fault together, on a host where the ring bench of the first loop took about 70 s at tt. CI's whole run after the loop's two-run form gave 159.5 minutes by tools/bench_cpu.py. Only the loop and model benches measured their CPU time then, and the rest were elapsed times of runs that shared 8 cores, so the figure could not show the budget either way.

## 2. Measurement

Each deck now ends by printing the /proc line of its own ngspice process, whose user and system times are the run's CPU time (`set cpu_pid = $$` and `shell cat /proc/$cpu_pid/stat`). ngspice's own `rusage` gives no CPU time: its analysis time is wall time, which two runs on one core showed at twice their CPU time. The command benches print cpu_s for themselves and every child they waited for, and the loop and model benches print cpu_NAME_s for each of their ngspice runs. tools/bench_cpu.py sums the runs per bench and per planted fault, and leaves out signoff's own log in each fault's folder.

The first loop's ring deck (`git show 8fb4e34:bench/ring.sp`, run with `signoff sim` at tt against the present netlists) took 92 s on this host with one other run beside it, so this host is about 1.31 times slower than the plan's reference host.

## 3. Cuts

The cuts below keep every sample, corner and row, and each bench's figures within small tolerances of the deck before it (the notes named give the before-and-after tables).

| Bench | Cut | Note |
|---|---|---|
| loop | one run of the core instead of three, with the reference written at a pause | loop-bench-time.md |
| pfdcp | phase and window runs end once their pulses and flags are read | pfdcp-cpu.md |
| ring, ring_drift, modechk | four counted periods after one of settling, shorter stand-in rings | ring-bench-cpu.md |
| start, divider | no step limit in the hold before release, counted ratios at the coarser step | divider-start-cpu.md |
| trim | the detector's 345 ns decision run moved to the dcd bench, without the three trim chains | this note |
| ring, modechk | two counted periods from the first crossing of ph0, stand-in rings stopped after their count | Oscillator benches: second CPU cut |

The trim deck ran its 32 codes in 77 s at tt and then the detector's decisions for 345 ns with the three output chains still in the matrix. Alone, the detector pair runs the same decisions in 16 s (dlo and dhi equal to four digits), and the trim deck drops from 231 to 79 CPU s at tt (`signoff sim signoff/argyle.toml trim --corner tt` and `dcd --corner tt`, schematic).

## 4. Results

The CPU minutes of CI's whole run on a clean clone at the commit that set the present time-outs and the pfdcp window read, eight runs at a time on this 8-core host, and of lone runs on the same host are given below. The lone figures are from runs with at most one other run beside them (ring, ring_drift, modechk, bias_step, start, divider and pfdcp from the runs in the notes above, trim, dcd, model and loop at tt from `signoff sim` runs, and the loop at ss_hot and ff_cold with up to six other runs).

| Bench | CI run | Lone runs |
|---|---|---|
| ring | 8.04 | 5.9 |
| ring_drift | 7.95 | 5.4 |
| modechk | 3.51 | 2.4 |
| bias_step | 3.43 | 2.9 |
| start | 5.39 | 5.0 |
| divider | 7.30 | 5.5 |
| pfdcp | 23.51 | 18 |
| missref | 0.87 | 0.7 |
| leak | 0.30 | 0.3 |
| trim | 5.82 | 4.0, from 79 s at tt |
| dcd | 1.14 | 0.8 |
| model | 12.91 | 12.4, from 226 s at tt |
| loop | 29.21 | 23 |
| logic, reset | 0.48 | 0.6 |
| faults | 18.59 | 18.5 |
| total | 128.44 | about 105 |

On the reference host the CI run's total comes to about 98 minutes and the lone runs' to about 80, both inside the 110 of the plan. Two earlier whole runs of the same benches gave 129.92 and 132.52 minutes, so runs differ by a few minutes with the host's load. Run eight at a time, some benches take far longer than alone (pfdcp and trim up to 1.7 times), which a 2-core CI host will see less of. The loop, pfdcp, divider and model benches are still over their own shares in the plan, and the trim, logic and flow shares carry the difference until the duty bench and the flow are built.

## Drawn ring

With the drawn ring extracted in every bench, CI's whole runs gave 128.71 CPU minutes for signoff/argyle.toml (benches 108.71, faults 20.00) and 2.86 for signoff/ring.toml, 131.57 in all on this host, about 100 on the reference host. Magic's netlist writes each finger and MIM unit as an instance (373 transistors and 135 MIM units against 166 and 36 in the schematic), which more than doubled the ring bench. tools/merge_fingers.py joins them, and the ring, drift, bias-step and start decks select KLU. The model bench grew by the jitter estimate at tt (about 2 CPU minutes) and the loop bench by the extracted ring in its core run.

## Host-speed budget

The budget now follows the fixed ring deck of the project's host-speed tool: 200 CPU minutes where it takes 74 s. On this session's 8-core host it took 63.38 to 63.86 s, so the budget is 171 CPU minutes. The first whole run after the detector's missing-edge rule, the logic's outage rules and the logic cases in bench model tallied 207.37 CPU minutes, with the C1 fault already moved from the model bench (about 17 minutes a rerun) to the filter bench (0.06). The cuts of the ring and mode check decks (doc/notes/ring-benches-cpu.md) and of the model bench (doc/notes/model-bench-cpu.md) brought the next whole run to 168.07 CPU minutes, counting the loop bench at ss_hot and the model bench at tt from their reruns after doc/notes/loop-core-start.md. The loop bench found no cut that held its figures (doc/notes/loop-bench-time.md, section 7). The per-bench table is in section 11.3 of the datasheet.

## Runs at a time, and the host's speed

After the detector's reference-side gate load (doc/notes/pfdcp-static-error-centre.md), CI's whole run on a clean clone, eight runs at a time as before (12:41 to 13:17), tallied 186.85 CPU minutes (182.89 for signoff/argyle.toml with its faults, 3.96 for signoff/ring.toml). host-speed, run three times on the idle host just after it, gave 49.12 to 58.29 s, a budget of 133 to 158 CPU minutes, so that run was over.

The divider bench at tt took 248.7 CPU s in that run, 144.2 s alone ten minutes after it (`signoff sim signoff/argyle.toml divider --corner tt -j 1`) and 148.5 s in the next whole run, two at a time, started ten minutes later still. Eight runs at a time on this 8-core host therefore raised a run's CPU time by about 1.7 times. Three hours later the same bench took 283.8 s three at a time (`--corner tt,ss_hot,ff_cold -j 3`) and 283.0 s alone, so three runs at a time cost nothing extra. CI now signs off at most four runs at a time (`signoff run -j`, the host's cores up to four).

The host's own speed moved far more. The divider at tt alone went from 144.2 s at 13:28 to 283.0 s at 16:40, while host-speed went from 49 to 59 s (12:21 and 13:20) to 70 to 79 s (15:20 and 16:48), so host-speed followed the slowdown of these benches only in part (1.35 against 1.96 times).

| Whole run on a clean clone | Runs at a time | Tally (CPU minutes) | host-speed next to it (s) | Budget (CPU minutes) | Wall time |
|---|---|---|---|---|---|
| after the gate load, 12:41 to 13:17 | 8 | 186.85 | 49.12 to 58.29, after | 133 to 158 | 37 minutes |
| after the model's t_mid_delay, 13:36 to 15:19 | 2 | 185.54 | 70.71 to 80.23, after | 191 to 217 | 103 minutes |
| at most four at a time, 15:24 to 16:37 | 4 | 235.21 | 69.84 to 78.73, after | 189 to 213 | 73 minutes |

Only the second run is within the budget that host-speed gave beside it. The figures of every row were the same in all three runs. The budget is not shown to hold: the runs differ by up to 1.3 times with the host's speed alone, and the margin needs cuts of the largest benches (pfdcp, the loop and the model bench, 53, 51 and 35 CPU minutes in the last run) rather than another measurement.

## One ngspice thread

The deck benches ran ngspice with two threads. The kit's transistor models are evaluated in an OpenMP loop, and ngspice starts two OpenMP threads unless `num_threads` says otherwise. The project's .spiceinit sets one thread, but only the model and loop benches copy it into their run folders, and signoff runs every deck from a folder of its own with an empty HOME in CI. The second thread spun beside the first for most of each run. The pfdcp deck at tt, sample 1, alone on this host, took 91.7 CPU s (user and system) in 53 s of wall time with two threads, and 67.5 CPU s in 68 s with one, with every printed figure equal to the last digit. Every deck now sets `num_threads=1` at the top of its control block.

The table below compares the deck benches at tt in CI's whole run at 6d63460 (four runs at a time) with `signoff sim signoff/argyle.toml ring ring_drift divider start bias_step modechk trim missref dcd pfdcp leak lpf --corner tt -j 4` after the change, schematic with the extracted ring. The two runs were three hours apart, so the ratios carry the host's drift as well. All 77 row figures at tt that both runs gave are equal.

| Bench | Runs | CPU s, two threads | CPU s, one thread | Ratio |
|---|---|---|---|---|
| ring | 1 | 236.8 | 161.4 | 0.68 |
| ring_drift | 1 | 295.0 | 206.8 | 0.70 |
| divider | 1 | 270.1 | 174.9 | 0.65 |
| start | 9 | 261.9 | 161.5 | 0.62 |
| bias_step | 1 | 124.7 | 65.6 | 0.53 |
| trim | 1 | 189.3 | 120.9 | 0.64 |
| missref | 1 | 169.9 | 116.9 | 0.69 |
| modechk | 1 | 54.1 | 42.4 | 0.78 |
| pfdcp | 8 | 938.3 | 765.2 | 0.82 |
| dcd | 1 | 25.7 | 21.6 | 0.84 |
| leak | 4 | 8.1 | 6.2 | 0.77 |
| lpf | 1 | 1.6 | 1.2 | 0.75 |

The second thread also explains much of the contention seen eight runs at a time, when sixteen threads shared the eight cores.

## Cuts of the largest benches

The cuts below keep every corner, sample, row, case and check. Each note named gives the bench's figures before and after at every corner.

| Bench | Cut | Note |
|---|---|---|
| every deck | one ngspice thread, as above | this note |
| pfdcp | nodesets on every node of the operating point as the sign-off's compatibility mode solves it, so no operating point falls back on gmin stepping; nine stored vectors; window runs read from their own sample clock; the current runs' step limit 200 ps | pfdcp-cpu.md, section 6 |
| divider, and the div_swallow_bit fault | ratios 8 to 15 in one transient, their bits changed at pauses where nothing reads them; two counted periods a ratio | div-bench-time.md, section 4 |
| model | one evaluation of the model a time step; the logic cases start from saved states of the shared lock from reset; the tuning run's level settle 20 ns | model-bench-cpu.md, section 6 |
| model, loop (block runs) | the pump codes skip the direct Newton attempt that always failed; the missing-edge run lifts its step limit away from the edges | block-runs-cpu.md |
| ring_drift | v(ph0) named again after each `delete all`, which had cleared the save list | this note |

The loop bench found no cut that held its figures (loop-bench-time.md, section 9). Its time-out is now 135 minutes, six times the slowest run seen at ff_cold.

## Result

CI's whole run on a clean clone at aad82f7, four runs at a time (20:30 to 21:20), tallied 162.56 CPU minutes for signoff/argyle.toml with its faults and 4.23 for signoff/ring.toml, 166.79 in all, against 235.21 in the run at 6d63460 with the same settings. Every row figure that the cuts could move stayed within the tolerances of the notes above (bandwidth and lock time by at most 0.1 %, jitter_rms_ps from 9.981 to 10.029 ps through the band table, the static phase error by at most 0.1 ps and the pump mismatch by at most 0.06 points), and the loop bench's figures were equal. The table below compares the two runs, which came hours apart on a host whose speed drifts, so the ratios carry that drift as well.

| Bench | Runs | 6d63460 (CPU minutes) | aad82f7 (CPU minutes) | Ratio |
|---|---|---|---|---|
| pfdcp | 24 | 53.16 | 27.24 | 0.51 |
| loop | 3 | 51.17 | 46.57 | 0.91 |
| model | 3 | 35.49 | 26.92 | 0.76 |
| ring_drift | 3 | 14.93 | 11.72 | 0.78 |
| divider | 3 | 13.55 | 5.76 | 0.43 |
| ring | 3 | 12.53 | 10.19 | 0.81 |
| trim | 3 | 9.44 | 7.30 | 0.77 |
| missref | 3 | 9.05 | 7.78 | 0.86 |
| bias_step | 3 | 6.55 | 5.63 | 0.86 |
| start | 11 | 5.87 | 5.18 | 0.88 |
| modechk | 3 | 3.00 | 3.18 | 1.06 |
| dcd, leak, lpf, reset, sequence | 20 | 1.90 | 1.91 | 1.01 |
| faults | 7 | 12.50 | 3.18 | 0.25 |
| ring_core of signoff/ring.toml | 3 | 6.08 | 4.23 | 0.70 |
| total | 92 | 235.21 | 166.79 | 0.71 |

host-speed took 53.40 s on the idle host just before that run and 57.69 and 51.51 s just after it, budgets of 139 to 156 CPU minutes, against which the run is over.

A second whole run of the same commit on a clean clone, four runs at a time (21:23 to 22:06), gave every row figure equal to the first and tallied 146.34 CPU minutes for signoff/argyle.toml with its faults and 3.91 for signoff/ring.toml, 150.25 in all. host-speed ran every six minutes beside it, as a fifth process on the eight cores, and once on the idle host just after each run. Its readings are given below.

| When | host-speed (s) | Budget (CPU minutes) |
|---|---|---|
| 21:28, beside CI | 70.56 | 191 |
| 21:34, beside CI | 60.13 | 163 |
| 21:40, beside CI | 50.21 | 136 |
| 21:46, beside CI | 67.86 | 183 |
| 21:52, beside CI | 58.76 | 159 |
| 21:58, beside CI | 61.20 | 165 |
| 22:04, as CI ended | 55.39 | 150 |
| 22:07 and 22:08, idle | 54.45, 51.45 | 147, 139 |

The second run is within the mean of the readings beside it (60.6 s, 164 CPU minutes) and over the idle readings after it by 2 to 8 %. The readings moved by 1.4 times within forty minutes, and the two whole runs of one commit differed by 11 %, so the cuts brought the tally from 1.10 to 1.24 times its budget to 0.92 to 1.08 times, and the budget is still not shown to hold with margin. The loop bench is now the largest share (41 to 47 CPU minutes) and the one left to cut.

## Budget on CI's host

The budget is now judged on the host that runs CI, as measured there: a CPU tally of at most 200 minutes, a serial part of at most 15 minutes and a wall time of at most 60 minutes on 8 cores. The serial part is the time before the first sign-off (installs, netlists, the drawn ring's extraction, the model's build and `make test`) plus the longest single run, which spreads over no cores. CI signs off as many runs at a time as the host has cores and prints the three figures after the last configuration (`tools/bench_cpu.py budget`), with the reading of `tools/host-speed`, a copy of the fixed ring deck that compares hosts and gates nothing. The longest run is taken by its CPU time, so a run on two threads, such as the flow, counts with both.

Three whole runs on clean clones of main, eight at a time on the 8-core host, gave the figures below. The first (2e0513d) is counted from its own run folders, because its tally line stopped on a fault of the tally script, which the second (786ac20) mends. The third (72cdd73) follows a change of the model's case helpers that left every figure of the model bench equal at tt and ff_cold. All three gave the same figure for every row.

| Figure | 2e0513d | 786ac20 | 72cdd73 | Limit |
|---|---|---|---|---|
| CPU tally (minutes) | 164.55 | 155.43 | 197.80 | 200 |
| serial part (minutes) | 19.77 | 19.83 | 22.81 | 15 |
| set-up, build and tests (minutes) | 1.23 | 1.12 | 1.47 | |
| longest run, the flow bench (CPU minutes) | 18.54 | 18.71 | 21.34 | |
| wall time (minutes) | 28.95 | 27.78 | 34.55 | 60 |
| host-speed (s) | 57.85 | 57.42 | 57.60 | gates nothing |

Between the second and the third run every bench took 10 to 45 % more CPU for the same simulations (pfdcp 24.16 to 34.96, model 24.47 to 33.22, loop 37.35 to 45.26 CPU minutes), while host-speed, run just after each, read the same. The host slowed under the third run and the fixed deck did not see it, as H6 of the review of the missing-edge landing describes. The tally held in all three runs, by 1 % in the third, so it has no margin on a slow hour of this host. The wall time holds with room. The serial part does not, because of the flow bench alone: its two OpenROAD threads spend about two thirds of its CPU in global and detailed routing, where pin access runs in both steps. The loop bench's slowest corner (14.6 CPU minutes at ff_cold) would still leave the serial part just over 15 minutes without the flow. Both are the next cuts, and the serial part stands in signoff/pending.

The table below gives the second run by bench beside the run at aad82f7, four at a time, before the flow, the C bring-up cases, the early cut and the pump's reach.

| Bench | Runs | aad82f7, four at a time (CPU minutes) | 786ac20, eight at a time (CPU minutes) |
|---|---|---|---|
| loop | 3 | 41.09 | 37.35 |
| model | 3 | 25.07 | 24.47 |
| pfdcp | 24 | 24.65 | 24.16 |
| flow | 1 | | 18.71 |
| ring, ring_drift, modechk, bias_step | 12 | 26.90 | 22.61 |
| trim, dcd | 6 | 8.58 | 7.72 |
| missref, leak, lpf | 18 | 6.78 | 5.10 |
| divider | 3 | 4.65 | 4.26 |
| start | 11 | 4.99 | 3.77 |
| reset, sequence | 2 | 0.05 | 0.05 |
| faults of signoff/argyle.toml | 7 | 3.60 | 3.39 |
| ring_core of signoff/ring.toml | 3 | 3.91 | 3.84 |
| total | 93 | 150.25 | 155.43 |

Eight runs at a time cost no more CPU than four at a time did in these runs, against the 1.7 times measured earlier at eight ("Runs at a time, and the host's speed"). The host's speed drifts, so only the figures of one run are compared with its limits.
