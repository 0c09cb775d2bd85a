# argyle-loop datasheet

## 1. Description

argyle-loop is an integer-N charge-pump PLL for SKY130 at 1.8 V that multiplies a 50 MHz reference by N = 8 to 16 into one 400 to 800 MHz core clock. A tri-state detector of kit flip-flops drives a current-steering pump into a passive second-order filter. The filter voltage vctrl sets the tail current of a nine-stage multi-path gated ring, whose coarse frequency is one of 16 capacitor bands. A TSPC divider closes the loop, and a current-starved trim stage sets the duty cycle of the output driver. Every figure in this datasheet comes from the schematic with estimated wire loads, and each names the run that made it. No figure here comes from a model or an extracted layout.

## 2. Core ports

The core (`spice/argyle_core.spice`) has the following ports. Static codes are CMOS levels driven by the logic.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V within 5 %, ground |
| ref_in | in | 50 MHz reference from a 50 ohm source |
| ratio0 to ratio4 | in | divide ratio N, 8 to 16, binary |
| band0 to band3 | in | oscillator band, band 0 the fastest |
| icp0 to icp3 | in | pump current code, Icp = 5 uA x (code + 1) |
| trim0 to trim4 | in | duty trim code, 16 at mid-range |
| trim5 | in | trim range bit, high for low ratios (section 7) |
| pump_en | in | enables the pump |
| vc_preset | in | connects vctrl to the preset level near 0.85 V |
| ring_en, ring_rst | in | ring gate switches and snapshot hold (section 5.4) |
| miss_arm | in | arms the missing-reference flag once locked |
| swap | in | chops the duty detector's comparator |
| clk_out | out | core clock into the 200 fF clock-tree load |
| fb | out | divided clock, the detector's feedback input |
| early, late | out | lock window samples |
| miss | out | missing reference edge |
| mode_ok | out | ring runs in its primary mode |
| dcd_out | out | duty detector decision |
| vctrl | inout | filter node, for test only |

## 3. Results

Every row of `signoff/argyle.toml` is listed below with the figure that the named bench gave on the schematic. The rows of the specification come first, then the rows of the project's own. Ranges are over 8 mismatch samples, and a dash marks a corner at which the row is not judged.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|
| range_low | at most 400 MHz | 216.9 | 171.1 | 282.5 | ring | met |
| range_high | at least 800 MHz | 1673.1 | 1371.1 | 2093.8 | ring | met |
| band_overlap | at least 10 % | 68.1 | 60.7 | 76.0 | ring | met |
| primary_mode | 1 | 1 | 1 | 1 | start | met |
| primary_mode_mismatch | 1 in every sample | 1 | - | - | start | met |
| divider_ratios | 0 | 0 | 0 | 0 | divider | met |
| static_phase_error | -80 to 80 ps | -14.8 to 28.2 | -57.0 to 28.1 | -11.1 to 32.4 | pfdcp | met |
| lock_typical | 1 | 1 | - | - | loop | met |
| lock_every_corner | 1 | 1 | 0 | 1 | loop | open at ss_hot |
| power | at most 14 mW | 4.69 | - | - | loop | met |
| band_reach | at least 20 % | 24.5 | 21.3 | 27.4 | ring | met |
| ring_drift | at most 10 % | 5.2 | 7.3 | 8.1 | ring_drift | met |
| mode_order_fast, mode_order_slow | 0 | 0 | 0 | 0 | modechk | met |
| missing_reference_drop | at most 50 mV | 24.0 | 25.7 | 19.8 | missref | met |
| missing_reference_flag | 1 | 1 | 1 | 1 | missref | met |
| reset_pulse | 150 to 400 ps | 248 to 262 | 330 to 346 | 191 to 202 | pfdcp | met |
| lock_window_low | at least 150 ps | 179 to 197 | 243 to 271 | 123 to 150 | pfdcp | open at ff_cold |
| lock_window_high | at most 300 ps | 192 to 232 | 272 to 335 | 150 to 183 | pfdcp | open at ss_hot |
| pump_mismatch | at most 3 % | 0.59 to 3.30 | 1.01 to 3.16 | 1.12 to 3.49 | pfdcp | open |
| trim_range_800 | at least 6 % | 6.21 | 11.36 | 3.47 | trim | open at ff_cold |
| trim_range_400 | at least 6 % | 6.39 | 10.87 | 3.89 | trim | open at ff_cold |
| trim_step_800 | at most 0.5 % | 0.503 | 1.007 | 0.268 | trim | open |
| trim_step_400 | at most 0.5 % | 0.470 | 0.857 | 0.274 | trim | open at ss_hot |
| trim_monotonic_800, trim_monotonic_400 | at least 0 % | 0.37, 0.40 | 0.34, 0.66 | 0.21, 0.25 | trim | met |
| clock_edges | at most 80 ps | 63.7 | 74.8 | 56.4 | trim | met |
| duty_decision | 1 | 1 | 1 | 1 | trim | met |

