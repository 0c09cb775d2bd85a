# cp reference match

## 1. Failure

The up/down current mismatch over vctrl 0.45 to 1.25 V reached 6.4 % at ss_hot and 4.0 % at tt in 8 mismatch samples (pfdcp testbench, schematic), against the 3 % limit.

## 2. Cause

The up current is the PMOS reference copied once, and the down current is the same reference copied twice, through XMPN into the NMOS reference XMNR and from there to the NMOS outputs. XMPN and XMNR were two units each, so their threshold mismatch (about 1 mV) entered the down current alone. Shifting the gate of either by 2 mV in a nominal ss_hot run moved the down current by 2.5 % and the phase error at vctrl 1.25 V by about 20 ps. The same shift on the cascodes and on the PMOS reference XMPR, which is common to both currents, moved the difference by under 0.2 %. Note that the code-7 current uses XMP0 to XMP3 and XMN0 to XMN3, so the 40 uA units carry no current in the testbench.

Lengthening every mirror device to L = 2 um at the same W/L did not help, because the NMOS outputs then left saturation at vctrl 0.45 V at ss_hot.

## 3. Fix

XMPN, its cascode XMPNC, the NMOS reference XMNR and its cascode XMNRC are eight units each, so the NMOS reference runs at 40 uA with its current density unchanged, and XRCN is shortened to L = 8.25 um to keep the same cascode offset. The bias branch draws 30 uA more. The pfdcp testbench (schematic, 8 mismatch samples, `signoff sim signoff/argyle.toml pfdcp --corner C -j 3`) then gives the mismatch below.

| Corner | Mismatch (%) |
|---|---|
| tt | 0.59 to 3.30 |
| ss_hot | 1.01 to 3.16 |
| ff_cold | 1.12 to 3.49 |

One sample at each corner still exceeds 3 %. What is left is a systematic excess of the up current, near 1.5 % at vctrl 0.85 V at tt and ff_cold and near 2 % at 0.45 V at ss_hot, on top of the random mismatch of the output units.
