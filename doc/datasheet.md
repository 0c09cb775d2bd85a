# argyle-loop datasheet

## 1. Description

argyle-loop is an integer-N charge-pump PLL for SKY130 at 1.8 V that multiplies a 50 MHz reference by N = 8 to 16 into one 400 to 800 MHz core clock. A tri-state detector drives a current-steering pump with a 5-bit code into a passive second-order filter. The filter voltage vctrl sets the tail current of a nine-stage multi-path gated ring, whose coarse frequency is one of 16 capacitor bands. A TSPC divider closes the loop, and a current-starved trim stage sets the duty cycle of the output driver. A logic block in SystemVerilog (section 8) starts the ring in its primary mode, searches the band, closes the loop with the pump code of the band, trims the duty cycle and reports lock through a register block.

The loop dynamics are judged on a real-number model of the loop wrapped around the logic (section 9). The model takes its parameters from the blocks, measured by the model bench at the same corner. The ring core is drawn in Magic (section 5.11), and every bench simulates its extraction with capacitance. The other blocks are schematics with estimated wire loads. Each figure names the run that made it and says whether it is from the model, the schematic or the extracted ring.

## 2. Core ports

The core (`spice/argyle_core.spice`) has the following ports. Static codes are CMOS levels driven by the logic.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V within 5 %, ground |
| ref_in | in | 50 MHz reference from a 50 ohm source |
| ratio0 to ratio4 | in | divide ratio N, 8 to 16, binary |
| band0 to band3 | in | oscillator band, band 0 the fastest |
| icp0 to icp4 | in | pump current code, Icp = 2.5 uA x (code + 1) |
| trim0 to trim4 | in | duty trim code, 16 at mid-range |
| trim5 | in | trim range bit, high for low ratios (section 7) |
| pump_en | in | enables the pump |
| vc_preset | in | closes the NMOS switch from vctrl to the preset level near 0.85 V |
| ring_en, ring_rst | in | ring gate switches and snapshot hold (section 5.4) |
| miss_arm | in | arms the missing-reference flag and the early cut of the pump's dn |
| swap | in | chops the duty detector's comparator |
| clk_out | out | core clock into the 200 fF clock-tree load |
| fb | out | divided clock, the detector's feedback input |
| early, late | out | lock window samples |
| miss | out | missing reference edge |
| mode_ok | out | ring runs in its primary mode |
| dcd_out | out | duty detector decision |
| vctrl | inout | filter node, for test only |

## 3. Results

Every row of `signoff/argyle.toml` and of the included `signoff/argyle.limits.toml` is listed below with the figure of the named bench. The rows of the specification come first, then the rows of the project's own. Ranges are over 8 mismatch samples, a dash marks a corner at which the row is not judged, and "pending" marks a figure that no run of the present design has given yet. The figures come from CI's whole signoff run on a clean clone. Every bench simulates the extracted ring (section 5.11) with the schematics of the other blocks, so every row that the ring enters is from the extracted ring. The model rows come from the model bench, whose parameters are measured on those netlists at the same corner. The rows of the project's own that the ring does not enter (trim, dcd, leak, missref, pfdcp, divider, modechk) are from the schematic. The jitter rows are the estimate of section 9.6. signoff's own table labels these figures schematic, because the ring's netlist is the project's merged extraction (key extracted) rather than signoff's.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|
| range_low | at most 400 MHz | 240.3 | 190.0 | 306.4 | ring | met |
| range_high | at least 800 MHz | 1093.5 | 888.0 | 1351.9 | ring | met |
| band_overlap | at least 10 % | 86.21 | 82.72 | 89.42 | ring | met |
| primary_mode | 1 | 1 | 1 | 1 | start | met |
| primary_mode_mismatch | 1 in every sample | 1 | - | - | start | met |
| divider_ratios | 0 | 0 | 0 | 0 | divider | met |
| bandwidth_low | at least 1.2 MHz | 1.46 | 1.90 | 2.05 | model | met |
| bandwidth_high | at most 3.0 MHz | 2.23 | 2.50 | 2.57 | model | met |
| phase_margin | at least 55 deg | 69.97 | 67.83 | 69.12 | model | met |
| lock_time | at most 40 us | 16.78 | 17.30 | 16.52 | model | met |
| lock_report | at most 32 cycles | 26 | 26 | 26 | model | met |
| loss_of_lock | at most 8 cycles | 6 | 7 | 6 | model | met |
| jitter | at most 12 ps | 10.86 | - | - | model | met |
| jitter_stretch | at most 9 ps, stretch | 10.86 | - | - | model | missed, stretch |
| reference_spur | at most -35 dBc | -99.67 | -92.09 | -99.68 | model | met |
| static_phase_error | -80 to 80 ps | -41.33 to 55.39 | -72.59 to 68.73 | -30.49 to 26.40 | pfdcp | met |
| duty_trimmed | 48 to 52 % | pending | pending | pending | duty | not built |
| duty_trimmed_stretch | 49 to 51 %, stretch | pending | pending | pending | duty | not built |
| duty_untrimmed | printed, stretch | pending | pending | pending | duty | not built |
| lock_typical | 1 | 1 | - | - | loop | met |
| lock_every_corner | 1 | 1 | 1 | 1 | loop | met |
| power | at most 14 mW | 6.71 | - | - | loop | met |
| model_agreement | at most 20 % | 8.18 | 5.10 | 8.17 | loop | met |
| logic_bench | 0 | 0 | 9 | 0 | model | missed at ss_hot, pending |
| logic_reset | 0 | 0 | - | - | reset | met |
| flow_setup | at least 0 ns | 0.275 | - | - | flow | met |
| flow_hold | at least 0 ns | 0.107 | - | - | flow | met |
| flow_route | 0 | 0 | - | - | flow | met |
| trim_range_800 | at least 6 % | 6.18 | 11.39 | 3.50 | trim | open at ff_cold |
| trim_range_400 | at least 6 % | 6.23 | 10.64 | 3.83 | trim | open at ff_cold |
| trim_step_800 | at most 0.5 % | 0.469 | 0.924 | 0.251 | trim | open at ss_hot |
| trim_step_400 | at most 0.5 % | 0.466 | 0.808 | 0.291 | trim | open at ss_hot |
| trim_monotonic_800 | at least 0 % | 0.380 | 0.662 | 0.208 | trim | met |
| trim_monotonic_400 | at least 0 % | 0.383 | 0.648 | 0.237 | trim | met |
| clock_edges | at most 80 ps | 63.78 | 74.63 | 56.26 | trim | met |
| duty_decision | 1 | 1 | 1 | 1 | dcd | met |
| mode_order_fast | 0 | 0 | 0 | 0 | modechk | met |
| mode_order_slow | 0 | 0 | 0 | 0 | modechk | met |
| ring_drift | at most 10 % | 4.44 | 4.00 | 7.55 | ring_drift | met |
| bias_lag_typical | at most 6 deg | 1.56 | - | - | bias_step | met |
| bias_lag_corners | at most 4 deg | - | 2.24 | 1.32 | bias_step | met |
| band_reach | at least 20 % | 26.34 | 25.11 | 27.90 | ring | met |
| mode_after_band_steps | 1 | 1 | 1 | 1 | ring | met |
| pump_leak | at most 1 nA | 0.002 to 0.103 | 0.002 to 0.103 | 0.002 to 0.103 | leak | met |
| missing_reference_drop | at most 50 mV | 7.20 | 7.17 | 5.45 | missref | met |
| missing_reference_flag | 1 | 1 | 1 | 1 | missref | met |
| missref_wrong_sign | 0 | 0 | 0 | 0 | missref | met |
| missref_false_miss | 0 | 0 | 0 | 0 | missref | met |
| missref_flag_free_lead_tt | at least 0.87 ns | 0.95 | - | - | missref | met |
| missref_flag_free_lead_ss_hot | at least 0.81 ns | - | 1.25 | - | missref | met |
| missref_flag_free_lead_ff_cold | at least 0.62 ns | - | - | 0.70 | missref | met |
| filter_lead | at least 68 deg | 73.21 | 72.86 | 72.08 | lpf | met |
| divider_mid_count | 0 | 0 | 0 | 0 | divider | met |
| logic_sequence | 0 | 0 | - | - | sequence | met |
| c_bringup | 0 | 0 | 0 | 0 | model | met |
| lock_window_low | at least 150 ps | 237.6 to 267.3 | 329.2 to 379.7 | 190.2 to 208.8 | pfdcp | met |
| lock_window_high | at most 300 ps | 257.9 to 287.5 | 356.8 to 402.9 | 198.3 to 222.0 | pfdcp | open at ss_hot |
| reset_pulse | 150 to 400 ps | 247.2 to 260.4 | 327.5 to 348.0 | 190.7 to 199.4 | pfdcp | met |
| pump_mismatch | at most 3 % | 0.59 to 2.63 | 0.35 to 2.41 | 0.69 to 2.41 | pfdcp | met |

Every figure in the table comes from one whole `signoff run signoff/argyle.toml` of CI (`.ci/run` on a clean clone of main), with the detector's early dn cut, the flow, the C bring-up code and the pump table on the pump's gain near lock built (run of 5e0a177). The same figures are given by `signoff sim signoff/argyle.toml BENCH --corner C` for each bench. The pump_leak figures span the four temperature and supply points at each corner, and the pfdcp figures the 8 mismatch samples at codes 2 and 5, the pump table's lowest and highest codes. Every row that is open or not built stands in `signoff/pending`.

## 4. Detector, pump and filter