The rows judged by the model (bandwidth, phase margin, lock time, lock report, loss of lock, jitter, reference spur, model agreement), the duty rows and the logic rows have no bench yet and stand in `signoff/pending`. The figures of the oscillator, drift, start, divider, trim and mode-check benches come from `signoff sim signoff/argyle.toml BENCH --corner C` runs of the leaves as committed. The pfdcp and missref figures come from the same command with 8 samples, and the loop figures from the loop bench in a whole `signoff run signoff/argyle.toml` (CI).

## 4. Detector, pump and filter

The reference receiver (refrx) is two CMOS inverters behind the 50 ohm source, with a delay of 102 ps rising and 114 ps falling and 4.2 uW at tt into the detector's input (`signoff sim bench/figures.toml refrx --corner tt`, schematic). The detector (pfd) stores each edge in a single-phase dynamic state stage of 2 to 8 um devices behind mid-threshold input inverters, and resets both through an o21ai_2, two inv_1 and an inv_4. Kit flip-flops were tried first and dropped, because the timing mismatch of their small internal devices set most of the phase-error spread (doc/notes/pfd-timing-mismatch.md). Once miss_arm is high, a flip-flop clocked a clkdlybuf4s50 delay after dn rises raises miss if dn is still high, which clears dn and gates the pump off until the next reference edge.

The pump (cp) steers cascoded mirrors of a unit current of vdd/6 over a 28 kohm res_high_po, the filter's resistor type, so Icp R holds over the resistor corner and Icp follows the supply. The code gives Icp = 5 uA x (code + 1). Each switch pair is driven by a cross-coupled latch so that both switches of a pair open before either closes, and a buffer holds the dump node at vctrl. vc_preset connects vctrl to 0.875 V, which presets a bare 28.7 pF in 107 ns and the filter in 820 ns, set by R C1 (scratch deck, tt). The lock window sampler (lockwin) clocks a copy of the detector stage on up and on dn, delays it through kit delay cells, and samples the other pulse to give early and late. The filter (lpf) is 18.0 kohm of res_high_po_1p41 in series with 28 pF of cap_mim_m3_1, and 0.52 pF of MIM with 25 fF of estimated wiring on vctrl.

The pfdcp bench (`signoff sim signoff/argyle.toml pfdcp --corner C --samples 8`, schematic) holds vctrl at 0.45, 0.85 and 1.25 V and finds the reference-to-feedback offset at which the net pump charge per cycle is zero. The table below gives the range over 8 mismatch samples at each corner.

| Corner | Static phase error (ps) | t_rst (ps) | w, smaller side (ps) | w, larger side (ps) | Up/down mismatch (%) |
|---|---|---|---|---|---|
| tt | -14.8 to +28.2 | 248 to 262 | 179 to 197 | 192 to 232 | 0.59 to 3.30 |
| ss_hot | -57.0 to +28.1 | 330 to 346 | 243 to 271 | 272 to 335 | 1.01 to 3.16 |
| ff_cold | -11.1 to +32.4 | 191 to 202 | 123 to 150 | 150 to 183 | 1.12 to 3.49 |
| Limit | -80 to +80 | 150 to 400 | at least 150 | at most 300 | at most 3 |

