# Ring drawn as one stage cell

## 1. Failure

The ring was a flat list of 166 devices in design/src/ring.spice, which tools/schgen.py turned into a grid of symbols joined only by net labels. The layout places one drawn stage nine times, so the flat schematic matched the layout in no way a reader could follow, and its estimated wire loads (CW0 to CW8, 5 fF each) are ideal capacitors with no counterpart in a drawn cell.

Two faults of schgen showed on every generated schematic. lab_pin writes its text to the left of its pin unless the instance is flipped, and schgen flipped the labels of left-hand pins instead of right-hand ones, so the net names on both sides of a symbol lay over its body. The banner rule of each device list (a line of dashes after '*') was also taken as the first title line.

## 2. Fix

design/ring_stage.sch holds one stage with wires: the starved stack (ring_en switch, starving PMOS, look-back 3 and look-back 1 PMOS, the two NMOS inputs, starving NMOS, ring_en switch), both reset devices, and the 4-bit band bank with its plate holds (doc/notes/ring-band-plates.md). design/ring.sch places the stage nine times with the look-back wiring (in1 from stage k-1, in3 from stage k-3, modulo 9) and the enable and reset inverters. Even stages take ring_rstb on the reset PMOS and odd stages ring_rst on the reset NMOS. The other reset device of each stage is tied off, so every stage is the same cell.

Both schematics are drawn by hand and are the ring's only source. The instance names the symbol as design/ring_stage.sym, which xschem resolves from the working directory, so the ring is netlisted from the project's root like every leaf. The netlist holds subcircuit ring with ring_stage beside it. The inner nets of stage k are reached as xring.xK.NET, for example v(xring.x0.cb3). The wire loads were dropped, because the extraction of the drawn cell replaces them.

In schgen the labels of right-hand pins are now flipped and left-hand labels are not, so every name lies outside its symbol, and rule lines are skipped when the title is read. Regenerating the other leaves moved only label orientations and title text, and their netlists did not change.

## 3. Checks

`make netlists` was run from an empty build folder and with an empty HOME. tests/test_schematics.py checks the ring's netlist for nine ring_stage instances with look-backs k-1 and k-3, the reset ties of even and odd stages, the two inverters, and the model and nets of every stage device.
