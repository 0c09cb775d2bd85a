# vbias poles inside the loop

## 1. Failure

A 10 mV step on vctrl reached the ring's frequency with a delay of 18.4 ns at tt, band 3 and 0.85 V, which is one pole near 8.6 MHz and a lag of 13 degrees at f_c = 2 MHz (scratch run of the bias-step method with the previous bias, schematic). The Design review of the argyle-loop plan (review of the first loop) found poles near 8 and 19 MHz at tt and a phase margin of 39 to 48 degrees over the corners. The loop budgets the bias at 6 degrees at tt and 4 degrees at ss_hot and ff_cold.

## 2. Cause

Both bias nodes carried 3.2 pF of MIM, and the diodes that set them were 1/13.3 of one ring stage's foot and header at about 45 uA. The summing diode and its copy were 64 um by 2 um each, 1.2 pF of gate on vm. From the operating point at tt the three nodes sat near 17 MHz (vtail), 11 MHz (vtailp) and 49 MHz (vm), in series on the header path.

## 3. Fix

The MIM capacitors were removed. The foot and header diodes are now 1/5.1 of a ring device at about 120 uA, fed by a summing copy at 2.6 times, so the ring's own gates (0.55 pF on vtail, 1.2 pF on vtailp) set the poles. The summing mirror was shortened to 1 um (32 um and 83.2 um wide), which puts vm near 110 MHz by the same estimate. The diode widths and currents scale together, so the scaling alone leaves the ring's current at a given vctrl as it was. The bias draws about 300 uA (0.54 mW) at vctrl = 0.85 V, 27 C and 1.80 V.

The bias-step bench now gives the figures below at the band nearest 800 MHz (schematic). With the capacitors gone the ring's switching leaves about 2 mV peak to peak on vtail and vtailp, because the kicks of the nine stages largely cancel. With the loop filter alone on vctrl (pump off) the kicks move vctrl by less than 0.2 uV peak to peak (scratch run at tt, band 3, schematic).

| Corner  | Band | f (MHz) | Delay (ns) | pole_mhz | lag_deg | Budget (deg) |
|---------|------|---------|------------|----------|---------|--------------|
| tt      | 3    | 833.9   | 3.40       | 46.8     | 2.45    | 6            |
| ss_hot  | 3    | 677.8   | 4.01       | 39.7     | 2.89    | 4            |
| ff_cold | 3    | 1052.0  | 2.69       | 59.3     | 1.93    | 4            |

A least-squares fit of two poles to the per-period frequency of a tt step, from a run at about 78 steps a period, gave 81 and 107 MHz and 2.5 degrees, against 46.7 MHz and 2.45 degrees for the single pole of the same run.

## 4. Attempt that moved the drift

The first version of the fix kept the three floor terms as they were. The 1 um summing copy has about twice the output conductance per unit current of the 2 um one, and its drain follows the supply, so the tail current rose about 0.7 % more for each 5 % supply step. Counted 90 ns after release with light loads, drift_max_pct at ss_hot went from 8.1 % with the previous bias to 9.6 %, against a limit of 10 % (scratch runs of the drift method, schematic). The supply floor resistor was then raised from 75 to about 90 kohm, and the threshold floor (37 to about 34 kohm) and the V-to-I (10.3 to about 9.9 kohm) were strengthened to keep the total, which brought ss_hot back to 8.9 % and ff_cold to 8.0 % in the same scratch runs. The drift testbench, counting from 200 ns with the core's loads, now gives drift_max_pct of 4.4 % at tt, 8.8 % at ss_hot and 8.0 % at ff_cold.

The foot diode and its copy were later rebuilt as series stacks of 0.3 um devices for their flicker noise, and a capacitor across the V-to-I's degeneration now adds a zero (note "vbias noise in the jitter budget").