The static phase error and the reset pulse meet their limits. The window and the pump mismatch do not yet, after three recorded attempts (doc/notes/pfdcp-third-attempt.md). The window delay follows the corner by about 0.73 to 1.45 times, close to the factor of two between its limits, and the mismatch keeps a systematic excess of the up current of 1.5 to 2 %.

The missref bench (`signoff sim signoff/argyle.toml missref --corner C`, schematic) holds the loop at 0.85 V with the pump at code 7 and withholds one reference edge with miss_arm high. vctrl falls by 24.0 mV at tt, 25.7 mV at ss_hot and 19.8 mV at ff_cold, averaged over the next reference period, and miss rises at every corner.

## 5. Oscillator

The oscillator is a nine-stage multi-path gated ring (cell ring) fed by a tail bias (cell vbias). Every stage is an inverting core whose PMOS and NMOS inputs come separately from earlier taps, starved on both sides by a header on vtailp and a foot on vtail, and gated by series switches on ring_en. A 4-bit binary MIM bank at every tap sets one of 16 bands, and vctrl tunes within the band. The ring follows T_osc = 2 N T_inv / J_eff with N = 9, after "Noise Shaping Techniques for Analog and Time to Digital Converters Using Voltage Controlled Oscillators" (Straayer, 2008), section 3.2.1. Every figure in this section is from the schematic with estimated wire loads.

### 5.1 Ports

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

### 5.2 Stage and weights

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

### 5.3 Ring modes

tools/ring_modes.py takes the weights and gives the small-signal growth of every mode of the ring, with phase step 2 pi k / 9 between adjacent taps. Growth and frequency are in units of the stage's total transconductance over its node capacitance. The table below holds the chosen weights with no stage loss (g0 = 0), the least favourable case.

| Mode k | Step (deg) | Growth | Frequency | Growth over primary |
|--------|-----------|--------|-----------|---------------------|
| 0      | 0         | -1.000 | 0.000     | -1.43 |
| 1, 8   | 40, 320   | -0.070 | 0.766     | -0.10 |
| 2, 7   | 80, 280   |  0.197 | 0.033     |  0.28 |
| 3, 6   | 120, 240  | -0.325 | 0.390     | -0.47 |
| 4, 5   | 160, 200  |  0.698 | 0.630     |  1.00 (primary) |

The primary mode (node i lagging node i-1 by 200 degrees) grows fastest. With look-back 3 alone the modes k = 1, 2, 4, 5, 7 and 8 grow at one rate, which is the ring split into three three-stage rings. The weight of 0.45 on look-back 1 makes modes 1 and 8 decay and slows modes 2 and 7 to 0.28 of the primary's growth at a frequency near zero, so they are drifts rather than a competing oscillation. Modes 2 and 7 decay once the stage's own output conductance exceeds 0.20 of its transconductance (`python3 tools/ring_modes.py --loss 0.2`). A clean decay of both with g0 = 0 would need a weight above 0.74 on look-back 1, and a weighted J near 1.5. By T_osc = 2 N T_inv / J_eff that costs about 29 % of the speed, which would bring the top of band 0 at ss_hot near 975 MHz, and an extracted ring at 0.8 of that would miss 800 MHz, so the weights are kept (estimate from the cited relation). The start-up bench judges the mode after release from reset (section 5.10).

### 5.4 Start and hold

An inverter inside the ring makes the complements of ring_en and ring_rst. With ring_en low every stage's switches are open and its tap floats. With ring_rst high small devices (0.42 um) hold ph0, ph2, ph4, ph6 and ph8 high and ph1, ph3, ph5 and ph7 low, which is one instant of the primary mode. vtail and vtailp stay live, so releasing the ring only closes the switches, and the first edge comes from ph0, whose look-backs ph8 and ph6 are both high.

### 5.5 Bias

