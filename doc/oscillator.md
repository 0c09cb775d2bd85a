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

The primary mode (node i lagging node i-1 by 200 degrees) grows fastest. With look-back 3 alone the modes k = 1, 2, 4, 5, 7 and 8 grow at one rate, which is the ring split into three three-stage rings. The weight of 0.45 on look-back 1 makes modes 1 and 8 decay and slows modes 2 and 7 to 0.28 of the primary's growth at a frequency near zero, so they are drifts rather than a competing oscillation. Modes 2 and 7 decay once the stage's own output conductance exceeds 0.20 of its transconductance (`python3 tools/ring_modes.py --loss 0.2`). A clean decay of both with g0 = 0 would need a weight above 0.74 on look-back 1, and a weighted J near 1.5. The start-up bench judges the mode after release from reset.

## 5.4 Start and hold

An inverter inside the ring makes the complements of ring_en and ring_rst. With ring_en low every stage's switches are open and its tap floats. With ring_rst high small devices (0.42 um) hold ph0, ph2, ph4, ph6 and ph8 high and ph1, ph3, ph5 and ph7 low, which is one instant of the primary mode. vtail and vtailp stay live, so releasing the ring only closes the switches, and the first edge comes from ph0, whose look-backs ph8 and ph6 are both high.

## 5.5 Bias

vbias converts vctrl into a current with a low-threshold NMOS (4 um by 1 um) degenerated by 18.1 kohm of res_high_po_0p35, and adds a floor current through a second 18.1 kohm resistor from vtailp to vss. The sum flows in the header diode (4.8 um by 0.3 um), is copied once into the foot diode (2.4 um by 0.3 um), and the ring's header and foot mirror it at 13.3 times. The floor keeps the ring running with vctrl at 0 V: band 3 then runs at 634.7 MHz at tt, against 634.9 MHz at 0.45 V, because the V-to-I is nearly off at the bottom of the window (scratch transient, schematic). Both bias nodes carry 3.2 pF of MIM, so the ring's current steps do not reach vctrl through the V-to-I gate. The bias draws 87 uA (0.16 mW) at vctrl = 0.85 V and tt (operating point, schematic).

## 5.6 Tuning at tt

The tuning table below comes from `signoff sim signoff/argyle.toml ring --corner tt` (schematic, every tap loaded by one sky130_fd_sc_hd__inv_1). Kvco is the secant over the control window of 0.45 to 1.25 V.

| Band | f at 0.45 V (MHz) | f at 0.85 V (MHz) | f at 1.25 V (MHz) | Kvco (MHz/V) |
|------|------|------|------|------|
| 0  | 1079.8 | 1292.7 | 1509.9 | 537.6 |
| 1  | 884.3  | 1072.6 | 1275.4 | 488.8 |
| 2  | 736.4  | 899.3  | 1079.1 | 428.4 |
| 3  | 634.9  | 778.4  | 939.7  | 381.0 |
| 4  | 555.0  | 680.5  | 822.9  | 334.9 |
| 5  | 496.2  | 608.9  | 737.7  | 301.8 |
| 6  | 447.9  | 549.4  | 665.8  | 272.4 |
| 7  | 409.3  | 502.2  | 608.9  | 249.4 |
| 8  | 375.7  | 460.5  | 558.1  | 228.0 |
| 9  | 348.5  | 427.2  | 517.8  | 211.6 |
| 10 | 324.7  | 397.8  | 482.1  | 196.7 |
| 11 | 304.3  | 372.8  | 451.8  | 184.3 |
| 12 | 286.0  | 350.2  | 424.2  | 172.8 |
| 13 | 270.1  | 330.8  | 400.7  | 163.2 |
| 14 | 255.8  | 313.1  | 379.2  | 154.3 |
| 15 | 243.1  | 297.6  | 360.4  | 146.6 |

Kvco is 0.41 to 0.49 of the mid-window frequency per volt. The largest step between adjacent mid-window frequencies is 20.5 % (band 0 to band 1). Ring and bias draw 2.58 mW at band 3, the band nearest 800 MHz, at mid-window.

## 5.7 Corners

The summary below is from the ring bench at each corner (schematic).

| Corner  | f_low_mhz | f_high_mhz | overlap_min_pct | reach_min_pct | power_mw | Band for power |
|---------|-----------|------------|-----------------|---------------|----------|----------------|
| tt      | 243.1     | 1509.9     | 50.0            | 16.5          | 2.58     | 3 |
| ss_hot  | 207.2     | 1314.4     | 32.2            | 11.8          | 2.22     | 2 |
| ff_cold | 300.5     | 1797.0     | 64.7            | 19.8          | 3.24     | 4 |

The bands cover 400 to 800 MHz at every corner. The measured spread of the fastest band's top against tt is -13 % at ss_hot and +19 % at ff_cold, and of the slowest band's bottom -15 % and +24 %, which replaces the plan's assumed plus or minus 35 %. At ss_hot the top reaches 1314 MHz, so an extracted ring still reaches 800 MHz down to 0.61 of its schematic speed. Every band reaches 15.1 % or more at ss_hot except bands 0 (11.8 %) and 1 (13.8 %), which are less starved than the rest. At ff_cold Kvco rises to 0.53 to 0.59 of the frequency per volt.

## 5.8 Drift

The drift was measured at tt on band 3 with vctrl held at 0.85 V, by scratch transients with the temperature or the supply changed (schematic).

| Condition        | f (MHz) | Change from 27 C, 1.80 V |
|------------------|---------|--------------------------|
| 27 C, 1.80 V     | 786.4   | 0 |
| -40 C, 1.80 V    | 723.4   | -8.0 % |
| 125 C, 1.80 V    | 868.8   | +10.5 % |
| 27 C, 1.71 V     | 744.9   | -5.3 % |
| 27 C, 1.89 V     | 820.9   | +4.4 % |

A band chosen at -40 C that heats to 125 C runs 20.1 % faster at the same vctrl, and a supply falling by 5 % slows it by 5.3 %. With the largest step of 20.5 %, a band needs a reach of 10.3 % plus the drift on each side, 30.4 % for the full temperature swing. The bands reach 16.5 % at tt, so the drift rule is not met. The drift comes from the bias: both the V-to-I and the floor rise as the thresholds fall with temperature. A floor current that falls with temperature, for example one referenced to a threshold over a resistor, is the planned change.
