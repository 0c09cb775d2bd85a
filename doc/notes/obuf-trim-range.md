# obuf: trim range at low ratios

## 1. Failure

A trim stage that shifts an output edge by a fixed time per code covers a fixed share of the period only at one frequency. The first five-bit cut was sized for 800 MHz, with a step near 0.45 % of the period and a range of more than 6 % either side of code 16. The restorer's threshold error is a fixed share of the period at every ratio, because the ring edges slow down with the frequency. The same five bits at 400 MHz reach only half the range.

The testbench trim (schematic, tt) shows it with the fine range held at 400 MHz. The table gives the duty cycle at clk_out for a 50 % ring tap.

| Code | 800 MHz, fine | 400 MHz, fine |
|---|---|---|
| 0  | 43.76 % | 47.40 % |
| 16 | 50.39 % | 50.21 % |
| 31 | 56.61 % | 52.87 % |

The range at 400 MHz is 2.7 % from code 16, against the 6 % that an untrimmed error of 5.5 % needs.

## 2. Cause

Covering 6 % at 400 MHz takes 150 ps either side, so 300 ps over 31 steps. That step is 0.77 % of the period at 800 MHz, above the 0.5 % step limit, so five bits of fixed time cannot serve both ends of the ratio range.

## 3. Fix

A range bit, trim5, is added to obuf. Each RC-starved stage has a second ramp path that trim5 low enables, which lowers the slope resistance and about halves the step. Ratios near 16 use trim5 low and ratios near 8 use trim5 high. The run `signoff sim signoff/argyle.toml trim --corner tt` (schematic) gives the following figures. The step at 800 MHz is still 0.003 % over its limit.

| Setting | Range from code 16 | Largest step |
|---|---|---|
| 800 MHz, trim5 low  | 6.21 % | 0.503 % |
| 400 MHz, trim5 high | 6.39 % | 0.47 % |

One bit doubles the step, while a step between 0.4 % and 0.5 % of the period holds over a frequency ratio of only 1.25. Between about 470 and 740 MHz neither setting meets both the 6 % range and the 0.5 % step. At those ratios trim5 high keeps the range and gives a step of up to 0.65 %, which still leaves the trimmed duty cycle well inside 48 to 52 %.
