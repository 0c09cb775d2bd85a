# 5. Oscillator

The oscillator is a nine-stage multi-path gated ring (cell ring) fed by a tail bias (cell vbias). Every stage is an inverting core whose PMOS and NMOS inputs come separately from earlier taps, starved on both sides by a header on vtailp and a foot on vtail, and gated by series switches on ring_en. A 4-bit binary MIM bank at every tap sets one of 16 bands, and vctrl tunes within the band. The ring follows T_osc = 2 N T_inv / J_eff with N = 9, after "Noise Shaping Techniques for Analog and Time to Digital Converters Using Voltage Controlled Oscillators" (Straayer, 2008), section 3.2.1. Every figure in this section is from the schematic with estimated wire loads.

## 5.1 Ports

The ring and its bias have the following ports.

| Cell  | Port                     | Direction | Function |
|-------|--------------------------|-----------|----------|
| ring  | vdd, vss                 | supply    | 1.8 V and ground |
| ring  | vtail, vtailp            | in        | foot and header gate bias from vbias |
| ring  | band0 to band3           | in        | band code, binary, band0 the least significant bit |
| ring  | ring_en                  | in        | high runs the ring, low opens every stage so the taps float and hold |
| ring  | ring_rst                 | in        | high, with ring_en low, holds the primary-mode snapshot |
| ring  | ph0 to ph8               | out       | taps, stage i drives ph[i] |
| vbias | vdd, vss                 | supply    | 1.8 V and ground |
| vbias | vctrl                    | in        | loop filter voltage, loaded by one gate only |
| vbias | vtail, vtailp            | out       | foot and header bias, decoupled by 3.2 pF each |

The band code sense is that band 0 is the fastest and band 15 the slowest. Each set bit switches 1, 2, 4 or 8 MIM units (2 um by 2 um) onto every tap through an NMOS switch to vss.

## 5.2 Stage and weights

Each stage takes both of its look-backs J = {1, 3} on both sides. The weights below are the normalized drive strengths of section 3.2.1 of the cited thesis, with PMOS widths taken at 2.5 times the low-threshold NMOS width for equal strength.

| Device | Look-back | Weight | W (um) | L (um) | Model |
|--------|-----------|--------|--------|--------|-------|
| PMOS core | 3 | 0.35 | 10.5 | 0.15 | pfet_01v8 |
| PMOS core | 1 | 0.15 | 4.5  | 0.15 | pfet_01v8 |
| NMOS core | 3 | 0.20 | 2.4  | 0.15 | nfet_01v8_lvt |
| NMOS core | 1 | 0.30 | 3.6  | 0.15 | nfet_01v8_lvt |
| PMOS header (vtailp) | | | 64 | 0.3 | pfet_01v8 |
| PMOS switch (ring_en complement) | | | 48 | 0.15 | pfet_01v8 |
| NMOS foot (vtail) | | | 32 | 0.3 | nfet_01v8 |
| NMOS switch (ring_en) | | | 24 | 0.15 | nfet_01v8 |

The weighted J is 0.35 x 3 + 0.15 x 1 + 0.20 x 3 + 0.30 x 1 = 2.1. The core runs at the minimum length because the 1300 MHz top of the band plan could not be reached at 0.3 um; the header and foot, which carry the tail current, use twice the minimum length. The switches sit next to the rails and the header and foot next to the core. With the header outside the switch, the large node between them stored enough charge to feed the fast bands on its own, and vctrl then tuned band 0 by only 6.5 % over the window.

The single-stage delay was measured on the same stage wired as a plain ring, with both inputs of every stage taken from the tap before it, so that each tap carries the same gate load. At tt, band 3 and vctrl = 0.85 V the plain ring runs at 413.4 MHz (T_inv = 134.4 ps) and the multi-path ring at 786.4 MHz, which gives J_eff = 1.90 and an efficiency of 0.90 against the weighted J (scratch transient, schematic).

## 5.3 Ring modes

tools/ring_modes.py takes the weights and gives the small-signal growth of every mode of the ring, with phase step 2 pi k / 9 between adjacent taps. Growth and frequency are in units of the stage's total transconductance over its node capacitance. The table below holds the chosen weights with no stage loss (g0 = 0), the least favourable case.

| Mode k | Step (deg) | Growth | Frequency | Growth over primary |
|--------|-----------|--------|-----------|---------------------|
| 0      | 0         | -1.000 | 0.000     | -1.43 |
| 1, 8   | 40, 320   | -0.070 | 0.766     | -0.10 |
| 2, 7   | 80, 280   |  0.197 | 0.033     |  0.28 |
| 3, 6   | 120, 240  | -0.325 | 0.390     | -0.47 |
| 4, 5   | 160, 200  |  0.698 | 0.630     |  1.00 (primary) |

