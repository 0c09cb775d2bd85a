# obuf: offset and bowing of the trim

## 1. Failure

The first cut trimmed the falling output edge with an RC-starved pull-up and the rising edge with an RC-starved pull-down. At tt the duty cycle at code 16 was 64.8 % at 800 MHz instead of about 50 %, and the step grew from 0.75 % at low codes to 1.2 % at high codes (testbench trim, schematic).

## 2. Cause

The ramp resistance of each stage was the kit resistor in series with the input device and the range switch. The PMOS devices of the pull-up path added far more resistance than the NMOS devices of the pull-down path, so the two stages did not cancel at the midpoint code. The slower pull-up ramp also did not settle within a half period at the highest codes.

## 3. Fix

Both stages now ramp upward through identical PMOS and resistor paths, with an inverter between them so that the second stage acts on the other edge. The second bank takes the complement code from five static inverters. Any process skew between PMOS and NMOS then shifts both edges alike. The restorer's first PMOS was widened from 0.84 to 1.2 um, which moved its threshold to mid-swing and took 2 % out of the untrimmed duty cycle. Code 16 now gives 50.39 % at 800 MHz and 50.31 % at 400 MHz, and every step is positive (testbench trim, schematic, tt).

A maximum time step of 25 ps also made the measured duty cycle jump by up to 0.9 % between codes. The testbench uses 10 ps, which agrees with a 5 ps run within 0.01 %.
