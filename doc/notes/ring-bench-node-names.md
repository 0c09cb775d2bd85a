# Ring bench: a node name that hid a control vector

## Failure

The first ring bench reported the same frequency at all three control voltages of every band, so Kvco was near zero and the band overlap came out as its starting value of 1000 %.

## Cause

The list of control voltages in the .control block was a vector named vcs, and the source node of vctrl was also named vcs. After the first transient, ngspice took vcs to be that node's voltage in the current plot, which held 0.45 V, so every later point was run at 0.45 V.

## Fix

The vector was renamed window and the node vcsrc. Vectors in the bench now use names that no node carries.
