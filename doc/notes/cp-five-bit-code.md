# cp five-bit code

## 1. Design

The pump code has five bits with steps of 2.5 uA, so Icp = 2.5 uA x (code + 1) from 2.5 to 80 uA at the nominal unit current. Every mirror device is one unit of 2.5 uA (PMOS W = 32 um, L = 2 um, NMOS W = 12 um, L = 2 um), and each output bit is 1, 2, 4, 8 or 16 units behind its own code switch, with one unit always on. The PMOS reference is four units and the copy into the NMOS reference and the NMOS reference are sixteen units each. Each reference has an always-on switch of the same density as the code switches, so that both sides of every mirror see the same switch drop. The unit current is still vdd/6 over the res_high_po_1p41 set resistor, the filter resistor's type, so Icp R holds over the resistor corner.

## 2. Failures met

The steps below were run with a scratch operating-point deck, not kept in the project, that reads the up and down currents of codes 5, 7 and 9 at vctrl 0.45, 0.85 and 1.25 V (schematic).

| Step | Result |
|---|---|
| Output units halved to PMOS W = 8 um and NMOS W = 3 um (L = 1 um), references unchanged at W = 16 and 6 um | down current 10 % low at every code (tt, nominal) |
| Every mirror device of one unit, output cascodes split per bit at the reference density | systematic part under 1 %, worst sample 7.6 % (tt, 8 samples) |
| Units at L = 2 um and twice the width, cascodes still per bit | worst sample 5.5 % (tt, 8 samples) |
| One shared cascode a side, sized for the reference density at code 7 | worst sample 4.7 % (tt) and 19.6 % (ss_hot, 8 samples) |
| Units back at L = 1 um | worst sample 13.6 % (ss_hot, 8 samples) |
| Units at L = 1 um and twice the width, cascodes at twice the width | worst sample 4.4 to 4.8 % (all corners, 8 samples) |
| Units at L = 2 um and the same width to length ratio | worst sample 2.6 % (tt) and 3.9 % (ss_hot, 8 samples) |
| NMOS cascode gate offset XRCN from L = 8.25 to 10.25 um | worst sample 1.9 to 2.7 % (all corners, 8 samples) |

## 3. Causes

The kit bins the NMOS model by width, and W = 3 um and W = 6 um devices at the same current density differ by about 10 % in current. Mirror devices of one geometry remove this.

The mirrors run with little drain headroom under the wide-swing cascodes. At ss_hot the NMOS reference and output mirrors sat at a drain voltage of 0.12 to 0.14 V, at the edge of saturation, so any change in cascode gate-source voltage with the code, and any cascode threshold mismatch, moved the current by several percent. Per-bit cascodes of the smallest size made the threshold mismatch worse. Wider mirrors and cascodes lower both overdrives, and the longer XRCN raises the NMOS mirror drains to 0.20 V at ss_hot with vctrl at 0.45 V.

The current mismatch of a mirror at a fixed overdrive falls with its length and with the square root of its current. The table's codes run near 15 to 25 uA instead of the 40 uA of the former code 7, so the units are 2 um long to keep the random part at its former size.

## 4. Dump buffer

The new unit halved the current density of the NMOS reference, and with it the dump buffer's tail, which is a copy of that reference, fell to about 1.7 uA. The tail (XMAT) is now eight devices, which restores about 3.3 uA. The buffer's PMOS loads are lengthened to L = 2 um at W = 16 um, which lowers its systematic offset from vctrl. The scratch deck gives the dump node above vctrl by the offsets below (schematic, nominal, pump idle at code 5).

| vctrl (V) | Before, tt (mV) | After, tt (mV) | After, ss_hot (mV) |
|---|---|---|---|
| 0.45 | 21.8 | 15.4 | 15.5 |
| 0.85 | 8.4 | 5.7 | 5.8 |
| 1.25 | -3.1 | -2.3 | -3.8 |

The offset matters because both switch nodes rest at the dump level, so every pulse moves their capacitance (an estimated 50 fF together) by the offset into vctrl, about 0.05 fC a millivolt, which the static phase error shows as an excess of up charge.

## 5. Result

The scratch operating-point deck gives the mismatch below over vctrl 0.45 to 1.25 V (schematic, 8 mismatch samples, before the dump buffer change, which does not move the currents).

| Corner | Code 5 (%) | Code 7 (%) | Code 9 (%) |
|---|---|---|---|
| tt | 0.47 to 2.44 | 0.39 to 2.16 | 0.43 to 1.90 |
| ss_hot | 0.48 to 2.38 | 0.53 to 2.05 | 0.49 to 1.94 |
| ff_cold | 0.41 to 2.71 | 0.44 to 2.40 | 0.49 to 2.19 |

Note that the output cascodes match the reference density at code 7. At code 31 (80 uA) the PMOS cascode leaves saturation at vctrl 1.25 V, and the mismatch reaches 5.7 % at ss_hot (nominal). The table's present codes, 5 and 9, are far from this.

The pfdcp testbench, which reads the currents in the pulses rather than at an operating point, gives a worst sample of 1.79 % at tt, 2.98 % at ss_hot and 2.04 % at ff_cold (schematic, 8 samples, codes 5 and 9). The third attempt with the former pump at code 7 gave 3.30, 3.16 and 3.49 %.