vbias sums three currents into a summing diode (pfet_01v8_lvt, 64 um by 2 um). The V-to-I is a low-threshold NMOS (4 um by 2 um) on vctrl, degenerated by 10.3 kohm. A threshold-referenced floor holds one low-threshold gate-source voltage across 37 kohm through a two-transistor loop, fed by 5.6 uA from vdd. A supply-referenced floor flows through 75 kohm from vdd into an NMOS diode (8 um by 1 um) and is copied into the sum. The sum is copied once into the foot diode (2.4 um by 0.3 um), the foot diode is copied into the header diode (4.8 um by 0.3 um), and the ring's foot and header mirror them at 13.3 times. Both bias nodes carry 3.2 pF of MIM, so the ring's current steps do not reach vctrl through the V-to-I gate.

At vctrl = 0.85 V, 27 C and 1.80 V the three terms are listed below (operating point, schematic).

| Term | Current (uA) | Over temperature | Over supply |
|------|--------------|------------------|-------------|
| V-to-I | 13.9 | rises, its gate sits below the zero-TC point | none |
| Threshold floor | 16.7 | falls with the threshold and the resistor | none |
| Supply floor | 14.7 | rises slightly, its diode is in weak inversion | rises about 8 % a 5 % step |

At a fixed tail current the ring slows by about 5 % from -40 to 125 C and by about 5 % for every 5 % rise of the supply, because its swing follows the supply. The terms are weighted so that the sum rises by about that much in both cases. The sizes were chosen by a search on the drift testbench at tt and checked at ss_hot and ff_cold. The floor keeps the ring running with vctrl at 0 V: band 3 then runs at 551.4 MHz at tt, against 558.6 MHz at 0.45 V (scratch transient, schematic). The bias draws 157 uA (0.28 mW) at vctrl = 0.85 V and tt (operating point, schematic).

### 5.6 Tuning at tt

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

### 5.7 Corners

The summary below is from the ring bench at each corner (schematic).

| Corner  | f_low_mhz | f_high_mhz | overlap_min_pct | reach_min_pct | step_max_pct | power_mw | Band for power |
|---------|-----------|------------|-----------------|---------------|--------------|----------|----------------|
| tt      | 216.9     | 1673.1     | 68.1            | 24.5          | 21.7         | 2.70     | 3 |
| ss_hot  | 171.1     | 1371.1     | 60.7            | 21.3          | 22.2         | 2.22     | 2 |
| ff_cold | 282.5     | 2093.8     | 76.0            | 27.4          | 20.7         | 3.49     | 4 |

The bands cover 400 to 800 MHz at every corner with more than 10 % to spare. The spread of the fastest band's top against tt is -18 % at ss_hot and +25 % at ff_cold, and of the slowest band's bottom -21 % and +30 %. At ss_hot the top reaches 1371 MHz, so an extracted ring still reaches 800 MHz down to 0.58 of its schematic speed. The least reach at ss_hot is that of band 0 (21.3 % upward), and band 1 reaches 24.6 %. Kvco is 0.54 to 0.71 of the frequency per volt at ss_hot and 0.77 to 0.90 at ff_cold.

### 5.8 Drift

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

### 5.9 Mode check

modechk samples ph5 and ph4 on each rising edge of ph0 and raises mode_ok when ph5 is high and ph4 low, which is the order of the primary mode, where node i lags node i-1 by 200 degrees. The clock passes a buf_1 and each data tap an inv_1 ahead of two sky130_fd_sc_hd__dfxtp_1, which centres the flip-flops' decision on the ph0 edge. The smallest margin over the four tap edges is 75 degrees at 1300 MHz and 77.5 degrees at 290 MHz at every corner, from an aperture sweep of the netlisted schematic in 2.5 degree steps (doc/notes/modechk-aperture.md). The bench modechk drives the cell from a stand-in ring of kit inverters and reads the primary order as 1 and the split, reversed and third-harmonic orders as 0.

### 5.10 Start from reset

The start bench begins at power-up with the filter at 0 V, band 8 and pump code 7. vc_preset is high from reset, and ring_rst is held with ring_en low for 32 reference cycles (640 ns), after which both change together. The ring is released in the primary mode at every corner and in 8 mismatch samples at tt, judged both by mode_ok and by the order of the nine tap edges.

## 6. Divider

