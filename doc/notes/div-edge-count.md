# Divider bench edge count

## 1. Failure

The first runs of the divider bench at ss_hot and ff_cold (`signoff sim signoff/argyle.toml divider`, schematic) reported `count_errors = 2` and `count_errors = 1`. Each flagged ratio (11 and 15) showed one period fewer than the bench requires, while every period that was measured was exactly N input periods.

## 2. Cause

The bench finds how many rising fb edges a run holds as the mean of a 0/1 vector times its length, and then measures that many edges one by one. The product came out a little below the whole number (10.9999 for 11 edges), so the loop stopped one edge short and the last period was counted as missing.

## 3. Fix

The product is rounded to the nearest whole number before it bounds the loop. A stopped or slow output still shows as missing periods, because the window after the start holds at least one edge more than the number of periods required.
