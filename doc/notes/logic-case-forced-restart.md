# logic case of an automatic restart

## 1. Failure

The first form of the case ratio_while_locked stepped the ring 40 % and then 60 % fast to force an automatic restart. No restart came within 600 cycles: the loop relocked at vctrl 0.33 V in the same band (model, typed parameter file).

## 2. Cause

Below the table's lowest control voltage the model ring goes on along its end slope down to a quarter of the band's lowest entry, which stands for the bias floor. Any band can then reach a target well below its window, and the logic does not watch vctrl once locked.

## 3. Fix

The case slows the ring to a fifth, which no band reaches at any vctrl, until the ring has been released by the restart, and then sets it right so that the search runs on the true ring.
