# pfd missing-edge rule

## 1. Failure

With miss_arm high, the missing-reference flag of the detector left the wrong charge in two of the cases that the design review named. The missref bench (schematic, pump at code 8 into the filter and the ring bias at 0.85 V, fb at N = 16 timing) gave the figures below at tt on the former detector.

- A reference stopped high held the flag clear through its level, so dn stayed set after the next fb edge. vctrl fell by 209.3 mV over the next reference period and miss never rose.
- With fb leading by 1.5, 3 and 8 ns the flag cut dn, the reference edge then set up, and up stayed high until the next fb edge. The net charge over two periods was +758, +691 and +475 fC, against -25 and -33 fC for leads of 0.5 and 1 ns.

## 2. Cause

The flag was cleared by the level of ref_clk rather than by its edge, and nothing told the detector which half of the fb period a late reference edge fell in. A reference edge after the cut therefore opened a full-period up pulse of the wrong sign. Holding only the up side in reset until the next fb edge would drop the reference edge that comes just before fb after a single missing edge, which chains the misses.

## 3. Fix

The rule is now as follows, with miss_arm high.

1. miss is set when dn is still high a fixed delay after its rise (o21ai_2, inv_1 and four delay cells, section 5).
2. miss is cleared by a pulse made from the rising edge of ref_clk (inv_1, two clkdlybuf4s50 and an a21oi_1 that also holds the flop clear while miss_arm is low).
3. While miss is set the pump is off and dn is reset. The reset is also held while miss is set and fb_mid is low, so a reference edge in the first half of the fb period only clears the flag. One in the second half sets up as usual and clears the flag.

fb_mid is a new output of the divider and a new input of the detector. It rises at the counter edge nearest half the period and falls one gate delay after the next fb edge, so a reference edge just before fb still counts as the second half. The detector's first reset inverter became a nand2_1 of the o21ai output and a nand2b_1 of miss and fb_mid.

The divider decodes the count with six kit cells (and2b, or2, a31o, a21o, nor2b and mux2) and registers it on the counter clock. The flop sets at count 3 for ratios 8, 9 and 11, at count 4 for 10, 12 and 13, and at count 5 for 14 to 16, and clears at the reload. An and2 with fbb ends fb_mid at the fb edge, about 0.08 ns after fb at tt, because the flop clears before fb falls.

## 4. Results

Each figure is from `signoff sim signoff/argyle.toml missref --corner C` (schematic). The net charge is the pump's output current integrated over two periods from the first moved edge, positive into vctrl. The case of the withheld edge followed by fb 0.2 ns late integrates the two periods after the withheld one. The figures of this section were taken with the first sample delay and clear pulse, and section 5 gives those of the present detector.

The stopped cases at tt are given below, before and after the change.

| Case | Drop before (mV) | miss before | Drop after (mV) | miss after |
|---|---|---|---|---|
| one edge withheld | 12.53 | 1 | 12.78 | 1 |
| reference stopped high | 209.3 | 0 | 12.78 | 1 |
| reference stopped low | 12.51 | 1 | 12.78 | 1 |

The phase-error cases at tt are given below, with fb's lead positive.

| fb lead | Net charge before (fC) | Net charge after (fC) |
|---|---|---|
| 0.5 ns | -24.7 | -24.4 |
| 1 ns | -32.6 | -35.0 |
| 1.5 ns | +758.0 | -34.1 |
| 3 ns | +690.7 | -34.2 |
| 8 ns | +475.0 | -33.9 |
| -1.5 ns | +70.8 | +70.3 |
| -0.2 ns after a withheld edge | +7.6 | +6.1 |

The figures of the new detector at each corner are given below, with the single clkdlybuf4s50 sample delay and the clkdlybuf4s25 clear pulse that section 5 replaced.

| Corner | missref_vctrl_drop_mv | missref_miss | missref_wrong_sign | missref_t_miss_ns | missref_t_cut_ns | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 12.78 | 1 | 0 | 0.750 | 0.945 | 68 |
| ss_hot | 15.32 | 1 | 0 | 1.000 | 1.377 | 69 |
| ff_cold | 11.97 | 1 | 0 | 0.566 | 0.764 | 79 |

