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

The reference receiver (refrx) is two CMOS inverters behind the 50 ohm source, with a delay of 115 ps rising and 119 ps falling and 5.4 uW at tt (scratch deck, schematic). The detector (pfd) stores each edge in a single-phase dynamic state stage of 2 to 8 um devices behind mid-threshold input inverters, and resets both through an o21ai_2, two inv_1 and an inv_4. Kit flip-flops were tried first and dropped, because the timing mismatch of their small internal devices set most of the phase-error spread (doc/notes/pfd-timing-mismatch.md). Once miss_arm is high, a flip-flop clocked a clkdlybuf4s50 delay after dn rises raises miss if dn is still high, which clears dn and gates the pump off until the next reference edge.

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

The oscillator, its bias, the band plan and the mode analysis are described in `doc/oscillator.md`, which is section 5 of this datasheet.

### 5.1 Mode check

modechk samples ph5 and ph4 on each rising edge of ph0 and raises mode_ok when ph5 is high and ph4 low, which is the order of the primary mode, where node i lags node i-1 by 200 degrees. The clock passes a buf_1 and each data tap an inv_1 ahead of two sky130_fd_sc_hd__dfxtp_1, which centres the flip-flops' decision on the ph0 edge. The smallest margin over the four tap edges is 75 degrees at 1300 MHz and 77.5 degrees at 290 MHz at every corner, from an aperture sweep of the netlisted schematic in 2.5 degree steps (doc/notes/modechk-aperture.md). The bench modechk drives the cell from a stand-in ring of kit inverters and reads the primary order as 1 and the split, reversed and third-harmonic orders as 0.

### 5.2 Start from reset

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
