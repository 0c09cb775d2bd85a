# pfd miss flag hold

## 1. Failure

Once the flag is cleared only by reference edges, the cut dn pulse that follows the next fb edge must not clear it either. The first attempt fed the flag's D input through an or2 of dn and miss. In the missref bench at tt (schematic) miss then rose in the first locked cycle of every case and held the pump off, and every net charge came out below 0.001 fC.

## 2. Cause

In lock, dn is about 0.31 ns wide and falls about 0.16 ns before the delayed dn edge clocks the flag at tt. The or2 delayed D's fall by about 0.1 ns, which left less than the flop's setup time, so the flop took dn as still high.

## 3. Fix

D is dn again, and the flop gets no clock while the flag is set. The copy of the reset gate that starts the sample delay (o21ai_2) takes the flop's Q_N in place of vdd, and the flop is a dfrbp_1. The bench now also counts the cases in which miss rises in the locked cycles before the event (missref_false_miss), which is 0 at tt, ss_hot and ff_cold (`signoff sim signoff/argyle.toml missref --corner C`, schematic).

The margin between the end of a locked dn pulse and the sample is the same as before the change. The former detector never used it in lock, because a high ref_clk held the flag clear through the sample. In lock it raised the flag for fb leads above about 0.16 ns at tt, and the longer sample delay and clear pulse of "pfd missing-edge rule", section 5, replaced it.
