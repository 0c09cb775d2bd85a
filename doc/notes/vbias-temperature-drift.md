# vbias temperature and supply drift

## 1. Failure

With band 3 and vctrl held at 0.85 V, the ring ran 20.7 % faster at 125 C than at -40 C, and one 5 % supply step moved it by up to 6.2 % (ring_drift testbench at tt with the previous bias, schematic). The sum, 26.9 %, left the bands short: a band chosen at start-up must reach half the largest step plus this drift on each side, about 37 %, and the bands reached 16.5 %.

## 2. Cause

The previous bias summed a low-threshold V-to-I on vctrl and a floor resistor from the header diode to vss. Both currents rose when hot, because the thresholds fall with temperature. The floor saw only vdd less the header diode's 1.2 V, so it moved by 11 % for each 5 % supply step. At a fixed tail current the ring itself slows by about 5 % from -40 to 125 C and by about 5 % for each 5 % supply rise, so the bias needs a small rise in both directions, not a large one.

## 3. Fix

The tail current is now the sum of three terms, each with its own drift: the V-to-I, a floor of one gate-source voltage over a resistor that falls when hot and ignores the supply, and a floor from vdd through a resistor into an NMOS diode that follows the supply. Their weights were set on the drift testbench so that the sum rises by what the ring loses. The sum flows in a long low-threshold PMOS diode, because the header diode left the V-to-I and the threshold floor in triode at 1.71 V. The header diode is fed from the foot diode through an NMOS copy.

The ring_drift testbench now gives drift_max_pct of 5.2 % at tt, 7.3 % at ss_hot and 8.1 % at ff_cold (schematic), and the ring bench gives reach_min_pct of 24.5, 21.3 and 27.4 % against needs of 16.1, 18.4 and 18.5 %.