The reference receiver (refrx) is two CMOS inverters behind the 50 ohm source, with a delay of 102 ps rising and 114 ps falling and 4.2 uW at tt into the detector's input (`signoff sim bench/figures.toml refrx --corner tt`, schematic). The detector (pfd) stores each edge in a single-phase dynamic state stage of 2 to 8 um devices behind mid-threshold input inverters, and resets both through an o21ai_2, two inv_1 and an inv_4. An NMOS gate load (1.4 by 0.5 um) on the reference side's first inverter slows that side so that the static phase error centres on zero over the control window (doc/notes/pfdcp-static-error-centre.md). Kit flip-flops were tried first and dropped, because the timing mismatch of their small internal devices set most of the phase-error spread (doc/notes/pfd-timing-mismatch.md). Once miss_arm is high, a flip-flop clocked a clkdlybuf4s50 and a clkdlybuf4s25 delay after dn rises raises miss if dn is still high. miss resets dn, and while miss is set and the divider's fb_mid is low the detector is held in reset, so a reference edge in the first half of the fb period only clears the flag, and one in the second half sets up as usual. A pulse from each rising edge of ref_clk clears miss, never the level of ref_clk, so a reference stopped high is caught like one stopped low, and the flip-flop gets no clock while miss is set (doc/notes/pfd-missing-edge-rule.md). The pump is not turned off by miss itself but by the detector's output cut, an a31o_1 that is high while miss is set, and also from an early tap of dn (a clkdlybuf4s25 after the flag's copy of dn) until a reference edge raises up. The pump's dn charge after a missing edge therefore ends at the early tap, while the flag's sample stays late enough for the largest leads that the loop meets (doc/notes/pfd-early-cut.md).

The receiver has no glitch rejection, and the detector answers a runt on the reference as an early reference edge, as any tri-state detector does. In the deck of the design review's finding H5 (Design review of the argyle-loop plan, section "Review of the missing-edge landing"), a runt of 0.3 ns gave an up pulse of 5 to 9 ns at every corner on the schematic, a figure that no bench of the project reruns, and the loop corrects the phase that it leaves over the following cycles like any other phase step. A reference that can carry runts needs clean-up ahead of ref_in.

The pump (cp) steers cascoded mirrors of a unit current of vdd/6 over a 28 kohm res_high_po_1p41, the filter's resistor type, so Icp R holds over the resistor corner and Icp follows the supply. The 5-bit code (icp0 to icp4) gives Icp = 2.5 uA x (code + 1), from 2.5 to 80 uA. Every mirror device is one 2.5 uA unit (PMOS W = 32 um, L = 2 um, NMOS W = 12 um, L = 2 um). Each code bit switches 1, 2, 4, 8 or 16 units, and one unit is always on. The PMOS reference holds 4 units and the NMOS reference 16, and each reference carries an always-on copy of the code switch so that both sides of every mirror see the same switch drop. The NMOS cascode gate offset (XRCN) was lengthened from 8.25 to 10.25 um to give the NMOS mirrors drain headroom at ss_hot. The output cascodes are sized for the references' current density at code 7, so at code 31 the PMOS cascode leaves saturation at vctrl = 1.25 V and the mismatch reaches 5.7 % at ss_hot (scratch operating-point deck, schematic, nominal). The pump table uses codes 2 to 5.

Each switch pair is driven by a cross-coupled latch so that both switches of a pair open before either closes, and a buffer holds the dump node at vctrl. While both are open the unit current charges the switch node, which empties into vctrl as a spike when the vctrl switch closes. The switch closes about 200 ps after up rises and opens about 100 ps after it falls, so at lock the end of each pulse falls on the spike, and near lock the net charge per cycle grows by 1.11 to 1.89 times the DC current for each picosecond of offset (section 9.4, doc/notes/loop-pump-gain-near-lock.md). The buffer's tail is eight devices (about 3.3 uA) and its PMOS loads are 16 um by 2 um. The dump node sits above vctrl by the offsets below (scratch operating-point deck at tt, schematic, pump idle at code 5).

| vctrl (V) | Dump offset (mV) |
|---|---|
| 0.45 | 15.4 |
| 0.85 | 5.7 |
| 1.25 | -2.3 |

vc_preset closes one NMOS switch (W = 32 um, nf = 8) between vctrl and a resistive divider tap. While vc_preset is low its gate is at vss, at least 0.45 V below both of its terminals, so it does not conduct at fast process and high temperature as the former PMOS switch did (doc/notes/cp-preset-leak.md). The preset bench asserts vc_preset with vctrl at 0 V and gives the time until vctrl is within 5 mV of its final level, into 28.7 pF alone (C1 plus C2) and into the filter with the ring bias (`signoff sim bench/figures.toml preset --corner C`, schematic, code 5).

| Corner | Preset level (V) | Bare 28.7 pF (ns) | Filter and bias (ns) |
|---|---|---|---|
| tt | 0.875 | 111 | 1095 |
| ss_hot | 0.847 | 151 | 1509 |
| ff_cold | 0.898 | 80 | 744 |

The leak bench holds vctrl at 0.45, 0.85 and 1.25 V with the pump idle, enabled and then disabled, and vc_preset low, and gives the largest current into vctrl (`signoff sim signoff/argyle.toml leak --corner C --at temp=-40,125 --at vdd=1.71,1.89`, schematic). The figures below are the same at every corner, within 0.001 nA.

| Temperature | 1.71 V (nA) | 1.89 V (nA) |
|---|---|---|
| -40 C | 0.0020 | 0.0019 |
| 125 C | 0.103 | 0.103 |

The former transmission gate passed 1185 nA at vctrl = 0.45 V and 555 nA at 0.85 V at ff, 125 C and 1.71 V in the same bench (schematic).

The filter bench (`signoff sim signoff/argyle.toml lpf --corner C`, schematic) drives vctrl with an AC current, the idle pump and the ring bias on the node, and gives the filter's phase lead over an integrator at the plan's f_c of 2 MHz, which the phase-margin sum needs to be at least 68 degrees (55 for the margin, 7.2 for the sampling delay and 6 for the bias): 73.2 degrees at tt, 72.9 at ss_hot and 72.1 at ff_cold, with a zero of 331, 246 and 448 kHz.

The lock window sampler (lockwin) clocks a copy of the detector stage on up and on dn, delays it through kit delay cells, and samples the other pulse to give early and late. Its nets carry estimated wire loads of 1 to 5 fF. The filter (lpf) is 18.0 kohm of res_high_po_1p41 in series with 28 pF of cap_mim_m3_1, and 0.52 pF of MIM with 25 fF of estimated wiring on vctrl.

The pfdcp bench (`signoff sim signoff/argyle.toml pfdcp --corner C --samples 8`, schematic) runs the detector, the lock window and the pump into the filter with the ring bias on vctrl, and takes fb through a copy of the divider's output stage. It sets vctrl to 0.45, 0.85 and 1.25 V and finds the reference-to-feedback offset at which the net pump charge per cycle is zero, at codes 2 and 5, the pump table's lowest and highest codes. The static phase error is the offset between ref_clk, after the receiver, and fb at the detector's inputs. Measured from ref_in at the pins, it also holds the receiver's delay.

The table below gives the range over 8 mismatch samples at each corner, at codes 2 and 5, for the detector with the early cut of the pump and the later flag sample (`signoff sim signoff/argyle.toml pfdcp --corner C --samples 8`, schematic). The window is measured at code 2. At codes 6 and 8, the table's former range, the static phase error spread over -33.1 to +44.6 ps at tt, -52.1 to +55.0 ps at ss_hot and -23.9 to +25.8 ps at ff_cold, so the lower codes widen it by about a third.

| Corner | Static phase error (ps) | t_rst (ps) | w, smaller side (ps) | w, larger side (ps) | Up/down mismatch (%) |
|---|---|---|---|---|---|
| tt | -41.3 to +55.4 | 247.2 to 260.4 | 237.6 to 267.3 | 257.9 to 287.5 | 0.59 to 2.63 |
| ss_hot | -72.6 to +68.7 | 327.5 to 348.0 | 329.2 to 379.7 | 356.8 to 402.9 | 0.35 to 2.41 |
| ff_cold | -30.5 to +26.4 | 190.7 to 199.4 | 190.2 to 208.8 | 198.3 to 222.0 | 0.69 to 2.41 |
| Limit | -80 to +80 | 150 to 400 | at least 150 | at most 300 | at most 3 |

The static phase error, the reset pulse, the smaller side of the window and the mismatch meet their limits. The error at zero charge follows vctrl, from its most negative at 0.45 V to its most positive at 1.25 V, by about 60 ps at ss_hot; with the detector's missing-edge cells it sat wholly on the negative side (-82.8 to -38.8 ps at ss_hot, one sample past -80 ps), and an NMOS gate load on the reference input inverter's output now slows the reference side so that the spread centres on zero (doc/notes/pfdcp-static-error-centre.md). The same delay widens the early side of the window, so the window sampler's up side takes a clkdlybuf4s15 in place of its clkdlybuf4s18. The larger side of the window meets 300 ps at tt and ff_cold and reaches 402.9 ps at ss_hot, where it exceeded 300 ps in every sample before, after three recorded attempts (doc/notes/pfdcp-third-attempt.md); the row stands in signoff/pending. CI's whole run before the early cut gave 400.8 ps there on the former draw. At nominal the window's sides are unchanged by the cut (348.21 and 362.41 ps at ss_hot against 348.10 and 362.41 ps before, same deck), and the static phase error moved from -28.7 to -31.6 ps at ss_hot and from 24.2 to 24.1 ps at tt, from the cut gate's input on upb. The window is set by the detector and the sampler alone, and the sampler's kit delay cells spread by 0.73 to 1.45 times over the corners, close to the factor of two between the window's limits.

The missref bench (`signoff sim signoff/argyle.toml missref --corner C`, schematic) holds vctrl at 0.85 V with the pump at code 8, above the pump table's highest code of 5, into the filter and the ring bias, with miss_arm high and fb and fb_mid from ideal sources with the divider's timing at N = 16. With one reference edge withheld, the reference stopped high, or the reference stopped low, miss rises in every case. With fb 0.5, 1, 1.5, 3 or 8 ns ahead of the reference, 1.5 ns behind it, or 0.2 ns late after a withheld edge, the net pump charge over the next two periods has the sign of the phase error at every corner, and no flag rises in the locked cycles. Short runs at fb leads of 0.3, 0.7 and 1.2 ns, then a bisection on a 0.05 ns grid, give the largest lead below the first one that raises the flag (missref_lead_free_ns). The table below gives the figures of the present detector, with the early cut of the pump and the later flag sample.

| Corner | vctrl drop (mV) | Flag after dn (ns) | dn state ends (ns) | Largest flag-free lead (ns) | First flagged lead (ns) | missref_wrong_sign | missref_false_miss |
|---|---|---|---|---|---|---|---|
| tt | 7.20 | 0.960 | 1.205 | 0.95 | 1.00 | 0 | 0 |
| ss_hot | 7.17 | 1.214 | 1.591 | 1.25 | 1.30 | 0 | 0 |
| ff_cold | 5.45 | 0.732 | 0.882 | 0.70 | 0.75 | 0 | 0 |
| Limit | at most 50 | | | at least 0.87, 0.81 and 0.62 | | 0 | 0 |

Before the early cut the drop was 14.83, 17.18 and 13.73 mV (CI's whole signoff run on a clean clone), because the pump's dn current flowed until the flag rose. With the former flag sample, at ss, 1.71 V and -40 C with high RC (`--corner ss_hot --at temp=-40`), the bench gave a drop of 6.75 mV, a flag-free lead of 1.2 ns, and no wrong sign or false flag; that crossing was not rerun with the present sample. The largest flag-free lead must reach the lock window's larger side plus 0.3 ns and the peak lead of a 1 % frequency step, 0.79 x 1 % / (2 pi f_c,min), at each corner (rows missref_flag_free_lead_tt, _ss_hot and _ff_cold, doc/notes/missref-flag-free-lead.md). With f_c,min of 1.46, 1.90 and 2.05 MHz from the model bench the bounds are 0.87, 0.71 and 0.62 ns, and the ss_hot row keeps its former bound of 0.81 ns. The flag's second delay cell was a clkdlybuf4s15, which left a flag-free lead of 0.85 ns at tt, below the step's peak lead once the pump table moved to lower codes (doc/notes/loop-pump-gain-near-lock.md).

## 5. Oscillator

The oscillator is a nine-stage multi-path gated ring (cell ring) fed by a tail bias (cell vbias). Every stage is an inverting core whose PMOS and NMOS inputs come separately from earlier taps, starved on both sides by a header on vtailp and a foot on vtail, and gated by series switches on ring_en. A 4-bit binary MIM bank at every tap sets one of 16 bands, and vctrl tunes within the band. The ring follows T_osc = 2 N T_inv / J_eff with N = 9, after "Noise Shaping Techniques for Analog and Time to Digital Converters Using Voltage Controlled Oscillators" (Straayer, 2008), section 3.2.1. The ring is one stage cell (ring_stage) placed nine times, in the schematic (design/ring_stage.sch, design/ring.sch) and in the layout. Unless a figure is marked otherwise, the figures of this section are from the extracted ring with vbias from its schematic.

Every oscillator bench loads the taps as the core does. modechk sits on ph0, ph5 and ph4 (mode_ok loaded by 2 fF) and restore on ph3 and ph8. Behind restore, vco_div drives the first flop of the divider's prescaler with the other two clocked flops lumped into 12 fF, and vco_out drives obuf's first ramp stage at code 16 and the inverter behind it.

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
| vbias | vtail, vtailp            | out       | foot and header bias, set by the ring's own gates |

The band code sense is that band 0 is the fastest and band 15 the slowest. Each set bit switches 1, 2, 4 or 8 MIM units (2 um by 2.4 um) onto every tap through an NMOS switch to vss (1, 1.5, 2 and 4 um wide). A PMOS hold from each bottom plate to its tap, gated by the same bit (0.42, 0.42, 0.84 and 1.68 um wide), conducts while the bit is off, so an off plate follows its own tap inside the rails with no DC across the capacitor (doc/notes/ring-band-plates.md). A plate that opens while its tap is falling dips below vss for less than one period after the band change.

### 5.2 Stage and weights

Each stage takes both of its look-backs J = {1, 3} on both sides. The weights below are the normalized drive strengths of section 3.2.1 of the cited thesis, with PMOS widths taken at 2.5 times the low-threshold NMOS width for equal strength.

| Device | Look-back | Weight | W (um) | L (um) | Model |
|--------|-----------|--------|--------|--------|-------|
| PMOS core | 3 | 0.35 | 15.75 | 0.15 | pfet_01v8 |
| PMOS core | 1 | 0.15 | 6.75 | 0.15 | pfet_01v8 |
| NMOS core | 3 | 0.20 | 3.6  | 0.15 | nfet_01v8_lvt |
| NMOS core | 1 | 0.30 | 5.4  | 0.15 | nfet_01v8_lvt |
| PMOS header (vtailp) | | | 96 | 0.3 | pfet_01v8 |
| PMOS switch (ring_en complement) | | | 72 | 0.15 | pfet_01v8 |
| NMOS foot (vtail) | | | 48 | 0.3 | nfet_01v8 |
| NMOS switch (ring_en) | | | 36 | 0.15 | nfet_01v8 |

The weighted J is 0.35 x 3 + 0.15 x 1 + 0.20 x 3 + 0.30 x 1 = 2.1. Every width was raised by 1.5 from the first cut once the drawn ring was extracted, so that the fixed wiring of each tap weighs less against the devices (doc/notes/ring-layout.md). The core runs at the minimum length because the 1300 MHz top of the band plan could not be reached at 0.3 um. The header and foot, which carry the tail current, use twice the minimum length. The switches sit next to the rails and the header and foot next to the core. With the header outside the switch, the large node between them stored enough charge to feed the fast bands on its own, and vctrl then tuned band 0 by only 6.5 % over the window.

The single-stage delay was measured on the first-cut stage (widths of two thirds of the table's) wired as a plain ring, with all four core gates of stage i on the tap before it, so that each tap carries the same gate load and band bank. The ring_tinv deck runs both rings at band 3 and vctrl = 0.85 V, each on its own bias and with bare taps (`signoff sim bench/figures.toml ring_tinv --corner tt`, schematic). The plain ring runs at 430.70 MHz (T_inv = 128.99 ps) and the multi-path ring at 858.83 MHz, which gives J_eff = 1.994, or 0.95 of the weighted J.

### 5.3 Ring modes

tools/ring_modes.py takes the weights and gives the small-signal growth of every mode of the ring, with phase step 2 pi k / 9 between adjacent taps. Growth and frequency are in units of the stage's total transconductance over its node capacitance. The table below holds the chosen weights with no stage loss (g0 = 0), the least favourable case.

| Mode k | Step (deg) | Growth | Frequency | Growth over primary |
|--------|-----------|--------|-----------|---------------------|
| 0      | 0         | -1.000 | 0.000     | -1.43 |
| 1, 8   | 40, 320   | -0.070 | 0.766     | -0.10 |
| 2, 7   | 80, 280   |  0.197 | 0.033     |  0.28 |
| 3, 6   | 120, 240  | -0.325 | 0.390     | -0.47 |
| 4, 5   | 160, 200  |  0.698 | 0.630     |  1.00 (primary) |

The primary mode (node i lagging node i-1 by 200 degrees) grows fastest. With look-back 3 alone the modes k = 1, 2, 4, 5, 7 and 8 grow at one rate, which is the ring split into three three-stage rings. The weight of 0.45 on look-back 1 makes modes 1 and 8 decay and slows modes 2 and 7 to 0.28 of the primary's growth at a frequency near zero, so they are drifts rather than a competing oscillation. Modes 2 and 7 decay once the stage's own output conductance exceeds 0.20 of its transconductance (`python3 tools/ring_modes.py --loss 0.2`). A clean decay of both with g0 = 0 would need a weight above 0.74 on look-back 1, and a weighted J near 1.5. By T_osc = 2 N T_inv / J_eff that costs about 29 % of the speed, which would bring the top of band 0 at ss_hot from 1390.82 MHz to near 994 MHz. An extracted ring at 0.8 of that would miss 800 MHz, so the weights are kept (estimate from the cited relation and the first-cut ring bench at ss_hot, schematic). The start bench judges the mode after release from reset (section 5.10).

### 5.4 Start and hold

An inverter inside the ring makes the complements of ring_en and ring_rst. With ring_en low every stage's switches are open and its tap floats. With ring_rst high small devices (0.42 um) hold ph0, ph2, ph4, ph6 and ph8 high and ph1, ph3, ph5 and ph7 low, which is one instant of the primary mode. vtail and vtailp stay live, so releasing the ring only closes the switches, and the first edge comes from ph0, whose look-backs ph8 and ph6 are both high.

### 5.5 Bias

vbias sums three currents into a summing diode (pfet_01v8_lvt, 9 um by 0.75 um). The V-to-I is a low-threshold NMOS (6 um by 2 um) on vctrl, degenerated by about 6.9 kohm with 0.5 pF across it, which puts a zero near 45 MHz. A threshold-referenced floor holds one low-threshold gate-source voltage across about 23 kohm through a two-transistor loop, fed by 8 uA from vdd. A supply-referenced floor flows through about 47 kohm from vdd into an NMOS diode (12 um by 1 um) with 14 kohm in its source, and a matched, degenerated copy adds it to the sum. The sum is copied at 1.79 times (16.1 um by 0.75 um) into the foot diode, a series stack of eight NMOS of 60 um by 0.3 um, and a stack of four of 30 um by 0.3 um copies it into the header diode (12.48 um by 0.3 um). The stacks keep the ring's channel length, so they follow the ring's foot over temperature, and their gate area holds down the flicker noise that would move all nine stages at once. A single long diode of the same area did not follow the 0.3 um foot over temperature (doc/notes/vbias-flicker.md). The bias nodes carry no MIM. The ring's own gates set their poles, and the nodes carry estimated wire loads of 20 fF on vtail and vtailp, 3 fF on the summing node and 1 fF on each floor node.

The V-to-I sits below its zero-temperature-coefficient point and rises when hot, the threshold floor falls with the threshold and the resistor, and the supply floor rises with the supply and slightly with temperature, its diode being in weak inversion. At a fixed tail current the ring slows when hot and as the supply rises, because its swing follows the supply, and the terms are weighted so that the tail current rises by about as much in both cases. The floor keeps the ring running with vctrl at 0 V. With the first-cut bias and ring, band 3 then ran at 603.16 MHz at tt, which is 98.6 % of the 611.55 MHz it runs at with vctrl at 0.45 V (`signoff sim bench/figures.toml ring_floor --corner tt`, schematic).

vbias alone draws 0.598 mW at tt, 1.80 V and vctrl = 0.884 V (DC run, schematic), within the plan's 0.6 mW.

With the first-cut bias and ring, the ring's switching left about 2 mV peak to peak on vtail and vtailp, because the kicks of the nine stages largely cancel. With the loop filter alone on vctrl (pump off), they moved vctrl by less than 0.2 uV peak to peak (scratch run at tt, band 3, schematic).

The bias-step bench runs vbias and the ring at band 3 with the core's tap loads, steps vctrl by 10 mV from 0.85 V 201 ns after release, and measures the delay from vctrl to the ring's frequency. The delay is taken as one pole, and the lag is the phase of that pole at 2 MHz (`signoff sim signoff/argyle.toml bias_step --corner C`, extracted ring, CI's whole run).

| Corner  | f (MHz) | Delay (ns) | Pole (MHz) | Lag at 2 MHz (deg) | Limit (deg) |
|---------|---------|------------|------------|--------------------|-------------|
| tt      | 642.3 | 2.16 | 73.6 | 1.56 | 6 |
| ss_hot  | 530.0 | 3.11 | 51.1 | 2.24 | 4 |
| ff_cold | 781.5 | 1.84 | 86.6 | 1.32 | 4 |

The model bench fits the poles on its own tuning run (section 9).

### 5.6 Tuning at tt

The ring bench (`signoff sim signoff/argyle.toml ring --corner C`, extracted ring) releases the ring once and keeps it running in one transient. The bias settles for 200 ns at band 15 and vctrl = 0.45 V, and the bench then sweeps the bands from 15 to 0 at 0.45, 0.85 and 1.25 V in turn, so vctrl moves only at the slowest band. Every point is counted over 2 periods from the first crossing of ph0 after one period of settling, band 3 at 0.85 V over 16, and the first sweep starts at the settled point, more than 200 ns after release (doc/notes/ring-benches-cpu.md). Band 3 at 0.85 V is counted again at the end, and the change is printed as the creep. Kvco is the secant over the control window of 0.45 to 1.25 V, and the reach is the change from the mid-window frequency to either end of the window.

The tuning curves of every band at tt are plotted below.

![Ring tuning curves at tt](plots/tuning_tt.png)

The plot is written by `make tuning` from the ring bench at tt. Band 0, the band nearest 800 MHz, runs at 616.51 MHz at 0.45 V, 837.07 MHz at 0.85 V and 1092.99 MHz at 1.25 V, with Kvco = 595.6 MHz/V. Band 3 at 0.85 V, counted over 16 periods in the sweep and again at the end, moved by 0.006 % (1.73e+11 Hz/s), mostly the bias still settling 20 ns after vctrl returns from 1.25 V. The mode check read the primary mode in every counted window (mode_ok_min_v = 1.80 V), and stage 0's bit 0 and bit 3 plates stayed between -0.111 and 1.790 V.

The gain at mid-window as a share of the band's frequency is given below for every band (CI's whole run). The pump table does not follow it (section 9.4).

| Band | Kvco/f (1/V) | Band | Kvco/f (1/V) |
|------|--------------|------|--------------|
| 0    | 0.712        | 8    | 0.774 |
| 1    | 0.727        | 9    | 0.775 |
| 2    | 0.741        | 10   | 0.778 |
| 3    | 0.745        | 11   | 0.777 |
| 4    | 0.761        | 12   | 0.783 |
| 5    | 0.764        | 13   | 0.782 |
| 6    | 0.768        | 14   | 0.784 |
| 7    | 0.768        | 15   | 0.782 |

The largest step between adjacent mid-window frequencies is 10.43 %. Ring and bias draw 4.55 mW at band 0 at mid-window.

### 5.7 Corners

The summary below is from the ring bench at each corner (extracted ring, CI's whole run). Power is that of ring and bias at mid-window in the band nearest 800 MHz.

| Corner  | f_low_mhz | f_high_mhz | overlap_min_pct | reach_min_pct | step_max_pct | power_mw | Band for power | creep_pct | creep_hz_per_s |
|---------|-----------|------------|-----------------|---------------|--------------|----------|----------------|-----------|----------------|
| tt      | 240.31 | 1092.99 | 86.16 | 26.35 | 10.43 | 4.55 | 0 | 0.006 | 1.73e+11 |
| ss_hot  | 189.97 | 887.90 | 82.72 | 25.15 | 11.30 | 3.54 | 0 | -0.014 | -2.60e+11 |
| ff_cold | 306.37 | 1350.21 | 89.38 | 27.92 | 9.31 | 5.96 | 3 | 0.021 | 8.62e+11 |

The bands of the extracted ring cover 400 to 800 MHz at every corner. At ss_hot the top reaches 887.90 MHz.

### 5.8 Drift

The drift bench holds band 3 and vctrl = 0.85 V and runs the ring at -40, 27 and 125 C and at 1.71, 1.80 and 1.89 V, at the process and parasitic corner under test, whose own temperature and supply the sweep replaces. The ring is released once for each temperature at 1.80 V. The bias settles for 180 ns at band 15, band 3 is counted from 201 ns, and the supply then steps to 1.71 and 1.89 V with 20 ns to settle and returns to 1.80 V for the creep. drift_temp_pct is the largest change from -40 to 125 C at any one supply, and drift_vdd_pct the largest change for one 5 % supply step at any one temperature, both as a share of the frequency at 27 C and 1.80 V. drift_max_pct is their sum. The table below holds the figures of `signoff sim signoff/argyle.toml ring_drift --corner C` (extracted ring, CI's whole run).

| Corner  | f at 27 C, 1.80 V (MHz) | drift_temp_pct | drift_vdd_pct | drift_max_pct |
|---------|-------------------------|----------------|---------------|---------------|
| tt      | 642.3 | 3.18 | 1.26 | 4.44 |
| ss_hot  | 541.2 | 1.53 | 2.46 | 4.00 |
| ff_cold | 776.7 | 6.04 | 1.51 | 7.55 |

A band must reach half its largest adjacent step plus the drift on each side. From the ring and drift benches this is 5.21 + 4.44 = 9.65 % at tt, 5.65 + 4.00 = 9.65 % at ss_hot, 4.66 + 7.55 = 12.20 % at ff_cold, against least reaches of 26.35, 25.15, 27.92 %.

### 5.9 Mode check

modechk samples ph5 and ph4 on each rising edge of ph0 and raises mode_ok when ph5 is high and ph4 low, which is the order of the primary mode, where node i lags node i-1 by 200 degrees. The clock passes a buf_1 and each data tap an inv_1 ahead of two sky130_fd_sc_hd__dfxtp_1, which centres the flip-flops' decision on the ph0 edge. An aperture sweep in 2.5 degree steps gives the smallest margin over the four tap edges as 75 degrees at 1300 MHz and 77.5 degrees at 290 MHz at tt and ss_hot, and 77.5 degrees at both frequencies at ff_cold (`signoff sim bench/figures.toml modechk_aperture --corner C`, schematic). The bench modechk drives the cell from a stand-in ring of kit inverters and reads the primary order as 1 and the split, reversed and third-harmonic orders as 0. Each stand-in ring runs 500 steps, is counted over two periods, and stops 3.6 periods later, where the checks are read.

### 5.10 Start from reset

The start bench begins at power-up with the filter at 0 V, band 8 and pump code 7. vc_preset is high from reset, and ring_rst is held with ring_en low for 32 reference cycles (640 ns), after which both change together. The ring is released in the primary mode at tt, nominal and in all 8 mismatch samples, judged both by mode_ok and by the order of the nine tap edges (`signoff sim signoff/argyle.toml start --corner tt`, extracted ring). The ss_hot and ff_cold figures of the present bias come from CI's whole signoff run.

### 5.11 Layout

The ring core is drawn by layout/ring.tcl in Magic with the kit's device generators (`make layout`, which writes build/layout/ring.gds). The stage is drawn once as the cell ring_stage, 14.5 um wide and about 87 um tall, and placed nine times in a row, with the enable and reset inverters and every port label in a 5 um column at the left. From the top, a stage holds the vdd rail, the pull-up row in one n-well, the bias and enable lanes, a channel of nine phase tracks on metal2, the pull-down row, the vss rail, the MIM bank in two columns with the output bar on metal4, the PMOS holds, the band lanes and the band switches. Stage k drives track k and takes tracks k-1 and k-3 through vias placed by the top cell. The stages sit in row slots 0, 1, 2, 3, 7, 8, 5, 6, 4 and the tracks are stacked in phase order (0, 2, 4, 6, 8, 1, 3, 5, 7), so that neighbouring tracks switch nearly together, and every track has the same length (doc/notes/ring-layout.md).

![Ring core layout](plots/ring_layout.png)

The plot is written by tools/plot_layout.py from the GDS. signoff/ring.toml judges the drawn core alone. Its figures from CI's whole run are given below.

| Check or row | Result |
|---|---|
| drc, KLayout deck and Magic's full rules | 0 errors |
| lvs | match |
| area (ring.area_um2) | 12501 um2 |
| wiring capacitance (ring.wiring_fF) | 1718 fF |
| drawn_range_high, tt / ss_hot / ff_cold | 1091.6 / 886.6 / 1348.5 MHz (at least 800) |
| planted fault ring_lookback_wire | caught (LVS fails) |

Magic writes each finger and each MIM unit as its own instance. `make extracted` takes Magic's extraction (`signoff extract`) and joins the fingers of each device, and the units of each bit, into one instance with every capacitor kept (tools/merge_fingers.py). Both configurations simulate that netlist. It gave the same frequencies within 0.4 % at half the simulation time. On the schematic the ring_core deck gives 1899.2 MHz at tt and 1521.5 MHz at ss_hot, so the drawn core runs at about 0.57 of its schematic. With resistance extracted as well, the fastest band at ss_hot fell from 848.0 to 755.6 MHz in a scratch run, which stands open in signoff/pending.

## 6. Divider

The divider is a TSPC 2/3 prescaler clocked by vco_div, followed by a 3-bit down counter of kit cells that runs at half the clock or less, and a TSPC retiming flop on vco_div. N = 2P + S, where P = ratio[3:1] (000 counts as 8) and S = ratio0, and ratio4 selects the half-count point for N = 16. The output fb_mid, to the detector, is set by a flop on the counter clock at the count nearest half the period (count 3, 4 or 5 by ratio) and cleared at the reload, gated with fbb so that it falls one gate delay after the next fb edge. A reference edge just ahead of fb therefore still falls in the second half. The fb pulse is one VCO period wide and its rising edge follows a vco_div edge by a fixed delay. The divider has no reset and falls into its counting cycle from any power-up state.

The bench divider (`signoff sim signoff/argyle.toml divider --corner C`, schematic) clocks the cell at 880 MHz through two kit inverters and counts 4 output periods at every ratio from 8 to 16, from the first fb edge after 4 ns. It also counts the ratios whose fb_mid does not rise at 40 to 60 % of the period or does not fall within a quarter period after the next fb edge (mid_errors, row divider_mid_count). fb_mid rises at 43.9 to 58.1 % at tt, 43.5 to 59.4 % at ss_hot and 42.1 to 57.5 % at ff_cold over the ratios, the latest at N = 11.

| Corner | count_errors | fb delay (ps) | Power at N = 16, 880 MHz (mW) |
|---|---|---|---|
| tt | 0 | 110.22 | 0.2044 |
| ss_hot | 0 | 148.51 | 0.18865 |
| ff_cold | 0 | 85.78 | 0.22174 |

## 7. Output path

restore converts two ring taps to full CMOS through two-inverter paths, each first stage 0.42/1.2 um so that a tap sees about 2.5 fF. The ring is starved on both sides and its taps swing nearly rail to rail, so the restorer sets its threshold by sizing and needs no replica bias, and vbias has no vrep output. obuf trims the duty cycle with two identical RC-starved stages of 5-bit MIM banks, the second taking the complement code, each unit held by a PMOS to its ramp node while its switch is off, as in the ring (doc/notes/obuf-trim-plates.md), and drives the 200 fF load through a tapered driver. A fixed-time trim sized for 800 MHz covers only half its range at 400 MHz, so trim5 selects a second ramp path that doubles the step for low ratios (doc/notes/obuf-trim-range.md). dcd filters clk_out and its complement in two-pole RC integrators and compares them in a chopped comparator whose output is corrected for the swap.

The trim bench (`signoff sim signoff/argyle.toml trim --corner tt`, schematic, CI's whole run) gives the figures below at tt.

| Figure | Value | Limit of the project's own rows |
|---|---|---|
| trim range from code 16, 800 MHz, trim5 low | 6.18 % | at least 6 % |
| largest step, 800 MHz | 0.469 % | at most 0.5 % |
| trim range from code 16, 400 MHz, trim5 high | 6.23 % | at least 6 % |
| largest step, 400 MHz | 0.466 % | at most 0.5 % |
| fine range at 400 MHz (trim5 low) | 2.60 % | printed |
| clk_out edge, 20 to 80 %, 200 fF | 63.8 ps | at most 80 ps |
| duty at code 16, 800 MHz | 50.34 % | printed |
| restore and obuf power, 800 MHz | 1.37 mW | budget 3.1 mW |

The duty detector bench (`signoff sim signoff/argyle.toml dcd --corner C`, schematic) feeds dcd alone with 48 % and 52 % clocks through 50 ohm into 200 fF, swaps its inputs at 320 ns, and finds both decisions right at every corner (row duty_decision).

The step of an RC-starved trim follows the RC product, which moves by about 45 % either way over the corners, so the step and range rows are not yet met at every corner (signoff/pending).

## 8. Logic

The logic (rtl/, top argyle_logic) runs on the reference clock and drives every static input of the core. It holds the register block (regs), the sequencer, the band search (band_search), the duty trim (duty_trim), the lock detector (lock_detect), the reference monitor (ref_monitor), the pump table (pump_table with rtl/pump_table.svh), a Gray counter of fb edges for the search (gray_counter), and the synchronisers sync2 and reset_sync. Verilator lints it clean, and Yosys (read_slang, synth) maps it to 1039 cells with 226 flip-flops and no latch (the run of the logic after the outage restart, the RATIO read back and the pump-off on reference loss).

### 8.1 Ports

The logic has the following ports.

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | reference clock, clocks the registers and the sequencer |
| rst_n | in | asynchronous reset, low active |
| sel, enable, write | in | bus select, access phase and direction |
| addr[2:0], wdata[15:0] | in | bus address and write data |
| rdata[15:0], ready | out | read data, valid while sel is high and write low, and ready, always 1 |
| fb | in | divided clock from the core |
| early, late, mode_ok, dcd_out | in | core flags, synchronised into ref_clk |
| ratio[4:0], band[3:0], icp[4:0], trim[5:0] | out | core codes in use |
| pump_en | out | the sequencer's pump enable, off at once on reference loss |
| vc_preset, ring_en, ring_rst, miss_arm, swap | out | core controls |
| clk_ready | out | locked and not busy |

### 8.2 Registers

The registers are 16 bits wide and are listed below.

| Addr | Register | Read | Write | Reset |
|---|---|---|---|---|
| 0 | CTRL | [0] enable, [1] auto_band, [2] auto_duty, [3] and [4] read 0 | [2:0] as read, [3] restart and [4] clear_status act for one cycle | 0x0007 |
| 1 | RATIO | [4:0] ratio in use | a whole word of 8 to 16 is kept as the next ratio, any other value is refused and sets bad_ratio | 16 |
| 2 | BAND | band in use | [3:0] band for auto_band 0 | 8 |
| 3 | PUMP | [4:0] icp in use, [15] override | [4:0] code, [15] override | code 7, override 0 |
| 4 | DUTY | [5:0] trim in use | [5:0] trim for auto_duty 0 | 16 |
| 5 | STATUS | [0] locked, [1] lol, [2] band_fail, [3] duty_fail, [4] ref_lost, [5] mode_fault, [6] lock_fail, [7] busy, [8] bad_ratio, [9] clk_ready | none | busy 1 |
| 6 | ID | 0xA61C | none | 0xA61C |
| 7 | none | 0 | none | 0 |

A written ratio, auto_band and auto_duty take effect only at a software start, which is the restart bit or enable set from 0. Automatic restarts, after a lock timeout or a reference outage, keep the settings in use, so RATIO always reads the ratio that the divider runs at. lol, ref_lost and bad_ratio are sticky until clear_status. ref_lost reads 1 from the first reference edge after an outage.

### 8.3 Sequence

The sequencer starts in HOLD from reset and moves through the states below. Counts are in reference cycles.

| State | Controls | Length and exit |
|---|---|---|
| HOLD | ring_rst 1, ring_en 0, vc_preset 1, pump_en 0, busy 1 | 32 cycles, 8 after a mode retry, then MODE |
| MODE | ring released, vc_preset 1, pump_en 0 | 8 cycles, then the synchronised mode_ok gives SEARCH (auto_band 1) or CLOSE, else HOLD for up to 3 retries, then STOP with mode_fault |
| SEARCH | as MODE | band search below, then CLOSE, or STOP with band_fail |
| CLOSE | vc_preset 0, pump_en 1, pump code from the table | when locked, TRIM (auto_duty 1) or RUN |
| TRIM | as CLOSE, trim code from the duty trim | duty trim below, then RUN |
| RUN | as CLOSE, busy 0 | stays |
| STOP | ring running, pump off, vc_preset 1, busy 0 | stays until restart |
| OFF | as HOLD, busy 0 | while enable is 0 |

The band search starts at band 8 and moves by 4, 2 and 1 towards the target count, then counts the other band of the final bracket and keeps the nearer. Every count waits 16 cycles for the plates to settle and then counts fb edges over 64 cycles in the first three steps and 128 cycles in the last two. band_fail is set when the kept band's error exceeds 18 counts of 128 (14 %). The duty trim makes two passes of 5 successive-approximation decisions of 16 cycles each, the first with swap 0 and the second with swap 1, and uses the rounded mean of the two codes, which cancels the detector's offset. duty_fail is set when that code is 0 or 31. trim5 is high for N of 11 or less. A reference loss seen in HOLD, MODE, SEARCH, CLOSE or TRIM restarts the run from HOLD once the reference returns, with the ring reset and vctrl preset, because the search and trim timers stop with the reference while the ring runs on. This restart keeps the ratio and modes in use and counts neither as a lock restart nor as band_fail. During HOLD the fb domain is held with the ring, so an outage there is not seen and the hold resumes. The pump code comes from the table by band (code 5 for bands 0 and 1, 4 for band 2, 3 for bands 3 to 13, 2 for bands 14 and 15) unless PUMP[15] selects the written code.

### 8.4 Lock and loss of lock

The lock detector follows early and late, synchronised into ref_clk, while the pump is enabled. The rules are listed below.

| Event | Rule |
|---|---|
| locked set | 24 consecutive cycles with neither early nor late |
| locked cleared, lol set | two consecutive cycles with early or late while locked, lol sticky |
| locked cleared | pump_en low, or reference loss (through reset_sync) |
| restart from HOLD | more than 240 cycles with locked 0 in CLOSE, TRIM or RUN |
| lock_fail | at the fourth timeout (after 3 restarts), or at the first with auto_band 0, then STOP |
| ref_lost | four fb edges without a reference edge, sticky until clear_status |
| pump_en low | on the fourth fb edge without a reference edge, in every state, until fb sees reference edges again |
| restart from HOLD after an outage | a reference loss in HOLD to TRIM, once the reference returns, counted as neither a lock restart nor band_fail |
| miss_arm | locked, or the live reference-loss flag |
| clk_ready | locked and busy 0 |

miss_arm stays high through a reference outage, after locked has already been cleared, so the detector's missing-reference flag keeps the pump off until the reference returns.

### 8.5 Clock crossings

The logic has two clock domains, ref_clk and fb. The crossings are listed below.

| Signal | From | To | Method |
|---|---|---|---|
| fb edge count, 10 bits | fb | ref_clk | Gray count, sync2 |
| reference edge counts, 2 x 4 bits | ref_clk (rising and falling edges) | fb | Gray counts, compared at the first sampling stage |
| reference-loss flag | fb | ref_clk | asynchronous clear of the lock detector and of the loss flag (reset_sync each), the latter sampled by one flop for the sequencer and STATUS |
| early, late, mode_ok, dcd_out | core | ref_clk | sync2 each |
| rst_n | pad | ref_clk | reset_sync |
| rst_n or ring_rst | ref_clk | fb | reset_sync, so the fb domain is held with the ring |

The reference counts are Gray-coded rather than toggles because fb can run at a third of the reference during the band search. Both edges are counted, so a reference stopped high or low is seen from its last edge, and the compare reads the first sampling stage so that the loss rises on the fourth fb edge with no reference edge. The first stage still has an fb period less the compare to settle, and three fb periods exceed the longest gap between reference edges at every band and ratio. The first two fb edges after the fb domain's reset only fill the stages. The loss flag reaches the sequencer through one flop, not two: it is asserted only while ref_clk is stopped and stays low for at least two edges after the return, and a second stage would let the search or trim finish on a count that the outage spoiled.

### 8.6 Reset test

The reset bench (`signoff sim signoff/argyle.toml reset`, Icarus) runs two copies of the logic. One sees known values on every input, and the other sees unknown values on fb and the asynchronous core flags, as the held ring and the analog blocks give no defined level during reset and the hold. It checks every output port of both copies in reset and during the ring hold, reads every register of both during the hold, and checks the ports and registers of the driven copy again in the band search. It reports unknown_outputs = 0 of 604 checked bits. The directed sequence testbench (`signoff sim signoff/argyle.toml sequence`, Icarus, with a stand-in ring, row logic_sequence) passes all of its 301 checks. Beyond start-up, restarts and the registers, it stops the reference for 150 ns, 2 us and 20 us, held high and held low, in the hold, the mode check, the search (100 and 350 cycles after start, and in the last step), lock detection, the trim and in lock, and four times in one search, and each run ends in ready with band_fail and lock_fail clear. It checks that pump_en falls by the fifth fb edge of every outage, and that a ratio written in lock is read back as the ratio in use, kept through a lock restart and an outage restart and taken at the restart bit.

### 8.7 Bring-up code

The bring-up code (sw/argyle_bringup.c and argyle_bringup.h) is plain C, compiled by gcc as C99 and by g++, and built with g++ into the model. It reaches the chip only through a HAL of three calls: read16 and write16, each given a bound in reference periods and returning non-zero when the bus has not answered within it, and wait_cycles, which waits for the time of a number of reference periods on the caller's own timer. The register addresses, bits, field widths, ratio bounds and ID come from sw/argyle_regs.h, which tools/regmap.py generates from rtl/regs.sv. The calls are listed below.

| Call | Action |
|---|---|
| argyle_bringup | argyle_start, then argyle_wait_ready |
| argyle_start | refuses a ratio outside 8 to 16, reads ID, clears the sticky bits, programs the ratio and starts a run with auto_band and auto_duty |
| argyle_set_ratio | writes RATIO and reads STATUS for bad_ratio, with no start |
| argyle_launch | writes CTRL with restart |
| argyle_wait_ready | reads STATUS every 8 reference periods until locked is 1 and busy is 0, or the run stops on a fault |
| argyle_check | one STATUS read of a running clock, and argyle_wait_ready when it is not ready or shows ref_lost or lol |
| argyle_read_ratio | reads RATIO, the ratio in use |

The register bus is clocked by the reference, so a stopped reference stops the bus. Every access is bounded by 8 reference periods, of which it needs 2. argyle_wait_ready takes a timed-out STATUS read as a stopped reference, waits and reads again, and returns bus_timeout after 64 timed-out reads in a row (about 22 us). When STATUS shows ref_lost, it writes clear_status and goes on polling while the logic restarts or relocks by itself. It gives up with ready_timeout after 500 reads, over twice the 40 us lock time. The error codes are listed below.

| Code | Name | Returned when |
|---|---|---|
| 0 | ok | locked is 1 and busy is 0 |
| 1 | ratio_range | the ratio is outside 8 to 16, before any bus access |
| 2 | bad_ratio | STATUS shows bad_ratio after RATIO was written |
| 3 | bus_timeout | an access outside the wait was not answered within its bound, or 64 STATUS reads in a row timed out |
| 4 | id | ID does not read 0xA61C |
| 5 | band_fail | busy is 0 with band_fail |
| 6 | duty_fail | the clock is ready with duty_fail |
| 7 | mode_fault | busy is 0 with mode_fault |
| 8 | lock_fail | busy is 0 with lock_fail |
| 9 | ready_timeout | neither ready nor stopped after 500 STATUS reads |
| 10 | argument | no HAL or no report |

The cases (sw/bringup_test.cpp, `+scenario=bringup`) run the code against the logic closed around the model inside the model bench, at every corner on the parameters measured there (row c_bringup), and print c_failures and a 0 or 1 for each case. The HAL of the cases drives the model's bus block (model_bus) through the DPI-C functions that it exports and steps the model through the harness between calls. An access drives the setup phase up to a reference edge and then the access phase up to an edge with ready, within its bound of model time, and a wait runs the model for its time whatever the reference does. The cases at one ratio share one bring-up from reset, whose model state is kept between accesses 200 cycles after the start call (band search), 40 cycles after locked first rises (trim) and at ready. A case restores that state and calls the code from there, which holds no state between calls. The model checks failed on the shared run count against each case that starts from it. The cases are listed below.

| Case | Stimulus | Expected |
|---|---|---|
| ready_n8, ready_n12, ready_n16 | argyle_bringup from reset, at N = 12 with bad_ratio left set by a write of 17 before the call | ok within 40 us of the call, RATIO read as N, no timed-out access, STATUS locked and idle with no fault or sticky bit |
| band_fail | ring at half its speed | band_fail |
| split_mode | split mode forced at every release | mode_fault |
| duty_fail | duty set 2 % beyond what code 0 reaches | duty_fail, with the loop locked |
| lock_fail | reference moved 2 ns every 12 cycles, so lock is never held for 24 cycles | lock_fail after a start and three restarts |
| ratio_refused | argyle_start and argyle_set_ratio at 0, 7, 17, 31 and 65544 | ratio_range each time, no bus access, bad_ratio clear |
| silent_start | the model's bus withholds ready and the access | bus_timeout within 9 reference periods, no write completed, RATIO unchanged |
| silent_wait | the same, from the band search at N = 16 | bus_timeout after 64 timed-out reads, within 64 x 17 reference periods |
| ratio_waits | 8 written at ready at N = 16, then argyle_launch | RATIO reads 16 and the divider stays at 16 for 50 cycles, then ok with RATIO and the divider at 8 |
| outage_nN_M_L (N = 8, 16; M = search, trim, locked; L = low, high) | reference stopped at level L for 2 us, 5 cycles after the kept state; in lock argyle_check is called 0.5 us into the outage | ok after the reference returns, ref_lost seen and cleared, at least one timed-out read, STATUS locked and idle with ref_lost clear, the divider at N |

The results below come from `signoff sim signoff/argyle.toml model --corner C` runs at tt, ss_hot and ff_cold (model, on the parameters that the bench measured at each corner as in section 9.4). Every one of the 23 cases passed at each corner, so c_failures is 0. The time from the call to ready is given below for the ready cases, with the CPU time of the whole set of cases (cpu_bringup_s) and of the whole model bench (cpu_s).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| c_failures of c_cases | 0 of 23 | 0 of 23 | 0 of 23 |
| call to ready at N = 8, 12, 16 (us) | 16.68, 16.48, 16.68 | 16.48, 17.08, 17.68 | 13.88, 16.48, 16.28 |
| cpu_bringup_s (s) | 26.0 | 30.9 | 25.0 |
| cpu_s of the model bench (s) | 539.5 | 365.8 | 530.5 |

No case reaches the bad_ratio, id or ready_timeout returns. The code writes only ratios that the logic accepts, the model's ID is the chip's, and every run in the cases either reaches ready or stops on a fault well within 500 reads.
### 8.8 Layout in the stock flow

The logic is placed and routed by the stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) from flow/config.mk and flow/constraint.sdc, with synthesis in Yosys through read_slang (`make flow`, or the flow bench `signoff sim signoff/argyle.toml flow`). The flow repairs and times two corners, slow (ss_100C_1v60) and fast (ff_n40C_1v95), with a 5 % early and late derate and a hold margin of 0.1 ns. After the clock trees are built, the SDC is read again so that the port delays count from the mean clock arrival at the registers, and the timing is repaired on that. The figures below are from the flow's routed layout, timed by flow/report.tcl on the parasitics that OpenRCX extracted in the flow's final step (one nominal set for both corners), with both corners in one session.

The clocks and port budgets are listed below.

| Clock or ports | Constraint |
|---|---|
| ref_clk | 20 ns |
| fb | 5 ns, the fastest fb measured (band 0 at the top of the window at ff_cold, 5.9 ns at N = 8) with 18 % to spare (doc/notes/logic-flow-fb-period.md) |
| sel, enable, write, addr, wdata | input delay 8 ns (40 % of ref_clk) at most, 0.5 ns at least |
| rdata, ready | output delay 8 ns at most, 0 ns at least |
| early, late, mode_ok, dcd_out | input delay 10 ns against ref_clk at most, 0 ns at least, which bounds the route to the first synchroniser stage |
| outputs to the core | output delay 1 ns against ref_clk at most, 0 ns at least |
| paths between ref_clk and fb | 5 ns on the data path (set_max_delay -ignore_clock_latency), no hold check |
| rst_n | 5 ns on the data path, no hold check |

The bound on the crossings keeps the bits of each Gray count within one fb period of each other, and it also holds the reference-loss flag's asynchronous clears and the pump_en and miss_arm outputs, which the flag drives. Every register input and output port is constrained.

The layout's size and cells are given below, without fill, decap and tap cells.

| Figure | Value |
|---|---|
| die | 165.5 um by 165.5 um (27389 um2) |
| cell area | 12523 um2 |
| cells | 1143 |
| flip-flops | 230 (5727 um2) |
| combinational cells, repair buffers included | 873 (6056 um2) |
| clock buffers and inverters | 40 (741 um2) |
| tap cells | 324 |
| violations after detailed routing | 0 |
| antenna violations | 0 |

The worst path of each clock at each corner is given below. Each path is the worst among those that the clock captures.

| Corner | Clock | Check | Start point | End point | Slack (ns) |
|---|---|---|---|---|---|
| slow | ref_clk | setup | addr[0] | rdata[4] | 0.683 |
| slow | ref_clk | hold | dcd_out | u_duty_sync.meta | 0.330 |
| slow | fb | setup | u_fb_counter.count[0] | u_fb_counter.count[9] | 0.275 |
| slow | fb | hold | u_fb_reset.rst_n | u_ref_monitor.misses[1] (RESET_B, removal) | 0.206 |
| fast | ref_clk | setup | addr[0] | rdata[4] | 2.848 |
| fast | ref_clk | hold | dcd_out | u_duty_sync.meta | 0.108 |
| fast | fb | setup | u_fb_counter.count[0] | u_fb_counter.count[9] | 3.528 |
| fast | fb | hold | u_fb_reset.rst_n | u_ref_monitor.misses[1] (RESET_B, removal) | 0.107 |

The worst setup slack over both corners is 0.275 ns and the worst hold slack 0.107 ns. The setup path of ref_clk is the combinational read from the address to the read data, which has 4 ns between the two port budgets. The setup path of fb is the ripple of the 10-bit fb count at the slow corner, which is held to the fast ring's fastest fb. The figures are from the flow bench in CI's whole run on a clean clone of main with the present pump table, which took 329 CPU s on a host whose host-speed reading was 31.09 s. An earlier run of the same flow on the former pump table took 1227 CPU s on a host that read about 57 s, of which global and detailed routing took 251 and 870 CPU s, each with about 4 CPU minutes of pin access.

## 9. Model

The model (model/) is a set of real-number SystemVerilog blocks wrapped around argyle_logic in the top argyle_model and built with Verilator and g++ (`make model`). A C++ main reads a parameter file, runs one scenario and prints `name = value` lines.

### 9.1 Blocks

Each block follows the relation below.

| Block | Module | Relation |
|---|---|---|
| reference | model_refsrc | edges on the grid k / f_ref, moved by a phase step; stopped low, it drops rising edges and stays low after its next fall, and stopped high, it drops falling edges and stays high after its next rise |
| receiver | model_refrx | ref_clk is the reference delayed by t_refrx |
| detector | model_pfd | up rises on ref_clk and dn on fb, both clear t_rst after the later edge |
| missing reference | model_pfd | with miss_arm high, the pump's dn is cut t_pump_cut after dn's rise while no reference edge has come since, and a reference edge that raises up releases the cut; dn still high t_miss after its rise with no reference edge since sets miss, and dn ends t_miss_dn after its rise; the pump is off on every other pulse while miss is set; a reference edge clears miss, and sets up too only while fb_mid is high; with miss_arm low miss is held clear |
| lock window | model_lockwin | late when up is still high t_rst + t_window_late after its rise (fb behind), early when dn is still high t_rst + t_window_early after its rise (fb ahead) |
| pump | model_cp | mean current over the step, (Iup(code) t_up - Idn(code) t_dn) / h, plus at each reset of both pulses the charge that moves the balance to a phase error of t_static_offset and the excess near lock, q_lock tanh((icp_lock - Idc) (error - t_static_offset) / q_lock), with Idc the mean of Iup and Idn; a code without icp_lock fails a model check |
| filter | model_lpf | R, C1 and C2 with a trapezoidal step, both nodes held inside 0 V and vdd |
| bias | model_vbias | one or two real poles from vctrl to the ring's control |
| ring | model_ring | f = F(band, v), the natural cubic spline through the band table that the loop analysis uses, or split_ratio times that in the split mode |
| mode check | model_modechk | mode_ok = primary mode |
| divider | model_div | N = 2P + S as in the cell, fb rises t_div after every Nth ring edge, and fb_mid rises t_div after the (N/2)th ring edge and falls t_mid_delay after the next fb rise |
| duty path | model_duty | duty = duty_untrimmed + (code - 16) x step, with trim_step or trim_step_low by trim5, and dcd_out high when duty + dcd_offset is above 50 %, so the detector flips at 50 % - dcd_offset as the circuit does |
| register bus | model_bus | the harness's ports and software's DPI-C calls (argyle_bus_drive, argyle_bus_sample, argyle_bus_silence) share the bus, software owning it while its select is high; silenced, software's accesses reach neither the logic nor ready |

The ring starts in its primary mode only when it is released from the held snapshot. Any other start, or a start with the split mode forced, runs in the split mode with mode_ok low. Below the window F goes on straight with the spline's end slope, down to a quarter of the band's lowest entry, which stands for the bias floor. Above the window F runs straight to the band's point at the pump's reach vctrl_reach and stays there, because the pump drives vctrl no higher. The loop analysis takes only the five points inside the window.

### 9.2 Time step and checks

Time advances in fixed steps of 5 ps, and every edge between blocks carries its exact time inside the step, so the detector measures the phase error from edge times and not from the step grid (doc/notes/model-loop.md). The model checks the four rules below while rst_n is high, the first three with immediate assertions. A failure prints `CHECK FAILED` and makes the run exit non-zero.

| Check | Rule |
|---|---|
| mode | a ring release starts the primary mode unless the split mode is forced, a forced split mode sees no release after the fourth, and the pump is never enabled on a ring in the split mode |
| lock | while the logic's lock flag is set and no disturbance is applied, every cycle's phase error lies within -t_window_early to t_window_late, each side narrowed by the run's window trim |
| release | ring_rst never falls while vctrl is outside 0.45 to 1.25 V |
| pump gain | every pump code that pumps at a reset of both pulses has a gain near lock (icp_lock and q_lock) in the parameters |

In the logic bench a failed check counts as a miss of the case that ran.

### 9.3 Parameters

Every name in the parameter file is required, except that the step scenario, which the loop bench runs on one band inside the window, may leave out the other bands and the pump's reach, and that icp_lock and q_lock are given only for the codes that the bench measured. The model bench (`signoff sim signoff/argyle.toml model --corner C`) measures each parameter on the schematic at the corner under test, as listed below, and writes the file that its own model runs read. The logic bench reads the same file inside the model bench.

| Parameter | Measured on | Method |
|---|---|---|
| band_f_0 to band_f_15 | vbias, ring, modechk and restore, 4 fF on vco_div and 6 fF on vco_out | one release, every band at 0.45, 0.65, 0.85, 1.05 and 1.25 V |
| vctrl_reach | cp at the pump table's highest code | DC sweep of vctrl from 1.25 V to vdd in 50 mV steps, the level at which the up current has fallen to half its value at 1.25 V |
| band_reach_0 to band_reach_15 | the tuning run | every band at vctrl_reach, after the 1.25 V level |
| bias_poles_hz | the same run | 40 mV vctrl step at band 8, one or two poles fitted to the period-by-period frequency |
| icp_up_0 to icp_up_31, icp_dn_0 to icp_dn_31 | cp | operating point of every code with vctrl held at 0.85 V |
| r_filter, c1, c2 | lpf with the idle pump and vbias | AC impedance of vctrl fitted with R, C1 and C2 |
| vc_preset | cp with the preset on, lpf and vbias | operating point |
| t_rst, t_window_early, t_window_late, t_refrx | refrx from 50 ohm, pfd and lockwin | reset pulse of coincident edges, the thresholds of the flags over fb ahead of (early) and behind (late) the reference by 60 to 450 ps, receiver delay (doc/notes/model-window-sides.md) |
| t_static_offset | pfd, lockwin and cp at N = 16's band code, vctrl held at its lock point | the offset at which the pump's charge over a cycle is zero, the spur run's spur_static_offset_ps |
| icp_lock_CODE, q_lock_CODE | refrx from 50 ohm with 100 ps edges, pfd and lockwin with miss_arm high, fb from the divider's own output stage, cp at each of the table's codes with vctrl held at 0.85 V | a lead-in cycle, one cycle at each of five offsets about 45 ps apart, and one with fb 1 ns late; icp_lock is the slope of the net charge per cycle between the two offsets on either side of zero charge, and q_lock the saturation charge that gives the excess over the DC current seen at 1 ns |
| t_div, t_mid_delay | div at 800 MHz, N = 8 | delay from vco_div to fb, and from fb's rise to fb_mid's fall |
| t_miss, t_miss_dn, t_pump_cut | refrx, pfd and lockwin with miss_arm high, one reference edge withheld, fb_mid from an ideal source, and cp at the table's code for N = 16 into lpf and vbias from that band's lock point | delay from dn's rise to the miss flag and to the end of the detector's dn state, and the pump's charge after the withheld edge over the code's dn current (doc/notes/model-miss-run-pump.md) |
| duty_untrimmed, trim_step, trim_step_low, dcd_offset | restore, obuf into 200 fF, and dcd | duty at codes 0, 16 and 31 at 800 MHz and codes 0 and 31 at 400 MHz with trim5 high, and the sensed minus the real duty of one detector in each chopper state, each on a chain of its own, averaged (dcd_offset) |
| split_ratio | not measured | 1.4, the plan's estimate of the split mode |

### 9.4 Model bench

The model bench computes the sampled-loop gain and margin at every ratio from 8 to 16, with the band that the logic's search would choose at the preset level, the table's code for that band and the pump's gain near lock at that code. It estimates the reference spur from the first harmonic of the pump current at the zero-charge offset through the measured filter, at N = 16. It then runs the model from reset to lock at every ratio and a 1 % frequency step of each sign at N = 16. The figures at each corner are given below (model, parameters measured at the same corner on the extracted ring and the schematics of the other blocks, `signoff sim signoff/argyle.toml model --corner C`).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bandwidth_min_mhz | 1.456 | 1.895 | 2.046 |
| bandwidth_max_mhz | 2.227 | 2.503 | 2.574 |
| phase_margin_min_deg | 70.0 | 67.8 | 69.1 |
| fc at N = 16 (MHz) | 2.035 | 1.895 | 2.555 |
| phase margin at N = 16 (deg) | 70.3 | 70.1 | 69.1 |
| band and code at N = 16 | 1, 5 | 0, 5 | 3, 3 |
| lock_time_max_us | 16.78 | 17.30 | 16.52 |
| lock_report_max_cycles | 26 | 26 | 26 |
| lol_plus_cycles, lol_minus_cycles | 6, 6 | 6, 7 | 6, 6 |
| lol_flag_max_cycles | 6 | 7 | 6 |
| ref_spur_dbc | -99.7 | -92.1 | -99.7 |
| ripple A1 (uV) | 1.61 | 5.50 | 1.32 |
| bias poles, double pole fit (MHz) | 131.6 | 99.5 | 169.7 |
| r_filter (kohm) | 18.12 | 21.68 | 15.14 |
| c1 (pF) | 27.95 | 31.37 | 24.72 |
| c2 (pF) | 0.637 | 0.709 | 0.570 |
| t_rst (ps) | 270 | 350 | 208 |
| t_window_early, fb ahead (ps) | 260.7 | 341.6 | 212.3 |
| t_window_late, fb behind (ps) | 252.2 | 348.1 | 178.5 |
| t_static_offset (ps) | -19.8 | -26.6 | -9.8 |
| t_div (ps) | 83.6 | 107.0 | 67.9 |
| t_mid_delay (ps) | 78.1 | 122.6 | 53.8 |
| t_miss, t_miss_dn, t_pump_cut (ns) | 0.905, 1.161, 0.356 | 1.198, 1.578, 0.470 | 0.707, 0.898, 0.279 |
| vctrl_reach (V) | 1.740 | 1.650 | 1.830 |
| band 15 at vctrl_reach (MHz) | 525.7 | 378.2 | 747.8 |
| t_refrx (ps) | 105.3 | 127.7 | 87.9 |
| vc_preset (V) | 0.875 | 0.847 | 0.898 |
| duty_untrimmed (%) | 50.24 | 49.25 | 50.65 |
| trim_step (%) | 0.411 | 0.811 | 0.228 |
| trim_step_low (%) | 0.418 | 0.710 | 0.255 |
| dcd_offset (%) | -1.00 | -1.90 | -0.44 |

The pump's gain near lock at each of the table's codes is given below as a share of the code's DC current (lock_ratio_CODE, same runs). The switch latches open both switches of a pair before either closes, so the pump's current is still high from that gap when a pulse of about t_rst ends (section 4).

| Code | tt | ss_hot | ff_cold |
|---|---|---|---|
| 2 | 1.113 | 1.888 | 1.793 |
| 3 | 1.118 | 1.790 | 1.683 |
| 4 | 1.133 | 1.705 | 1.702 |
| 5 | 1.151 | 1.633 | 1.635 |

The pump table (rtl/pump_table.svh) gives code 5 to bands 0 and 1, 4 to band 2, 3 to bands 3 to 13 and 2 to bands 14 and 15. `make pump-table` runs the model bench at tt, ss_hot and ff_cold, and tools/pump_table.py gives each band the highest code that holds f_c between 1.38 and 2.61 MHz, 15 % inside the limits, at every corner and ratio at which the search keeps that band, with no band above the code of the band below it. The generator returns the committed table from the runs above. The largest f_c is 14 % below 3 MHz and the smallest 21 % above 1.2 MHz, and a change that moves the gain near lock by a few percent can move a band's code, so the table is regenerated with every change to the detector or the pump (doc/notes/loop-pump-gain-near-lock.md).

The row of t_pump_cut comes from the model bench's miss run, which holds the pump on dn. On the detector before the later flag sample and the present pump table, the bench at ss, 1.71 V and -40 C with high RC gave 1.147, 1.523 and 0.469 ns and met every row; that crossing was not rerun with the present design.

### 9.5 Logic bench

The logic bench (bench/logic/logic_bench.cpp, `+scenario=logic`) closes the logic around the model inside the model bench, at every corner, on the parameters just measured there, and prints logic_failures and a 0 or 1 for each case (row logic_bench). It runs every case on a new model, drives the register bus as software does, and counts a case as failed when any expectation or any model check fails. The cases are listed below.

| Case | Stimulus | Expected |
|---|---|---|
| ready_n8 to ready_n16 | reset, ratio written | clk_ready within 4000 cycles with no fault or sticky bit, lock time at most 40 us, lock report at most 32 cycles, trim5 high for N = 8 to 11, duty within 1 % of 50 %, one ring release, no loss of lock over 200 quiet cycles |
| band_fail | ring at half its speed | band_fail, no lock, pump off, ring left running, no restart |
| split_mode | split mode forced at every release | mode_fault, no lock, exactly four releases, pump off |
| ref_outage | reference stopped 5 us from lock | relock within 240 cycles without a ring restart, ref_lost set until clear_status |
| frequency_step_up, frequency_step_down | 1 % ring frequency step from lock, both window sides widened by the corner's allowance | lock flag falls within 8 cycles, lol set |
| bad_ratio | RATIO written with 17 | RATIO keeps 16, bad_ratio set, the divider keeps 16 after a restart |
| duty_fail | duty set 2 % beyond what code 0 reaches from 50 % - dcd_offset | duty_fail, still locked, trim code 0 |
| fixed_wrong_band | BAND 15 with auto_band 0 | lock_fail, no lock, one release and no restart |
| status_after_outage | reference stopped 2 us from lock | STATUS reads after the return show no lock and show ref_lost |
| outage_nN_cS_L (N = 8, 16; S = 45, 100, 200, 350, 500 cycles after the software start; L = low, high) | reference stopped for 2 us at level L | pump_en low at the end of the outage, clk_ready within 2000 cycles of the return, no band_fail or lock_fail, ref_lost read as 1 and then 0 after clear_status |
| outage_nN_trim_L | the same outage 40 cycles after locked first rises | the same |
| outage_nN_locked_L | the same outage 50 cycles after clk_ready | the same |
| ratio_while_locked | 8 written in lock at 16, ring slowed to a fifth until the automatic restart releases it, then a software start | RATIO reads 16 and the divider stays at 16 through the restart to clk_ready, then N = 8 and RATIO reads 8 after the software start |
| withheld_edge_nN (N = 8, 12, 16) | one reference edge withheld in lock at N, miss_arm high, both window sides narrowed and the static offset moved late by the corner's allowances, 200 cycles to settle before the edge | vctrl moves at most 50 mV averaged over a reference period, locked holds for 100 cycles, no lol |

The model bench measures the window and the static offset without mismatch. The withheld-edge cases narrow both window sides and move the offset late, the direction in which the cut dn charge pushes fb, and the frequency-step cases widen both sides, where a step is flagged latest. Benches share no results, so each allowance is the whole spread over the pfdcp bench's 8 mismatch samples at codes 2 and 5 on the detector with the early cut and the later flag sample (`signoff sim signoff/argyle.toml pfdcp --corner C --samples 8`, schematic), which bounds a sample's distance from the nominal figure. bench/argyle_bench.py holds them as one table, and a corner outside the table takes the largest of each column. The allowances are given below.

| Corner | Narrowing (ps) | Widening (ps) | Offset, late (ps) |
|---|---|---|---|
| tt | 29.68 | 29.63 | 96.72 |
| ss_hot | 50.42 | 46.11 | 141.31 |
| ff_cold | 18.59 | 23.65 | 56.89 |

The bench runs 50 cases at each corner (model, on the parameters measured at that corner). The runs of `signoff sim signoff/argyle.toml model --corner C` named in section 9.4 gave logic_failures = 0 at tt, 9 at ss_hot and 0 at ff_cold. Before the present pump table the bench also gave 0 at ss, 1.71 V and -40 C with high RC, a crossing not rerun since. At ss_hot ready_n8 to ready_n16 miss, because the trim aims at 50 % less the detector's path offset of -1.90 % and ends at 51.4 to 51.7 %, outside the case's 1 % (the circuit half of E6, section 6 of the design review). fixed_wrong_band passes at every corner, because band 15 at the pump's reach stays below 800 MHz (doc/notes/logic-fixed-band-case.md). The row logic_bench stands in signoff/pending with these figures.

The withheld-edge cases print the settled phase error with the allowances, the peak error after the edge and the margin, the smaller of the distances from the peaks to the narrowed sides. Every error after the edge had fb behind the reference, so the early side kept its whole margin. The figures are given below (the same runs). Before the early cut, with the pump's charge ending at the flag's sample and half these allowances, the peaks at ff_cold reached 222.6, 206.6 and 205.5 ps and the three cases missed (doc/notes/model-withheld-edge.md).

| Corner | Late side, narrowed (ps) | Settled error (ps) | Peak at N = 8, 12, 16 (ps) | Margin at N = 8, 12, 16 (ps) | Verdict |
|---|---|---|---|---|---|
| tt | 222.5 | 77.2 | 130.1, 129.2, 144.2 | 92.4, 93.3, 78.3 | pass |
| ss_hot | 297.7 | 115.5 | 170.4, 176.3, 172.9 | 127.3, 121.4, 124.9 | pass |
| ff_cold | 159.9 | 47.1 | 86.4, 95.1, 94.8 | 73.6, 64.9, 65.2 | pass |

Two reference edges withheld in a row are printed and bound by no row. The bench runs them at N = 8 and 16 on the nominal window and offset, with the lock check left out, and prints whether lock was kept over the next 100 cycles and the peak error. Lock was kept at every corner, with late peaks of 40.4 and 60.2 ps at tt, 36.5 and 38.8 ps at ss_hot and 36.4 and 46.3 ps at ff_cold (N = 8 and 16), against late sides of 252.2, 348.1 and 178.5 ps.

The C bring-up cases run after the logic cases in the same bench (section 8.7).

### 9.6 Jitter estimate

Integrated jitter from 10 kHz to 25 MHz at 800 MHz is an estimate built from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. No jitter of a noiseless transient is read as random jitter. bench/jitter.py runs inside the model bench at tt only, where the row applies (doc/notes/jitter-budget.md).

The ring's impulse sensitivity comes from 20 charge kicks of 2 fC into ph0 in one transient of the settled ring at the band and vctrl for 800 MHz, each read from a least-squares fit of the edges of all nine taps. The stage's device noise comes from .noise at 12 points of one cycle, with the ring held at the transient's voltages, and is combined with the ISF cyclostationarily over the nine stages. The bias lines are referred to frequency through gains measured with small current steps on vtail and vtailp. The pump, the filter and the bias are read by .noise at their operating points, and the receiver, detector, divider and output edges from the noise current into each switching node at its crossing over the current that slews it. The receiver is driven through 50 ohm with a 200 ps edge, and the reference source itself is ideal. The loop's transfer functions come from the block parameters measured at the corner: the ring and bias are shaped by 1/(1 + G), the pump, receiver, detector and divider by N G/(1 + G), and the output buffer is added outside the loop.

The shares from CI's whole run at tt (model bench, extracted ring) are given below.

| Source | Jitter (ps) | Plan (ps) |
|---|---|---|
| ring devices | 2.63 | 7, with the bias |
| vbias (vtail and vtailp) | 10.21 | 7, with the ring |
| pump current | 1.14 | 3, with the filter |
| filter and idle pump | 1.97 | 3, with the pump |
| reference receiver | 0.04 | 2 |
| detector (up and dn) | 0.07 | 2, with the divider |
| divider and restorer | 0.35 | 2, with the detector |
| output buffer and restorer | 1.23 | 1 |
| total, root-sum-square (jitter_rms_ps) | 10.86 | 8 |

The phase noise by source at tt is plotted below (tools/plot_phase_noise.py, from the table that the model bench writes at tt).

![Phase noise by source at tt](plots/phase_noise_tt.png)

## 10. Closed loop

The loop bench (`signoff sim signoff/argyle.toml loop --corner C`, the command `python3 bench/argyle_bench.py loop` with every leaf in its cell list) takes the specification's two-run form. It first measures on the leaves what the loop at N = 16 needs: one tuning run that emulates the logic's band search at the preset level and then counts the kept band at five control levels, the bias poles, the pump at the table's code, the filter, the detector's reset pulse and window, the divider and receiver delays and the output path. The parts and their cost are in doc/notes/loop-bench-time.md.

The settling run works at N = 16 with the oscillator and divider behavioural (bench/fixtures/oscillator.spice). The fixture is a phase integrator driven by vctrl through the bias poles measured at the corner, fitted to the tuning curve of the band measured at that corner, and it gives fb with the measured divider delay. refrx, pfd, lockwin, cp and lpf are transistors. The band is the one that the search keeps, the pump code is the table's for that band, and the run starts with vctrl where that band runs at 800 MHz and with a 1 ns phase error. The run ends once 16 cycles in a row lie within 100 ps, or at 120 cycles. It has locked when every feedback edge of the last 16 cycles lies within 100 ps of its reference edge and none of those cycles slipped.

The transistor run then takes the whole core (`spice/argyle_core.spice`) with the 200 fF load for ten reference cycles, started in lock at the final vctrl of the settling run. A bench switch holds vctrl at that level through the operating point and opens 0.5 ns later, because the operating point of the whole core drops the initial condition at ff_cold. The core runs once. It is released with the pump off, and ngspice pauses 40 ns after release, counts the ring from 25 ns on and finds the last feedback edge. The reference period is then set to N times the counted ring period, so that the run starts in frequency lock, and the first reference edge is placed 300 ps after the next feedback edge at the detector, with the pump enabled 2 ns before it. The run shows the right count when every feedback period holds N VCO periods, and the right sign when the error shrinks towards zero. locked is 1 when the settling run has locked and the transistor run shows both. Power is the mean supply power of the whole core over the ten cycles. The small-step run takes the settling run's loop twice more for 20 cycles on a 10 ps step limit, started in lock at the band's lock point and the zero-charge offset, once with fb 50 ps early and once without, and the difference of their cycle errors is the loop's response to the step near lock, where the pump's gain near lock acts. step_error compares each of the three responses with the model's response to the same step, about a final error fitted to each run and with the model's own static error taken out, and gives the largest difference as a share of the step.

The figures of the loop bench are given below (settling and small-step runs with the behavioural oscillator and divider, transistor run on the extracted ring and the schematics of the other blocks, `signoff sim signoff/argyle.toml loop --corner C`).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| band, pump code | 1, 5 | 0, 5 | 3, 3 |
| pump DC current, gain near lock (uA) | 15.44, 17.77 | 12.25, 20.00 | 12.94, 21.77 |
| vctrl at lock (V) | 0.913 | 1.036 | 0.874 |
| Kvco of the band at lock (MHz/V) | 639.2 | 451.7 | 782.4 |
| fc_mhz, continuous estimate on the gain near lock | 2.05 | 1.95 | 2.57 |
| settling run, cycles run | 44 | 56 | 48 |
| settled within 100 ps after (us) | 0.50 | 0.74 | 0.60 |
| settling run, last error (ps) | -46.6 | -58.0 | -24.9 |
| settling run, fitted final error (ps) | -12.4 | -25.2 | -19.4 |
| transistor run, reference period (ns) | 20.017 | 20.005 | 20.017 |
| transistor run, first and last error (ps) | -301.6, -3.1 | -303.0, -36.8 | -299.4, 12.3 |
| transistor run, fitted final error (ps) | -23.1 | -42.2 | -19.4 |
| power of the core with the 200 fF load (mW) | 6.71 | 5.78 | 8.21 |
| step_error_settle_pct, step_error_tran_pct | 1.72, 0.95 | 2.26, 1.11 | 2.66, 2.37 |
| step_error_small_pct | 8.18 | 5.10 | 8.17 |
| step_error_pct | 8.18 | 5.10 | 8.17 |
| CPU time of the bench (s) | 542 | 538 | 669 |

The settling run ends while the slow tail of the filter zero still carries it, so its last error is larger than the final error fitted to the whole response. The core's own lock point at the detector inputs in the transistor run lies below the settling run's, because the feedback edge there is the transistor divider's. With the schematic ring and the first-cut bias the core's errors at ss_hot settled near -170 ps against -45 ps in the behavioural loop, about 100 ps of it untraced (doc/notes/loop-bench-time.md, section 6). With the drawn ring, the reworked bias, the detector's reference-side gate load and the present pump table the fitted final error at ss_hot is -42.2 ps, and the cause of the earlier offset was not traced.

The lock transients are plotted below, each with the model's response to the same step.

![Lock transient at tt](plots/lock_transient_tt.png)

![Lock transient at ss_hot](plots/lock_transient_ss_hot.png)

![Lock transient at ff_cold](plots/lock_transient_ff_cold.png)

The plots are written by tools/plot_lock.py from the loop bench's run folders (`make` writes them from the tt run).

### 10.1 Swap sequence

The loop was first closed with behavioural fixtures for every leaf (`bench/fixtures/behavioural.spice`, a test fixture only), and the leaves were then swapped for their transistors one at a time. The loop locked after every swap of the second series. The record, with the failures met on the way, is in doc/notes/loop-swaps.md.

## 11. Verification status

CI (`.ci/run`) installs make, patch, g++, Icarus and Verilator and the Python packages of requirements.txt, netlists every leaf, draws and extracts the ring core, runs `make test`, and then runs `signoff run` whole on signoff/argyle.toml and signoff/ring.toml, as many runs at a time as the host has cores. That run simulates every bench at tt, ss_hot and ff_cold with the mismatch samples and temperature and supply points that its rows ask for, runs the reset, sequence and flow benches once, and replants every fault. CI then prints each bench's time, its budget (section 11.3) and `signoff/pending`.

### 11.1 Benches

The benches of `signoff/argyle.toml` are listed below. signoff/ring.toml has one bench, ring (bench/ring_core.sp), for its row drawn_range_high, beside its DRC, LVS and extraction checks.

| Bench | Kind | Rows |
|---|---|---|
| ring | deck | range_low, range_high, band_overlap, band_reach, mode_after_band_steps |
| bias_step | deck | bias_lag_typical, bias_lag_corners |
| start | deck, 8 samples at tt | primary_mode, primary_mode_mismatch |
| divider | deck | divider_ratios, divider_mid_count |
| pfdcp | deck, 8 samples | static_phase_error, reset_pulse, lock_window_low, lock_window_high, pump_mismatch |
| model | command | bandwidth_low, bandwidth_high, phase_margin, lock_time, lock_report, loss_of_lock, reference_spur, logic_bench, c_bringup, and at tt jitter and jitter_stretch |
| loop | command | lock_typical, lock_every_corner, power, model_agreement |
| missref | deck | missing_reference_drop, missing_reference_flag, missref_wrong_sign, missref_false_miss, missref_flag_free_lead_tt, missref_flag_free_lead_ss_hot, missref_flag_free_lead_ff_cold |
| lpf | deck | filter_lead |
| leak | deck, -40 and 125 C, 1.71 and 1.89 V | pump_leak |
| ring_drift | deck | ring_drift |
| modechk | deck | mode_order_fast, mode_order_slow |
| reset | command, no corner | logic_reset |
| sequence | command, no corner | logic_sequence |
| flow | command, no corner, the stock flow's slow and fast corners | flow_setup, flow_hold, flow_route |
| trim | deck | trim_range_800, trim_range_400, trim_step_800, trim_step_400, trim_monotonic_800, trim_monotonic_400, clock_edges |
| dcd | deck | duty_decision |

The decks of `bench/figures.toml` (refrx, modechk_aperture, ring_tinv, ring_floor and preset) give datasheet figures only, hold no row and run outside CI (`make figures`). The tests cover the phase-error measurement, the loop analysis and the schematics, whose nets, sizes and parameters are compared device by device. They also check that sw/argyle_regs.h is the generator's output for rtl/regs.sv and that the generator refuses a garbled or missing definition, that the bring-up code compiles as C99 and with g++, and that its cases run on the typed parameter set with a summary that agrees with their case lines.

### 11.2 Faults

Each planted fault is a patch that the signoff run applies to a copy, and the named row must fail.

| Fault | Change | Row that must fail |
|---|---|---|
| div_swallow_bit | the divider's swallow gate takes ratio1 in place of ratio0 | divider_ratios |
| logic_ratio_bound | the RATIO range check takes 17 | logic_sequence (the refused ratio 17 and the software start after it) |
| lpf_c1_units | C1 has 4 units in place of 16, about 7 pF | filter_lead (bench lpf, 50.4 degrees at tt against 68) |
| ring_lookback_wire (signoff/ring.toml) | the look-back 3 via of every stage lands on track k-2 in place of k-3 in layout/ring.tcl | lvs |

### 11.3 Bench times

CI's budget is judged on the host that runs it: a CPU tally of at most 200 minutes, a serial part (set-up, build and tests, plus the longest single run by its CPU time) of at most 15 minutes, and a wall time of at most 60 minutes on 8 cores. `.ci/run` prints the three figures after the last configuration (`tools/bench_cpu.py budget`), with the reading of `tools/host-speed`, a fixed ngspice deck that compares hosts and gates nothing. Whole runs on clean clones of main, eight runs at a time on the 8-core host, gave the figures below. The first three, with the same figure for every row, came before the pump table on the gain near lock, and the commits between them changed only the time tally script and shared helpers of the model's cases. The last is the run of 5e0a177, with the present pump table, the lock-gain runs and the loop bench's small step.

| Figure | 2e0513d | 786ac20 | 72cdd73 | 5e0a177 | Limit |
|---|---|---|---|---|---|
| CPU tally (minutes) | 164.55 | 155.43 | 197.80 | 81.56 | 200 |
| serial part (minutes) | 19.77 | 19.83 | 22.81 | 10.95 | 15 |
| longest run (CPU minutes) | 18.54, flow | 18.71, flow | 21.34, flow | 10.10, loop at ff_cold | |
| wall time (minutes) | 28.95 | 27.78 | 34.55 | 16.42 | 60 |
| host-speed (s) | 57.85 | 57.42 | 57.60 | 31.09 | |

Every bench took 10 to 45 % more CPU in the last run than in the one before it, with the same simulations, while host-speed read the same, so the host's speed moved under the run and the fixed deck did not follow it. The tally held in all three runs, by 1 % in the last, and the wall time held with room. In the last run host-speed read 31.09 s against about 57.6 s before, so the host ran about 1.85 times faster, and every figure is within its limit there. Scaled by that reading, its tally would be about 151 CPU minutes and its serial part about 20 minutes on the earlier host. In the earlier runs the serial part is over, because the flow bench on two OpenROAD threads takes 18.5 to 21.3 CPU minutes, two thirds of them in routing, and the loop bench's slowest corner (14.6 CPU minutes at ff_cold) would leave it just over 15 minutes even without the flow. It stands in signoff/pending (doc/notes/ci-cpu-budget.md, section "Budget on CI's host", which gives the run by bench). Every bench's time-out is at least six times the CPU of its slowest run in these runs.

The sections below record the earlier tallies against the former budget, which scaled with host-speed's reading.

Every run reports its own CPU time. A deck ends by printing the /proc line of its ngspice process, and the command benches print cpu_s for themselves and the runs they wait for. tools/bench_cpu.py sums them per bench and per planted fault. CI's budget scales with the CPU time of the fixed ring deck of the project's host-speed tool: 200 CPU minutes where that deck takes 74 s. On the 8-core host of the runs below it took 63.38 to 63.86 s, so the budget there is 171 CPU minutes.

The table below gives the tally before and after the cuts, both from whole signoff runs on clean clones on that host, eight runs at a time. The first run came after the detector's missing-edge rule, the logic's outage rules and the logic cases in bench model were built and the C1 fault was aimed at the filter bench, with two or three other simulations beside it at times. The second run followed the cuts of the ring, mode check and model benches (doc/notes/ring-benches-cpu.md, doc/notes/model-bench-cpu.md). In it the loop bench's core run at ss_hot crawled for 27 CPU minutes from a poor start and the model bench stopped at tt (doc/notes/loop-core-start.md), so those two runs are replaced in the after column by `signoff sim` reruns of the mended benches at those corners (843 and 669 CPU s), made with the loop bench at the other corners beside them. The loop bench found no cut that held its figures (doc/notes/loop-bench-time.md, section 7).

| Bench | Runs | Before the cuts (CPU minutes) | After the cuts (CPU minutes) | Share of the plan on this host (CPU minutes) |
|---|---|---|---|---|
| ring, ring_drift, modechk, bias_step | 12 | 40.18 | 22.79 | 25.7 |
| start | 11 | 5.43 | 3.94 | 4.3 |
| divider | 3 | 13.59 | 9.31 | 5.1 |
| pfdcp, missref, leak, lpf | 42 | 42.01 | 40.30 | 21.4 |
| trim, dcd | 6 | 10.53 | 7.66 | 21.4 with the duty bench |
| model, with the logic cases and the jitter estimate at tt | 3 | 35.66 | 27.67 | 21.4 |
| loop | 3 | 45.94 | 41.18 | 25.7 |
| reset, sequence | 2 | 0.05 | 0.04 | 6.8 with the flow |
| faults of signoff/argyle.toml (divider, sequence and filter benches) | 7 | 9.73 | 10.11 | 17.1 |
| ring_core of signoff/ring.toml | 3 | 4.25 | 5.07 | 5.1 |
| total | 92 | 207.37 | 168.07 | 171, with 17.1 held back |

Moving the C1 fault from the model bench to the filter bench took its rerun from about 17 to 0.06 CPU minutes, and it is already counted in the before column. The tally after the cuts is 2.9 CPU minutes under the budget. The time of a run moves by several percent with the host's load (the same ring deck took 188 and 416 CPU s in two runs half an hour apart), so the margin is thin, and pfdcp, the loop and the divider remain over their shares of the plan. Every bench's time-out is at least six times the CPU of its slowest run here, which is three times on a host twice as slow.

Three later whole runs on clean clones, after the detector's reference-side gate load, gave the same figure for every row and tallied 186.85 CPU minutes eight runs at a time, 185.54 two at a time and 235.21 at most four at a time, against budgets of 133 to 158, 191 to 217 and 189 to 213 CPU minutes from host-speed run just after each. The host's speed changed by up to two times within the session, so only the second run is shown within its budget, and the budget is not shown to hold (doc/notes/ci-cpu-budget.md, section "Runs at a time, and the host's speed"). Per bench, the last run gave pfdcp 53.16, loop 51.17, model 35.49, ring_drift 14.93, divider 13.55, ring 12.53, the divider fault 12.38 and trim 9.44 CPU minutes. CI then signed off at most four runs at a time.

The decks then ran ngspice on two threads, because only the model and loop benches copied the project's .spiceinit into their run folders. With one thread a deck takes a quarter to a third less CPU for the same figures. With that change and cuts of the pfdcp, divider, model and drift benches (doc/notes/ci-cpu-budget.md, section "Cuts of the largest benches"), two whole runs of one commit on clean clones, four at a time, tallied 166.79 and 150.25 CPU minutes with every row figure equal between them. The table below gives the second run by bench beside the run at 6d63460.

| Bench | Runs | 6d63460 (CPU minutes) | After the cuts (CPU minutes) |
|---|---|---|---|
| pfdcp | 24 | 53.16 | 24.65 |
| loop | 3 | 51.17 | 41.09 |
| model | 3 | 35.49 | 25.07 |
| ring, ring_drift, modechk, bias_step | 12 | 37.01 | 26.90 |
| divider | 3 | 13.55 | 4.65 |
| trim, dcd | 6 | 10.79 | 8.58 |
| missref, leak, lpf | 18 | 9.54 | 6.78 |
| start | 11 | 5.87 | 4.99 |
| reset, sequence | 2 | 0.06 | 0.05 |
| faults of signoff/argyle.toml | 7 | 12.50 | 3.60 |
| ring_core of signoff/ring.toml | 3 | 6.08 | 3.91 |
| total | 92 | 235.21 | 150.25 |

host-speed, run every six minutes beside the second run, read 50.21 to 70.56 s (budgets of 136 to 191 CPU minutes, 164 at the mean reading), and 54.45 and 51.45 s on the idle host just after it (147 and 139). The tally is within the mean budget beside the run and 2 to 8 % over the idle readings after it, so the budget is still not shown to hold with margin and stands in signoff/pending. The loop bench is the largest share and found no cut that held its figures (doc/notes/loop-bench-time.md, section 9).

### 11.4 Not built

The parts below are not built yet, and each stands in `signoff/pending`:

- the duty bench with the trim search at 800 MHz and at N = 8, every corner with mismatch
- the model case of lock with the band chosen at one temperature extreme and held to the other
- the crossing runs of each block's shortest bench
- the fine duty-cycle loop from two ring phases
- the five-microsecond reference-loss bench of cp, lpf, vbias, ring and div at ss_hot and ff_cold

The rows open after three recorded attempts (lock_window_high) and the trim rows, which wait for the duty bench, stand there too, each with its best figure.
