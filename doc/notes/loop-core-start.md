# Loop bench core start and the jitter edge run

## 1. Failure

In CI's whole run after the detector's missing-edge cells and the model bench's CPU cut, two command benches stopped. The loop bench's core run at ss_hot had used 27 CPU minutes, against about 8 in the whole run before, and was still in its transient when it was stopped (`signoff run signoff/argyle.toml`, clean clone). The model bench at tt stopped with "no rising edge of efb in the edge run" in the jitter estimate.

## 2. Cause

The core deck fixes vctrl and the filter nodes with .ic. With those held, dynamic and true gmin stepping both failed at ss_hot for the settled level of that run (1.03574 V), and ngspice's last fallback gave a start from which the transient crawled. The same deck's operating point alone, without the .ic, closed in true gmin stepping in 31 CPU s, and at ff_cold the bench had already been seen to pass or stop on the last digits of the settled vctrl (doc/notes/loop-bench-time.md, section 8).

The jitter estimate's edge run had just been moved to KLU. Its divider is a TSPC circuit whose dynamic nodes float while its clock is low, and from the operating point that KLU found the divider gave no output edge in the run.

## 3. Fix

The core deck adds 1 Tohm from every node to ground (`.options rshunt=1e12`), under 2 pA a node. With it, dynamic gmin stepping closes the operating point of the same ss_hot deck in 11 CPU s, and the transient runs at its usual pace. The edge run of the jitter estimate is back on the default solver; its settling and kick runs, which hold only the ring, keep KLU.

## 4. Results

The loop bench with the shunt (`signoff sim signoff/argyle.toml loop --corner C`) and the model bench at tt (`signoff sim signoff/argyle.toml model --corner tt`) were run again at each corner after the fix. Their figures are in the datasheet's sections 3 and 10.
