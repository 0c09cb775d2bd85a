# argyle-loop

argyle-loop is an integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 8 to 16 into one 400 to 800 MHz core clock with a trimmed duty cycle, and drives a 200 fF clock-tree load. Its oscillator is a nine-stage multi-path gated ring with 16 capacitor bands, released from a held snapshot of its primary mode. Every analog block is a transistor-level xschem schematic on the kit in `$PDK_ROOT`, and the whole loop is simulated in ngspice. The logic (sequencer, band search, duty trim, lock detection and registers) is SystemVerilog, and the loop dynamics are judged on a real-number model wrapped around that logic.

## 1. Block diagram

The blocks and the signals between them are drawn below.

```
ref_in -50R- refrx -> pfd -> up/dn -> cp[icp[4:0]] -> vctrl (lpf) -> vbias -> ring[band[3:0]] -> restore -+-> vco_out -> obuf[trim[5:0]] -+-> clk_out (200 fF)
                       ^                                                                                  |                               '-> dcd -> dcd_out
                       '---------------------------------------- fb, fb_mid <- div[ratio[4:0]] <- vco_div '
              pfd -> lockwin -> early/late            ring taps ph0, ph4, ph5 -> modechk -> mode_ok

              +----------------------------------------------+
 ref clock -->|                 argyle_logic                 |--> ratio[4:0], band[3:0], icp[4:0], trim[5:0]
 fb --------->|                                              |--> pump_en, vc_preset, ring_en, ring_rst
 early, late->|  regs, sequencer, band_search, duty_trim,    |--> miss_arm, swap
 mode_ok ---->|  lock_detect, ref_monitor, pump_table        |--> clk_ready
 dcd_out ---->|                                              |
 bus <------->|  sel, enable, write, addr, wdata, rdata      |
              +----------------------------------------------+
```

The divider takes its clock from its own restorer ahead of the duty-trim stage, so trimming never disturbs the loop. The leaves are connected in `spice/argyle_core.spice`. The datasheet is in `doc/datasheet.md`, with the oscillator in its section 5, the logic in section 8 and the model in section 9.

## 2. Results

The table gives each row of the specification with the figure of the named bench. The ring core is drawn in Magic, and every bench simulates its extraction with capacitance. The other blocks are schematics with estimated wire loads. The model rows come from the model bench, whose parameters are measured on those netlists at the same corner, so every row that the ring enters is run on the extracted ring. Ranges are over 8 mismatch samples, and "pending" marks a figure that no run of the present design has given yet. Every figure comes from one whole `signoff run signoff/argyle.toml` of CI (`.ci/run` on a clean clone of main), with the detector's early dn cut, the flow, the C bring-up code and the pump table on the pump's gain near lock built (run of 5e0a177). The flow rows are the stock OpenROAD flow's worst figures over its slow and fast corners (section 8.8 of the datasheet).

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

The same figures come from `signoff sim signoff/argyle.toml BENCH --corner C` for each bench. The loop bench takes the specification's two-run form, a settling run with the behavioural oscillator and divider fitted at the corner and then ten reference cycles of the whole core on transistors started in lock. The rows of the project's own are in section 3 of the datasheet, and every open row and every part not built stands in `signoff/pending` with its best figure.

### 2.1 Drawn ring

The ring core (nine stages, each with its 4-bit band bank and plate holds) is drawn by `layout/ring.tcl` and judged alone by `signoff run signoff/ring.toml`: DRC in KLayout and Magic's full rules, LVS, the extracted netlist, and its one row, the fastest band at the top of the control window at every corner. The table below gives that run's figures (extracted).

| Figure | Value |
|---|---|
| area | 12501 um2 |
| DRC errors, LVS | 0, match |
| drawn_range_high, tt / ss_hot / ff_cold (at least 800 MHz) | 1091.6 / 886.6 / 1348.5 MHz |

![Ring core layout](doc/plots/ring_layout.png)

The phase noise by source at tt, from the jitter estimate of the model bench (section 9.6 of the datasheet), is plotted below.

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

## 3. Set-up

The project needs these tools, all present on the machine it was built on.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, which runs every bench at every corner and judges each row of `signoff/argyle.toml` |
| ngspice 45 | every circuit simulation |
| xschem | netlists the leaf schematics |
| Magic | draws the ring core from its script and extracts it (with KLayout and Netgen inside `signoff`) |
| SKY130 kit in `$PDK_ROOT` (sky130A) | device models, symbols and standard cells |
| Verilator and g++ | the model around the logic, with the logic bench's cases and the C bring-up code |
| Icarus Verilog | the reset test and the sequence testbench of the logic |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with Yosys and OpenROAD | the logic's synthesis, placement and routing on sky130hd (bench flow) |
| Python 3 | the bench script, plots and tests, with the packages of `requirements.txt` |

The commands below do the set-up on a fresh machine with those tools.