Before the change, missref_wrong_sign was 3 and missref_miss was 0 at tt, with the flag set 0.705 ns after dn's rise and dn cut at 0.942 ns. A lead of more than half a period is read as a lag, as in any tri-state detector.

The detector and pump bench at nominal (`signoff sim signoff/argyle.toml pfdcp --corner C --samples 0`, miss_arm low) moved as follows.

| Corner | t_rst (ps) | w, w_max (ps) | Static phase error (ps) | Mismatch (%) |
|---|---|---|---|---|
| tt before | 251.1 | 240.7, 291.1 | -36.2 | 0.450 |
| tt after | 255.5 | 247.0, 284.8 | -34.5 | 0.448 |
| ss_hot before | 334.1 | 341.9, 396.7 | -57.1 | 0.904 |
| ss_hot after | 339.7 | 338.8, 390.6 | -55.7 | 0.881 |
| ff_cold after | 196.5 | 190.3, 219.5 | -27.2 | 0.364 |

With 8 mismatch samples (`signoff sim signoff/argyle.toml pfdcp --corner C`) the rows read as follows. The added detector devices take their own draws, so every sample after them differs from the former set.

| Row | tt | ss_hot |
|---|---|---|
| static_phase_error (ps) | -44.91 to 23.16 | -71.26 to 30.76 |
| lock_window_low (ps) | 221.8 to 267.2 | 313.5 to 387.1 |
| lock_window_high (ps) | 269.7 to 298.6 | 366.3 to 413.0 |
| reset_pulse (ps) | 247.4 to 260.7 | 328.7 to 348.1 |
| pump_mismatch (%) | 0.711 to 1.811 | 0.385 to 1.780 |