The divider is a TSPC 2/3 prescaler clocked by vco_div, followed by a 3-bit down counter of kit cells that runs at half the clock or less, and a TSPC retiming flop on vco_div. N = 2P + S, where P = ratio[3:1] (000 counts as 8) and S = ratio0, so ratio4 is not needed inside the cell. The fb pulse is one VCO period wide and its rising edge follows a vco_div edge by a fixed delay. The divider has no reset and falls into its counting cycle from any power-up state.

The bench divider (`signoff sim signoff/argyle.toml divider --corner C`, schematic) clocks the cell at 880 MHz through two kit inverters and counts the output periods at every ratio from 8 to 16.

| Corner | count_errors | fb delay (ps) | Power at N = 16, 880 MHz (mW) |
|---|---|---|---|
| tt | 0 | 110.2 | 0.205 |
| ss_hot | 0 | 148.5 | 0.189 |
| ff_cold | 0 | 85.8 | 0.222 |

## 7. Output path

restore converts two ring taps to full CMOS through two-inverter paths, each first stage 0.42/1.2 um so that a tap sees about 2.5 fF. The ring is starved on both sides and its taps swing nearly rail to rail, so the restorer sets its threshold by sizing and needs no replica bias, and vbias has no vrep output. obuf trims the duty cycle with two identical RC-starved stages of 5-bit MIM banks, the second taking the complement code, and drives the 200 fF load through a tapered driver. A fixed-time trim sized for 800 MHz covers only half its range at 400 MHz, so trim5 selects a second ramp path that doubles the step for low ratios (doc/notes/obuf-trim-range.md). dcd filters clk_out and its complement in two-pole RC integrators and compares them in a chopped comparator whose output is corrected for the swap.

The trim bench (`signoff sim signoff/argyle.toml trim --corner tt`, schematic) gives the figures below at tt.

| Figure | Value | Limit of the project's own rows |
|---|---|---|
| trim range from code 16, 800 MHz, trim5 low | 6.21 % | at least 6 % |
| largest step, 800 MHz | 0.503 % | at most 0.5 % |
| trim range from code 16, 400 MHz, trim5 high | 6.39 % | at least 6 % |
| largest step, 400 MHz | 0.470 % | at most 0.5 % |
| fine range at 400 MHz (trim5 low) | 2.66 % | printed |
| clk_out edge, 20 to 80 %, 200 fF | 63.7 ps | at most 80 ps |
| duty at code 16, 800 MHz | 50.39 % | printed |
| restore and obuf power, 800 MHz | 1.36 mW | budget 3.1 mW |
| dcd decision at 48 % and 52 %, swap low and high | right | right |

The step of an RC-starved trim follows the RC product, which moves by about 45 % either way over the corners, so the step and range rows are not yet met at every corner (signoff/pending).

## 8. Closed loop

The loop bench (`python3 bench/argyle_bench.py loop`, run by signoff as the command bench loop with every leaf in its cell list) works at one corner from the header and cells that signoff supplies. It first measures what the loop needs on the same leaves: the ring's frequency at vctrl = 0.85 V by bisection over the bands, once the bias nodes have settled 100 ns after release; the gain of the band nearest 800 MHz over 0.65 to 1.05 V; a Newton step that places the preset at 800 MHz; and the pump current at the code that gives f_c = 2 MHz from Icp R Kvco / (2 pi N). It then runs the whole core (`spice/argyle_core.spice`) at N = 16 with the 200 fF load and the reference from a 50 ohm source with 200 ps edges. A first run with the pump off finds the feedback edges, and the reference edges of the closed run are placed 1 ns ahead of them at the detector, so the loop starts from its preset band and vctrl with a 1 ns phase error. The closed run lasts 55 reference cycles after the pump is enabled, with trap integration and a 25 ps step limit (50 steps a VCO cycle).

The phase error of each reference cycle is measured at the detector inputs by `bench/phase_error.py`, which has its own tests. The loop is locked when, over the last 16 reference cycles, every feedback edge lies within 100 ps of its reference edge and no cycle slipped. Power is the mean supply power of the whole core over the same 16 cycles.

