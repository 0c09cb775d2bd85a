# Loop bench: bias settling between control levels

The tuning run releases the ring once and steps vctrl by 0.2 V between its five control levels, with 40 ns before the first count of each level. With the bias as first built, the bench's own step fit gives a double pole near 12.1 MHz at tt (schematic), and a double pole at that frequency still carries about 20 % of a step after 40 ns. The first band counted after each level change therefore reads part of the way between its old and new frequency. Band 0 at 0.45 V read 1151.7 MHz with a 4.5 ns count window and 1145.4 MHz with a 10 ns window (two tuning runs at tt), which shows the tail still moving.

The bench prints the residual of a step at the end of the settling time from its own pole fit (tuning_settle_residual_pct), so a bias that is too slow for the sweep is visible in every run. A bias with its poles above about 40 MHz leaves under 0.1 %, which the faster bias of the plan meets. The settling time is kept at 40 ns because each further 10 ns costs about 9 CPU s a corner.