lock_window_high at ss_hot stays open, as before the change (373.4 to 414.0 ps in CI's whole run). The positive static phase errors are the worst of six codes and levels in samples whose error changes sign from 0.45 to 1.25 V.

The divider bench (`signoff sim signoff/argyle.toml divider --corner C`) checks fb_mid at every ratio it counts. The rise at 880 MHz falls between 43.9 and 58.1 % of the period at tt, 43.5 and 59.4 % at ss_hot and 42.1 and 57.5 % at ff_cold, with ratio 11 the latest. The 20 ns period of the loop puts ratio 11 near 57 %.

| Corner | count_errors | mid_errors | fb delay (ps) | Power at N = 16 (mW) | CPU (s) |
|---|---|---|---|---|---|
| tt | 0 | 0 | 116.40 | 0.224 | 251 |
| ss_hot | 0 | 0 | 156.19 | 0.206 | 207 |
| ff_cold | 0 | 0 | 91.09 | 0.244 | 155 |

The fb delay grew by 5 to 8 ps and the power by 0.02 mW against the figures of the datasheet, from the fb_mid gates on fbb and the counter clock.

The model bench's detector measurement now adds a run with miss armed and one reference edge withheld (refrx, pfd and lockwin, fb_mid from an ideal source). At tt it gives t_miss = 0.690 ns and t_miss_dn = 0.951 ns from dn's rise (`signoff sim signoff/argyle.toml model --corner tt`, schematic), a little shorter than the missref figures, whose dn also drives the pump.

## 5. Sample delay and lock margin

### 5.1 Failure

With the single clkdlybuf4s50 the flop sampled dn 0.75 ns after its rise at tt, 1.00 ns at ss_hot and 0.566 ns at ff_cold, while a locked dn pulse is 0.29 ns wide at tt and 0.38 ns at ss_hot. Since the flag is no longer held clear while ref_clk is high, an fb lead of a few tenths of a nanosecond raised it in lock and dropped the next period's correction. Such leads lie inside the lock window (0.22 to 0.41 ns over the corners) and the static phase error with mismatch (-71 ps at ss_hot). A 1 % frequency step peaks at 0.6 ns at tt and 0.86 ns at ss_hot (the plan, section 5), and must not raise the flag either.

The missref bench now runs six more short cases at fb leads of 0.3, 0.6, 0.7, 0.8, 0.9 and 1.2 ns that only watch the flag, besides the 0.5, 1, 1.5, 3 and 8 ns cases. It prints missref_lead_free_ns, the largest lead below the smallest one that raised the flag (missref_lead_flag_ns). With the single delay cell at tt the flag rose at a 0.3 ns lead, so missref_lead_free_ns was 0.

### 5.2 Cause

The flop sets for any lead beyond the sample delay less the locked dn width and its own setup time. A reference edge holds the flop clear only for the width of its clear pulse, which covered the sample in a narrow band of leads (0.5 and 0.7 ns at tt, flag-free between flagged 0.3 and 0.9 ns).

### 5.3 Fix

The sample delay is now two clkdlybuf4s50, a clkdlybuf4s25 and a clkdlybuf4s15. The plan (section 5) bounds the delay above 1.3 ns at the slow corner, so that a 1 % step passes, and below 1.1 ns at the fast corner, which limits the charge before the cut. The fast bound sets the length (1.099 ns at ff_cold).

The clear pulse is two clkdlybuf4s50 in place of one clkdlybuf4s25. It then outlasts the gap between the end of a locked dn pulse and the sample, so a reference edge that arrives before the sample holds the flop clear through it. The flag rises only when no reference edge has come by the sample, and any lead whose reference edge comes earlier is read by the tri-state detector as usual. The sample chain and the clear pulse are outside the reset path.

### 5.4 Results

Each figure is from `signoff sim signoff/argyle.toml missref --corner C` (schematic). The first rows of the table below are the single-cell delay at tt and the four-cell delay with the former clear pulse, and the last rows are the present detector.

| Detector | Corner | t_miss (ns) | t_cut (ns) | Locked dn (ns) | Lead free (ns) | First flagged lead (ns) | false_miss | Drop (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| one delay cell | tt | 0.750 | 0.945 | - | 0 | 0.3 | 0 | 12.78 | 127 |
| four cells, former pulse | tt | 1.412 | 1.732 | 0.288 | 0.7 | 0.9 | 0 | 24.36 | 126 |
| four cells, former pulse | ss_hot | 1.954 | 2.300 | 0.379 | 0.9 | 1.0 | 0 | 27.98 | 132 |
| four cells, former pulse | ff_cold | 1.099 | 1.304 | 0.222 | 0.5 | 0.6 | 0 | 22.04 | 179 |
| present | tt | 1.412 | 1.732 | 0.288 | 1.2 | 1.5 | 0 | 24.36 | 95 |
| present | ss_hot | 1.945 | 2.312 | 0.379 | 1.5 | 3 | 0 | 28.28 | 87 |
| present | ff_cold | 1.099 | 1.304 | 0.222 | 1.0 | 1.2 | 0 | 22.04 | 183 |

The runs of the first row and of the four-cell rows at tt and ss_hot had no 0.6 and 0.8 ns cases, and the locked dn width of the first row was not printed by its run. In the bench's locked cycles fb leads the reference by 22 ps at tt, 18 ps at ss_hot and 15 ps at ff_cold (missref_lock_lead_ps), which the leads above do not include.

Every present row keeps missref_miss = 1, missref_miss_cleared = 1 and missref_wrong_sign = 0. The drop of vctrl after a withheld edge about doubles with the longer sample, against a limit of 50 mV. The aim of no flag up to the lock window's larger side plus 0.3 ns (0.60 ns at tt, 0.71 ns at ss_hot and 0.52 ns at ff_cold, from the window figures of section 4) and past the 1 % step is met at every corner.

With 8 mismatch samples at ss_hot (`signoff sim signoff/argyle.toml missref --corner ss_hot --samples 8`) every sample gives missref_false_miss = 0, missref_lead_free_ns = 1.5, missref_lead_flag_ns = 3, missref_miss = 1 and missref_wrong_sign = 0. The delays of each sample are given below.

| Sample | t_miss (ns) | t_cut (ns) | Drop (mV) | CPU (s) |
|---|---|---|---|---|
| nominal | 1.945 | 2.312 | 28.28 | 177 |
| 1 | 1.992 | 2.361 | 29.68 | 165 |
| 2 | 1.979 | 2.393 | 28.60 | 167 |
| 3 | 1.956 | 2.289 | 28.09 | 154 |
| 4 | 1.927 | 2.314 | 27.93 | 157 |
| 5 | 1.968 | 2.353 | 28.68 | 165 |
| 6 | 1.957 | 2.329 | 28.19 | 213 |
| 7 | 1.912 | 2.312 | 28.24 | 182 |
| 8 | 1.965 | 2.343 | 28.60 | 141 |

The CPU times of that run are higher than those of the single runs above, because its nine runs shared a loaded host. The missref time-out is 24 minutes.

The detector and pump bench at tt nominal (`signoff sim signoff/argyle.toml pfdcp --corner tt --samples 0`, miss_arm low) gives t_rst = 255.5 ps, w = 247.0 ps, w_max = 284.8 ps, a static phase error of -34.5 ps and 0.448 % mismatch in 108 s of CPU, the figures of section 4 within 0.1 ps, because neither the sample chain nor the clear pulse is in the reset path.

The loop bench at tt (`signoff sim signoff/argyle.toml loop --corner tt`, extracted ring and the schematics of the other blocks) met lock_typical (1), power (6.718 mW) and model_agreement (5.654 %) in 705 s of CPU. Its transistor run holds miss_arm low, so the flag itself is judged only by the missref bench. The bench's detector measurement gives t_miss = 1.363 ns and t_miss_dn = 1.650 ns from dn's rise at tt. The model's detector reads t_miss and t_miss_dn from the parameter file that the model bench measures at each corner.


## 6. Sample delay against the kick of a lone missing edge

### 6.1 Failure

With the four-cell sample delay of section 5, the model's logic case withheld_edge (one reference edge withheld in lock, miss_arm high) lost lock at tt and ff_cold. The dn current that flows until the flag rises kicks vctrl through the filter resistor, so the next fb edge comes late by about (Kvco/f) Icp R t_miss, about 0.22 t_miss at these codes, and at 1.41 ns (tt) and 1.10 ns (ff_cold) that lateness reached the lock window in two cycles in a row.

### 6.2 Cause

The plan bounds the sample delay from both sides: above a 1 % step's peak error at the slow corner, and short at the fast corner so that the charge before the cut stays small. The model run below, on the parameter files that the model bench measured at each corner, with t_miss swept and t_miss_dn at 1.2 t_miss, shows where the fast side of the bound lies (model, logic case withheld_edge).

| Corner | t_miss that keeps lock (ns) | t_miss that loses it (ns) |
|---|---|---|
| tt | 0.6 to 1.1 | 1.2 and longer |
| ss_hot | 0.6 to 1.95 | none tried |
| ff_cold | 0.6 to 0.7 | 0.8 and longer |

### 6.3 Fix

The sample delay is one clkdlybuf4s50_1 and one clkdlybuf4s15_1 after the reset-gate copy and its inverter. The clear pulse of two clkdlybuf4s50_1 from section 5 stays, so the flag still means that no reference edge came by the sample.

### 6.4 Results

The missref bench (`signoff sim signoff/argyle.toml missref --corner C`, schematic) gives the figures below. The lock-lead aim is the window's larger side plus 0.3 ns (0.60, 0.71 and 0.52 ns), and the 1 % step peaks at 0.86 ns at ss_hot.

| Corner | t_miss (ns) | t_cut (ns) | Largest flag-free lead (ns) | First flagged lead (ns) | false_miss | Worst drop (mV) | wrong_sign |
|---|---|---|---|---|---|---|---|
| tt | 0.846 | 1.078 | 0.8 | 0.9 | 0 | 15.14 | 0 |
| ss_hot | 1.146 | 1.523 | 1.0 | 1.2 | 0 | 17.24 | 0 |
| ff_cold | 0.691 | 0.898 | 0.6 | 0.7 | 0 | 14.11 | 0 |

With these delays and t_miss_dn set to the t_cut above, withheld_edge keeps lock at every corner on the same parameter files (model). At ff_cold the margin is thin: 0.72 ns with 0.93 ns loses lock there. The model bench measures both delays itself at each corner, so CI's whole run judges the case on its own figures.