The table below gives the figures of the loop bench at each corner, from a whole `signoff run signoff/argyle.toml` (CI, schematic).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked | 1 | 0 | 1 |
| final phase error (ps) | -69.5 | -162.3 | -22.1 |
| worst of the last 16 cycles (ps) | -99.6 | -199.0 | -31.7 |
| settled within 100 ps after (us) | 0.76 | not within the run | 0.38 |
| slipped cycles | 0 | 0 | 0 |
| power of the core with the 200 fF load (mW) | 4.69 | 4.10 | 5.69 |
| band | 3 | 2 | 5 |
| band frequency at vctrl = 0.85 V (MHz) | 840.1 | 798.4 | 828.4 |
| Kvco of the band (MHz/V) | 710 | 583 | 814 |
| preset vctrl (V) | 0.795 | 0.853 | 0.816 |
| pump code and current (uA) | 2, 15.5 | 3, 16.4 | 2, 19.2 |
| f_c from Icp R Kvco / (2 pi N) (MHz) | 1.97 | 1.71 | 2.80 |
| CPU time of the bench (min) | 16.6 | 15.4 | 21.6 |
| CPU time in a second whole run (min) | 15.3 | 14.2 | 20.1 |

The loop locks at tt and ff_cold. At tt it settles within 100 ps after 0.76 us, and the worst error over the last 16 cycles, -99.6 ps, is just inside the window, because the static error of the detector and pump at the preset vctrl adds about -70 ps to the slow tail of the filter zero. At ss_hot the response undershoots to about -0.5 ns after the 1 ns step and then settles on the slow tail of the filter zero, so it is still 0.16 ns from the reference at the end of the run. The same undershoot, smaller, shows at tt (plot below). Two departures from the plan's loop budget are known and not yet measured for their effect on the margin. The ring's bias nodes carry 3.2 pF each, which puts a pole between vctrl and the ring, and the ring's gain is 0.65 to 0.80 of f per volt rather than the planned 0.35 to 0.45. Both are to be taken into the model, whose sampled-loop margin is not built yet (signoff/pending).

![Lock transient at tt](plots/lock_transient_tt.png)

The plot is written by `make` from the tt run of the loop bench.

### 8.1 Swap sequence

The loop was first closed with behavioural fixtures for every leaf (`bench/fixtures/behavioural.spice`, a test fixture only), and the leaves were then swapped for their transistors one at a time. The loop locked after every swap of the second series. The record, with the failures met on the way, is in doc/notes/loop-swaps.md.

## 9. Verification status

CI (`.ci/run`) installs the Python packages, netlists every leaf, runs the tests of the phase-error measurement and of the schematics, and then runs `signoff run signoff/argyle.toml` whole, which simulates every bench at tt, ss_hot and ff_cold and the mismatch samples, and replants the divider fault. It prints `signoff/pending` and the time of each bench (`tools/bench_cpu.py`). The planted fault `tests/faults/div_swallow_bit.patch` wires the swallow gate of the divider to ratio1 instead of ratio0, which the divider row must catch.

The time of each bench in that run is given below. The times are CPU minutes where the bench measures them (loop) and otherwise the elapsed time of its single-threaded runs, which bounds the CPU time from above.

| Bench | Runs | Minutes |
|---|---|---|
| divider | 3 | 9.7 |
| loop | 3 | 53.7 |
| missref | 3 | 0.3 |
| modechk | 3 | 2.7 |
| pfdcp | 24 | 48.3 |
| ring | 3 | 3.6 |
| ring_drift | 3 | 0.8 |
| start | 11 | 4.2 |
| trim | 3 | 6.7 |
| total | 56 | 130.0 |

The whole run took 36 minutes of wall time on 8 cores, with the divider fault replanted at every corner (198 s). The loop bench is within the plan's 20 CPU minutes at tt and ss_hot and over it at ff_cold (21.6 minutes, and 20.1 in a second whole run of the same commit), and the pfdcp bench, with its 24 mismatch samples and an operating point that needs ngspice's transient fallback at ff_cold, costs four times the plan's 12 minutes.

The parts not built yet are the logic, the model, the jitter budget, the C bring-up code, the duty bench, the drawn ring, the flow, the other three faults, the crossing runs and the fine duty loop. Each stands in `signoff/pending`, with every row that is not met.
