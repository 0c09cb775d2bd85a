# Loop bench: the ten-cycle transistor run

The first ten-cycle run of the whole core enabled the pump 2 ns before the first reference edge, after a pump-off preamble in which one feedback edge had found no reference edge. The detector's dn had been high since that edge, so the pump drew about 2.2 ns of down current at pump-on and vctrl fell by 100 mV in the first cycle. The phase error then swung between +0.6 and -0.8 ns over the ten cycles (scratch run at tt, schematic, first 5 uA pump at code 7). A clearing reference edge now follows the last feedback edge before pump-on while the pump is off, so the detector is idle when the pump is enabled (doc/notes/loop-bench-time.md, section 4).

The same run showed the ring creeping after release while its first bias settled, from 742 MHz in the first 10 ns to 798 MHz at 45 to 50 ns (band 3, vctrl = 0.808 V, pump off). With the faster bias the ring settles within about 25 ns of release, and the ring is counted from 25 ns to a pause at 40 ns, with the first reference edge after that.

With a step of 100 ps the error went from -100.4 ps to -76.5 ps and back to -90.5 ps over the ten cycles (loop bench at tt, schematic, code 7). A fit of the model's response shape to those errors puts the core's own lock point near -82 ps at the detector inputs, measured at vdd/2, against -25 ps in the settling run with the behavioural feedback edge. The loop therefore saw a step of only about 18 ps, and the comparison with the model read 100 %. The run now places the reference 300 ps after the feedback edges, and both runs are compared with the model about a final error fitted to each (bench/argyle_bench.py, step_error).

The whole core costs about 1.4 CPU s for each simulated nanosecond at tt with KLU (392 s for a 47 ns pump-off run and a 240 ns closed run), and about 1.7 times that with the default sparse solver.

At ff_cold the operating point of the whole core dropped the .ic on vctrl, so all three runs started at vctrl = 0.267 V instead of 0.909 V. The first pump-off run still read 799.9 MHz, the closed run slipped after the first reference edge and fb came every 29 ns (loop bench at ff_cold, schematic). The core's decks now hold vctrl with a bench switch (1 ohm on, 1e13 ohm off) through the operating point and open it 0.5 ns later. A 3 ns check of the pump-off deck at ff_cold then held 0.9094 V from the start. With the switch the loop bench locks at ff_cold, and every core run holds vctrl from the start (tran_first_ps = -298.4, tran_last_ps = -13.5, step_error_pct = 5.3, loop bench at ff_cold, schematic).
