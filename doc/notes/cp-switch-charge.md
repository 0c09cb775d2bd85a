# cp switch charge

## 1. Failure

The static phase error measured +151.5 ps at tt and +155.8 ps at ss_hot in the pfdcp testbench (schematic, no mismatch), against the limit of plus or minus 80 ps. It moved with vctrl, from -83 ps at 0.45 V to +152 ps at 1.25 V (tt).

## 2. Cause

Each pair of steering switches was driven by a nand2 and a nor2 gate fed from up and upb, which leave the detector one inverter apart. A PMOS switch conducts only while its gate is below the source node by a threshold, and an NMOS switch only while its gate is above the sink node by a threshold, so the time during which both switches of a pair were open, or both closed, depended on vctrl. The unit current then collected on the mirror drains (about 60 fF) and was released to whichever side closed next. The dump buffer added to this at the top of the window, where its PMOS load pushed the input pair into triode and the dump node sat 50 to 100 mV below vctrl, so the switch node stepped at every change of side.

## 3. Fix

The changes below were made together.

| Change | Purpose |
|---|---|
| Wide-swing cascodes between each mirror and its switches, gates offset by a res_high_po drop | keeps the switch node light and the mirror drain steady |
| Cross-coupled nand2 latch on the PMOS pair, nor2 latch on the NMOS pair | both switches of a pair open before either closes, so each pulse is bounded by two edges of the same shape |
| Request gates nor2 and nand2 on the up side, and2 and nand2 on the dn side | both pulses lose the same one gate delay |
| Switches of L = 0.15 um, W = 2 um (PMOS) and 1 um (NMOS) | little channel charge |
| lvt PMOS load in the dump buffer | dump node follows vctrl at 1.25 V |
| Bias divider at vdd/6 with the set resistor at 28 kohm | leaves the set transistor headroom under the cascode gate |

The pfdcp testbench (schematic, no mismatch) then gives a worst phase error of +25.8 ps at tt. The table below gives the range over 8 mismatch samples (schematic).

| Corner | Phase error (ps) | Up/down mismatch (%) |
|---|---|---|
| tt | -23.4 to +56.3 | 1.7 to 4.0 |
| ss_hot | -59.8 to +81.2 | 1.5 to 6.4 |
| ff_cold | -18.7 to +79.4 | 1.7 to 5.2 |

One ss_hot sample still exceeds the limit by 1.2 ps. The spread comes from the delays of the detector and drive cells rather than from the currents, since a sample with currents matched within 1 % still reaches +66 ps at ss_hot. The current mismatch itself comes from the mirror and reference devices and exceeds 3 % in some samples.