```
make              # installs the Python packages, builds the netlists and the model, runs the loop bench at tt and writes the lock plots
make test         # installs the Python packages, builds the netlists and the model, and runs the tests
make figures      # runs the decks behind datasheet figures that CI does not run
make pump-table   # runs the model bench at tt, ss_hot and ff_cold and regenerates rtl/pump_table.svh
make sw-test      # builds the model with the C bring-up code and runs its cases on the typed parameter set
make flow         # runs the logic through the stock OpenROAD flow on sky130hd and prints its slack and violations
```

`make signoff` runs `signoff run signoff/argyle.toml` whole. `.ci/run` installs the tools it uses and the Python packages, runs `make test`, signs off every configuration in `signoff/` with as many runs at a time as the host has cores, and prints each bench's time, CI's budget (CPU tally, serial part and wall time, with the reading of `tools/host-speed`, a fixed ngspice deck that compares hosts and gates nothing) and `signoff/pending`. The times are CPU times: each deck bench ends by printing its ngspice process's own line from /proc, and the command benches print cpu_s for themselves and the runs they wait for. Only a run whose last line is `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` the verdict is at best `SIGNOFF OPEN`.

## 4. Repository

The folders and files of the project are listed below.

| Path | Contents |
|---|---|
| `design/src` | sized device list of each leaf but the ring, with the reason for each size |
| `design` | the xschem leaf schematics, written from the device lists by `tools/schgen.py`; the ring (`ring.sch`, `ring_stage.sch`) is drawn by hand |
| `spice` | `argyle_core.spice`, the core above the leaves |
| `rtl` | the logic in SystemVerilog, with the generated pump table `pump_table.svh` |
| `model` | the real-number model blocks, its Verilator build and the C++ main |
| `sw` | the C bring-up code, its register map `argyle_regs.h` generated from `rtl/regs.sv` by `tools/regmap.py`, and its cases on the model |
| `bench` | ngspice block benches, the bench script `argyle_bench.py` (benches model and loop) with its loop analysis and phase-error measurement, and the fixtures of the loop's settling run and first closing |
| `bench/logic` | the self-checking logic bench around the model, run inside bench model at every corner |
| `bench/reset` | the Icarus reset test and the sequence testbench of the logic (benches reset and sequence) |
| `bench/figures.toml` | decks behind datasheet figures, run by `make figures` outside CI |
| `flow` | the stock-flow settings, constraints, report script and the script behind bench flow and `make flow` |
| `signoff` | `argyle.toml`, `ring.toml` (the drawn ring alone), the locked `argyle.limits.toml` and `ring.limits.toml`, and `pending` |
| `tests` | tests of the phase-error measurement, the loop analysis, the schematics, the register map and the bring-up code, and CI's time tally, with test cases and planted faults |
| `doc` | datasheet, design review, notes on design failures, plots |
| `layout` | `ring.tcl`, the Magic script that draws the ring core, and `extract.toml`, read by `make extracted` |
| `tools` | schematic writer, plot scripts (tuning, lock, phase noise, layout), pump table generator, register map generator, ring mode analysis, finger merging of the extraction, bench time tally |
| `requirements.txt` | Python packages that the scripts and tests import |

## 5. Bring-up software

The bring-up code (`sw/argyle_bringup.c`) is plain C, built with g++ into the model. It reaches the chip only through a HAL of three calls (read16, write16 and a wait of a number of reference periods), so the same code can run on the SoC's processor. The register bus is clocked by the reference, so a stopped reference stops the bus. Every access is therefore bounded by 8 reference periods of the caller's own time, and every wait by a count of reads. The sequence of `argyle_bringup()` is given below, with the error code that each step can return.

| Step | Register access | Polled | Bound | Error |
|---|---|---|---|---|
| 1. Check the ratio | none | none | none | ratio_range for N outside 8 to 16 |
| 2. Identify the chip | read ID | none | 8 periods | bus_timeout, id |
| 3. Clear sticky bits | write CTRL 0x0017 (enable, auto_band, auto_duty, clear_status) | none | 8 periods | bus_timeout |
| 4. Program the ratio | write RATIO N, read STATUS | bad_ratio | 8 periods each | bad_ratio, bus_timeout |
| 5. Start | write CTRL 0x000f (enable, auto_band, auto_duty, restart) | none | 8 periods | bus_timeout |
| 6. Wait for the clock | read STATUS every 8 periods | locked 1 and busy 0, or mode_fault, band_fail or lock_fail with busy 0 | 500 reads, 64 timed-out reads in a row | mode_fault, band_fail, lock_fail, duty_fail, ready_timeout, bus_timeout |
| 7. Reference loss | write CTRL 0x0017 when ref_lost reads 1, then back to step 6 | ref_lost | as step 6 | as step 6 |
| 8. Read back | read RATIO | none | 8 periods | bus_timeout |

A read that times out in step 6 is taken as a stopped reference, and the logic restarts or relocks by itself once the reference returns. duty_fail is reported when the clock is ready with the trim at the end of its range. `make sw-test` builds the model and runs the code's cases on the typed parameter set `tests/cases/model_typed_small.txt`, which gives no figure of the specification. The same cases run inside the model bench at every corner on the parameters measured there (row c_bringup), and section 8.7 of the datasheet lists them with their results.