The primary mode (node i lagging node i-1 by 200 degrees) grows fastest. With look-back 3 alone the modes k = 1, 2, 4, 5, 7 and 8 grow at one rate, which is the ring split into three three-stage rings. The weight of 0.45 on look-back 1 makes modes 1 and 8 decay and slows modes 2 and 7 to 0.28 of the primary's growth at a frequency near zero, so they are drifts rather than a competing oscillation. Modes 2 and 7 decay once the stage's own output conductance exceeds 0.20 of its transconductance (`python3 tools/ring_modes.py --loss 0.2`). A clean decay of both with g0 = 0 would need a weight above 0.74 on look-back 1, and a weighted J near 1.5. By T_osc = 2 N T_inv / J_eff that costs about 29 % of the speed, which would bring the top of band 0 at ss_hot near 975 MHz, and an extracted ring at 0.8 of that would miss 800 MHz, so the weights are kept (estimate from the cited relation). The start-up bench judges the mode after release from reset.

## 5.4 Start and hold

An inverter inside the ring makes the complements of ring_en and ring_rst. With ring_en low every stage's switches are open and its tap floats. With ring_rst high small devices (0.42 um) hold ph0, ph2, ph4, ph6 and ph8 high and ph1, ph3, ph5 and ph7 low, which is one instant of the primary mode. vtail and vtailp stay live, so releasing the ring only closes the switches, and the first edge comes from ph0, whose look-backs ph8 and ph6 are both high.

## 5.5 Bias

vbias sums three currents into a summing diode (pfet_01v8_lvt, 64 um by 2 um). The V-to-I is a low-threshold NMOS (4 um by 2 um) on vctrl, degenerated by 10.3 kohm. A threshold-referenced floor holds one low-threshold gate-source voltage across 37 kohm through a two-transistor loop, fed by 5.6 uA from vdd. A supply-referenced floor flows through 75 kohm from vdd into an NMOS diode (8 um by 1 um) and is copied into the sum. The sum is copied once into the foot diode (2.4 um by 0.3 um), the foot diode is copied into the header diode (4.8 um by 0.3 um), and the ring's foot and header mirror them at 13.3 times. Both bias nodes carry 3.2 pF of MIM, so the ring's current steps do not reach vctrl through the V-to-I gate.

At vctrl = 0.85 V, 27 C and 1.80 V the three terms are listed below (operating point, schematic).

| Term | Current (uA) | Over temperature | Over supply |
|------|--------------|------------------|-------------|
| V-to-I | 13.9 | rises, its gate sits below the zero-TC point | none |
| Threshold floor | 16.7 | falls with the threshold and the resistor | none |
| Supply floor | 14.7 | rises slightly, its diode is in weak inversion | rises about 8 % a 5 % step |

At a fixed tail current the ring slows by about 5 % from -40 to 125 C and by about 5 % for every 5 % rise of the supply, because its swing follows the supply. The terms are weighted so that the sum rises by about that much in both cases. The sizes were chosen by a search on the drift testbench at tt and checked at ss_hot and ff_cold. The floor keeps the ring running with vctrl at 0 V: band 3 then runs at 551.4 MHz at tt, against 558.6 MHz at 0.45 V (scratch transient, schematic). The bias draws 157 uA (0.28 mW) at vctrl = 0.85 V and tt (operating point, schematic).

## 5.6 Tuning at tt

The tuning table below comes from `signoff sim signoff/argyle.toml ring --corner tt` (schematic, every tap loaded by one sky130_fd_sc_hd__inv_1). Kvco is the secant over the control window of 0.45 to 1.25 V, and the reach is the change from the mid-window frequency to either end of the window.

