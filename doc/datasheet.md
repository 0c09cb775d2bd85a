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

RESULTS_TABLE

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

restore converts two ring taps to full CMOS through two-inverter paths, each first stage 0.42/1.2 um so that a tap sees about 2.5 fF. obuf trims the duty cycle with two identical RC-starved stages of 5-bit MIM banks, the second taking the complement code, and drives the 200 fF load through a tapered driver. A fixed-time trim sized for 800 MHz covers only half its range at 400 MHz, so trim5 selects a second ramp path that doubles the step for low ratios (doc/notes/obuf-trim-range.md). dcd filters clk_out and its complement in two-pole RC integrators and compares them in a chopped comparator whose output is corrected for the swap.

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

LOOP_SECTION

## 9. Verification status

VERIFICATION_SECTION
