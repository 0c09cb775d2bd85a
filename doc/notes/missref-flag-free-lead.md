# missref flag-free lead

## 1. Failure

The row missref_false_miss counts flags in the missref bench's locked cycles, where fb leads the reference by only its natural 28 to 40 ps. A detector whose flag rose at a 0.3 ns lead still read 0 there, so no row held the flag's sample past the leads that the loop meets in lock. The bench printed the largest flag-free lead on a coarse grid of 0.3 to 1.2 ns, and no row judged it.

## 2. Fix

The bench now finds the lead on a 0.05 ns grid. Three short runs at fb leads of 0.3, 0.7 and 1.2 ns, with the full cases at 0.5, 1, 1.5, 3 and 8 ns, bracket the first lead that raises miss, and a bisection on the grid closes the bracket in at most four more runs. missref_lead_free_ns is the largest lead tried below the first one that raised the flag. Should the flag rise at one lead and not at a larger one, the figure stays below the first.

The rows missref_flag_free_lead_tt, _ss_hot and _ff_cold hold the figure at each corner to the larger of two bounds. A flag at a lead inside the lock window plus 0.3 ns would drop the next period's correction in normal tracking. A 1 % frequency step peaks at a lead of about 0.79 x 1 % / (2 pi f_c), and the flag must not rise before the loss-of-lock detector sees it.

| Corner | Window's larger side, worst of 8 samples (ps) | Plus 0.3 ns (ns) | f_c,min (MHz) | Step's peak lead (ns) | Row's bound (ns) | Flag-free lead (ns) |
|---|---|---|---|---|---|---|
| tt | 287.5 | 0.588 | 2.21 | 0.570 | 0.59 | 0.85 |
| ss_hot | 403.0 | 0.703 | 1.56 | 0.808 | 0.81 | 1.15 |
| ff_cold | 222.0 | 0.522 | 2.58 | 0.488 | 0.53 | 0.65 |

The window sides come from `signoff sim signoff/argyle.toml pfdcp --corner C --samples 8`, and f_c,min from `signoff sim signoff/argyle.toml model --corner C` (schematic, present detector). The flag-free leads come from `signoff sim signoff/argyle.toml missref --corner C` (schematic). The missref bench took 97, 89 and 135 s of CPU at tt, ss_hot and ff_cold, against 122, 110 and 159 s for the former bench with six short runs on the parent commit, taken at different times on a shared host. The bisection took two runs at each corner.

## 3. Later flag sample

The pump table chosen on the pump's gain near lock lowered f_c,min at tt to 1.456 MHz, which puts the 1 % step's peak lead at 0.863 ns, above the flag-free lead of 0.85 ns. The flag's second delay cell is now a clkdlybuf4s25 in place of the clkdlybuf4s15. The table below gives the bounds and the figures of that design (window sides from the pfdcp bench at codes 2 and 5, f_c,min from the model bench, flag-free leads from the missref bench, all schematic). The ss_hot row keeps its former bound of 0.81 ns.

| Corner | Window's larger side plus 0.3 ns (ns) | f_c,min (MHz) | Step's peak lead (ns) | Row's bound (ns) | Flag-free lead (ns) |
|---|---|---|---|---|---|
| tt | 0.588 | 1.456 | 0.863 | 0.87 | 0.95 |
| ss_hot | 0.703 | 1.895 | 0.663 | 0.81 | 1.25 |
| ff_cold | 0.522 | 2.046 | 0.614 | 0.62 | 0.70 |