| Band | f at 0.45 V (MHz) | f at 0.85 V (MHz) | f at 1.25 V (MHz) | Kvco (MHz/V) | Reach down (%) | Reach up (%) |
|------|------|------|------|------|------|------|
| 0  | 993.1 | 1315.3 | 1673.1 | 850.1 | 24.5 | 27.2 |
| 1  | 793.1 | 1080.7 | 1420.8 | 784.5 | 26.6 | 31.5 |
| 2  | 651.9 | 897.6  | 1202.4 | 688.2 | 27.4 | 34.0 |
| 3  | 558.6 | 772.3  | 1046.8 | 610.2 | 27.7 | 35.5 |
| 4  | 487.3 | 672.6  | 914.4  | 534.0 | 27.6 | 36.0 |
| 5  | 435.5 | 600.6  | 819.4  | 479.9 | 27.5 | 36.4 |
| 6  | 393.4 | 541.4  | 739.0  | 431.9 | 27.3 | 36.5 |
| 7  | 360.0 | 494.7  | 675.3  | 394.1 | 27.2 | 36.5 |
| 8  | 331.1 | 453.7  | 618.9  | 359.8 | 27.0 | 36.4 |
| 9  | 307.6 | 421.0  | 574.0  | 332.9 | 26.9 | 36.3 |
| 10 | 287.1 | 392.3  | 534.4  | 309.1 | 26.8 | 36.2 |
| 11 | 269.6 | 368.0  | 501.4  | 289.8 | 26.7 | 36.3 |
| 12 | 253.8 | 346.0  | 471.2  | 271.7 | 26.6 | 36.2 |
| 13 | 240.2 | 327.1  | 445.2  | 256.2 | 26.6 | 36.1 |
| 14 | 227.9 | 310.0  | 421.5  | 242.0 | 26.5 | 35.9 |
| 15 | 216.9 | 294.9  | 400.7  | 229.7 | 26.5 | 35.9 |

Kvco is 0.65 to 0.80 of the mid-window frequency per volt. The largest step between adjacent mid-window frequencies is 21.7 % (band 0 to band 1). Ring and bias draw 2.70 mW at band 3, the band nearest 800 MHz, at mid-window.

## 5.7 Corners

The summary below is from the ring bench at each corner (schematic).

| Corner  | f_low_mhz | f_high_mhz | overlap_min_pct | reach_min_pct | step_max_pct | power_mw | Band for power |
|---------|-----------|------------|-----------------|---------------|--------------|----------|----------------|
| tt      | 216.9     | 1673.1     | 68.1            | 24.5          | 21.7         | 2.70     | 3 |
| ss_hot  | 171.1     | 1371.1     | 60.7            | 21.3          | 22.2         | 2.22     | 2 |
| ff_cold | 282.5     | 2093.8     | 76.0            | 27.4          | 20.7         | 3.49     | 4 |

The bands cover 400 to 800 MHz at every corner with more than 10 % to spare. The spread of the fastest band's top against tt is -18 % at ss_hot and +25 % at ff_cold, and of the slowest band's bottom -21 % and +30 %. At ss_hot the top reaches 1371 MHz, so an extracted ring still reaches 800 MHz down to 0.58 of its schematic speed. The least reach at ss_hot is that of band 0 (21.3 % upward), and band 1 reaches 24.6 %. Kvco is 0.54 to 0.71 of the frequency per volt at ss_hot and 0.77 to 0.90 at ff_cold.

## 5.8 Drift

The testbench ring_drift holds band 3 and vctrl = 0.85 V and runs the ring at -40, 27 and 125 C and at 1.71, 1.80 and 1.89 V, at the process and parasitic corner under test, whose own temperature and supply the sweep replaces. drift_temp_pct is the largest change from -40 to 125 C at any one supply, and drift_vdd_pct the largest change for one 5 % supply step at any one temperature, both as a share of the frequency at 27 C and 1.80 V. drift_max_pct is their sum. The table below holds the figures from bench/ring_drift.sp run by ngspice with the header that `signoff sim` writes for each corner (schematic).

| Corner  | f at 27 C, 1.80 V (MHz) | drift_temp_pct | drift_vdd_pct | drift_max_pct |
|---------|-------------------------|----------------|---------------|---------------|
| tt      | 774.6                   | 3.1            | 2.2           | 5.2 |
| ss_hot  | 650.7                   | 3.9            | 3.4           | 7.3 |
| ff_cold | 939.9                   | 6.1            | 2.0           | 8.1 |

The frequencies at tt over the grid are listed below.

| Temperature | 1.71 V (MHz) | 1.80 V (MHz) | 1.89 V (MHz) |
|-------------|--------------|--------------|--------------|
| -40 C       | 767.0        | 783.8        | 789.7        |
| 27 C        | 766.0        | 774.6        | 774.5        |
| 125 C       | 773.1        | 773.1        | 766.0        |

The residue differs with process. At ss the ring is more starved and runs faster when hot, and at ff it is less starved and runs slower when hot, so the bias is centred between them. At tt the drift is 7.1 % with vctrl at 0.45 V and 10.4 % at 1.25 V, where the V-to-I term dominates and its temperature rise is no longer balanced (scratch runs of the same testbench, schematic).

A band must reach half its largest adjacent step plus the drift on each side. With the figures above this is 10.9 + 5.2 = 16.1 % at tt, 11.1 + 7.3 = 18.4 % at ss_hot and 10.4 + 8.1 = 18.5 % at ff_cold, against least reaches of 24.5, 21.3 and 27.4 %.
