# logic ratio written in lock

## 1. Failure

The logic case ratio_while_locked locks at N = 16, writes 8 to RATIO and then forces an automatic restart. RATIO read back 8 while the divider still ran at 16, and the automatic restart switched the divider to 8 with no software start (model, logic cases of `signoff sim signoff/argyle.toml model --corner tt`).

## 2. Cause

RATIO reads the written value, and the sequencer hands the written value to the divider at every start from the hold, automatic restarts included (the design review, E9).

## 3. Fix

The rule of the plan, section 5: RATIO reads back the ratio in use, and a new ratio takes effect only at a software start (CTRL.restart). The case checks the read-back before and after the automatic restart, the divider's ratio in every cycle until the clock is ready again, and that the software start then takes N = 8. The logic does not carry the rule yet, so the case stands as a listed miss of the row logic_bench.
