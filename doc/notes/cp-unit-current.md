# cp unit current

## 1. Failure

The pump current at code 7 measured 35.6 uA in the pfdcp testbench at tt (schematic) against the 40 uA target.

## 2. Cause

The bias amplifier that forces vdd/3 onto the set resistor had a systematic offset near 50 mV, because its load mirror sees unequal drain voltages, and the set resistor was 62 kohm rather than 60 kohm.

## 3. Fix

The amplifier inputs were lengthened to L = 2 um and its loads to L = 4 um, and the set resistor was shortened to L = 235 um. The pfdcp testbench then gives 39.2 uA at tt and 33.3 uA at ss_hot (schematic, no mismatch), with up/down mismatch of 1.5 % and 2.1 % over the control window.

When the cascodes were added (see the cp switch charge note) the divider became vdd/6 and the set resistor L = 126 um (28 kohm), which keeps the set transistor saturated under the cascode gate. The pump then gives 40.7 uA at tt, 32.1 uA at ss_hot and 50.6 uA at ff_cold at code 7 (pfdcp testbench, schematic, no mismatch). The spread follows vdd over the res_high_po corner by design, so that Icp R stays constant with the filter resistor.
