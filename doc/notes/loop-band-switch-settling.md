# Loop bench: ring settling after a band change

The tuning sweep first counted each band 1 ns after switching it in. Band 3 at vctrl = 0.85 V then read 831.6 MHz in the sweep, against 835.1 MHz for the same ring released at band 3 and counted 200 to 250 ns later (scratch deck at tt, schematic). A band change from 2 to 3 at a fixed vctrl shows why: the ring reads 831.4 MHz 1 to 4 ns after the change, 834.0 MHz 4 to 7 ns after, and 834.7 MHz from 10 ns on, because the switched plates take a few nanoseconds to reach their new levels. In the loop bench the ring of the whole core ran about 1.7 % off the lock frequency at the vctrl that the sweep gave (first bias, 814 MHz for 800 MHz).

The sweep now waits 3 ns after each band change, which leaves about 0.15 % and costs about 35 CPU s a corner at tt. The loop bench no longer uses the sweep. It counts only the band that its search keeps over the control levels, 40 ns or more after that band is switched in. The transistor run of the loop bench does not rely on the sweep for its start: a first pump-off run measures the ring's frequency at the settled vctrl of the settling run and moves vctrl by the measured gain before the run that places the reference edges.
