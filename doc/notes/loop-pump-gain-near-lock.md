# Loop gain near lock

## 1. Failure

The model took its pump gain from each code's DC current, and the loop bench compared it with the transistors on a 1 ns and a 300 ps phase step only. Near lock both detector pulses last about t_rst, and the net charge per cycle grows faster with the offset than the DC current gives. Measured as the slope of the net charge per cycle across the zero-charge point (model bench, lock-gain run at each table code), the gain was 1.32 and 1.29 times the DC current of codes 6 and 7 at tt, 1.57 and 1.51 at ss_hot, and 1.47 and 1.43 at ff_cold. On that gain the sampled loop's greatest f_c was 3.27, 3.05 and 4.22 MHz against the limit of 3 MHz (`signoff sim signoff/argyle.toml model --corner C`, schematic with the extracted ring, former pump table of codes 7 and 6).

## 2. Cause

Each switch pair of the pump is driven by a latch that opens both switches before either closes. While both are open the unit current charges the switch node, and when the vctrl switch closes that charge leaves as a spike. In a 2 ns up pulse at tt and code 7 the current reached 34 uA 50 ps after the switch closed and fell to 22 uA after 250 ps, against 20.5 uA at DC, and the mirror drain node then crept back over about 2 ns (scratch deck of the pfdcp bench's netlist with one long pulse, schematic, nominal). The vctrl switch closes about 200 ps after up rises and opens about 100 ps after up falls, so at lock it is closed for only about 150 ps, and the end of each pulse falls on the spike. The excess depends on the corner and the code, from 1.11 times the DC current at tt and code 2 to 1.88 times at ss_hot and code 2.

## 3. Attempts

| Attempt | Result |
|---|---|
| Both latches made so that the vctrl switch closes before the dump switch opens (nor2_2 latch on the PMOS pair, nand2_2 latch on the NMOS pair), scratch copy of the pump | The spike and the creep were gone, and the slope near zero was 19.0 to 20.6 uA against 20.5 uA DC at tt, code 7. The zero-charge offset moved from -11 ps to about +150 ps, against the static phase error limit of 80 ps, so the detector would need a new centring. Dropped. |
| The PMOS latch alone made that way | The slope near zero was still 24.9 uA at tt, code 7, and the zero-charge offset moved by +26 ps. Dropped. |
| Pump table chosen on the gain near lock at the three corners | Kept, section 4. |

## 4. Fix

The model bench now measures the gain near lock at each of the table's codes, and the loop analysis, the jitter budget and the model's pump take it in place of the DC current. The model's pump adds the measured excess charge at each reset of both pulses, saturating at the excess seen with fb 1 ns late. tools/pump_table.py chooses each band's code from the model bench's figures at tt, ss_hot and ff_cold, as the highest code that keeps f_c between 1.38 and 2.61 MHz wherever the search keeps that band, with no band above the code of the band below it. The generator first took a 20 % margin (1.44 to 2.5 MHz). Its first pass, from the runs at the former table, gave code 3 to bands 3 to 15, and ff_cold at N = 8 then reached 2.71 MHz, because the gain near lock at code 3 is a larger share of its DC current than at code 6. The second pass moved bands 14 and 15 to code 2. After the later flag sample below, the runs gave ff_cold up to 2.57 MHz and ss_hot 2.50 MHz, and the 20 % margin moved codes again, so the margin is 15 %, for which the generator returns the same table from the runs of both designs: code 5 for bands 0 and 1, 4 for band 2, 3 for bands 3 to 13 and 2 for bands 14 and 15. The gain near lock moves by several percent with small changes to the detector, so the table must be regenerated after every such change.

The lower codes lowered the smallest f_c at tt to 1.455 MHz, so the peak lead of a 1 % frequency step rose to about 0.87 ns, above the missing-reference flag's largest flag-free lead of 0.85 ns. The flag's second sample delay cell is now a clkdlybuf4s25 in place of a clkdlybuf4s15, which gives 0.95, 1.25 and 0.70 ns at tt, ss_hot and ff_cold (missref bench, schematic).

The loop bench adds a small phase step near lock, because the 1 ns step is set mostly by the settled current. A single run started in lock with fb 50 ps early, on the settling run's 100 ps step limit, compared with the model at 19.9 %, 9.1 % and 22.9 % (tt, ss_hot, ff_cold). Two causes were found. fb's edges from the behavioural fixture are placed only to the time step, which moved single cycle errors by up to 10 ps, and the start left a slow tail of the filter zero of about 7 ps. The small step now runs twice on a 10 ps limit, with and without the step, and the difference of the two is compared, with the model's own static error taken out of its shape. The comparison then gives 8.18 %, 5.10 % and 8.17 % (loop bench, `signoff sim signoff/argyle.toml loop --corner C`), and the two runs add about 240 CPU s a corner.
