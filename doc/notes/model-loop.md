# Loop model

## 1. Design

The loop model is a set of real-number SystemVerilog blocks (model/) wrapped around the logic `argyle_logic` in the top `argyle_model` and run in Verilator from a C++ main. Time advances in fixed steps of 5 ps. Every edge between the blocks carries its exact time inside the step, so the detector measures the phase error from edge times and not from the step grid. The logic sees ref_clk, fb, early, late, mode_ok and dcd_out as ordinary levels that change at the end of the step in which they fall. The parameters are read at run time from the model parameter file (`+params=FILE`), and every name in it is required.

The model is built with `make -C model` into build/model/argyle_model. The build stops with an error when Verilator or rtl/argyle_logic.sv is missing.

## 2. Blocks

Each block is one module with its state held in registers clocked by the step, and its events of the step computed from that state. The table gives each block with the relation it follows.

| Block | Module | Relation |
|---|---|---|
| reference | model_refsrc | rising edges at k / f_ref, moved earlier by a phase step and dropped while the reference is missing |
| receiver | model_refrx | ref_clk = reference delayed by t_refrx |
| detector | model_pfd | up rises on ref_clk and dn on fb, both clear t_rst after the later edge, and the error of the cycle is t_fb - t_ref |
| missing reference | model_pfd | with miss_arm high, dn still high 1.75 t_rst after it rose with ref_clk low sets miss, which holds the pump off until the next reference edge and ends the dn pulse 4.1 t_rst after its rise |
| lock window | model_lockwin | late = up still high t_rst + w after its rise, early = dn still high t_rst + w after its rise, so a flag is set when the error exceeds w |
| pump | model_cp | i = (Iup(code) t_up - Idn(code) t_dn) / h, the mean current over the step, zero with pump_en low |
| filter | model_lpf | C2 dvctrl/dt = i - (vctrl - vc1)/R - g (vctrl - vp), C1 dvc1/dt = (vctrl - vc1)/R, trapezoidal step, both nodes held inside 0 V and vdd |
| bias | model_vbias | v1' = 2 pi p1 (vctrl - v1) and v_ring' = 2 pi p2 (v1 - v_ring), exact for an input held over the step, or the first alone when the file gives one pole |
| ring | model_ring | f = F(band, v_ring) x (1 or split_ratio) x scale with F linear in the band table, and the phase advances by f h with an edge placed where it crosses an integer |
| mode check | model_modechk | mode_ok = primary mode, sampled on each ring edge |
| divider | model_div | N = 2P + S from ratio as in the cell, and fb rises t_div after every Nth ring edge and falls one ring period later |
| duty path | model_duty | duty = duty_untrimmed + (code - 16) x step, with trim_step or trim_step_low chosen by trim[5], and dcd_out = duty > 50 % + dcd_offset |

The ring starts in its primary mode only when it is released from the held snapshot (ring_rst high with ring_en low). Any other start, or a start with the split mode forced, runs in the split mode at split_ratio times the frequency with mode_ok low. Below the lowest control voltage of the table F follows the end segment down to a quarter of the band's lowest entry, which stands for the bias floor.

The model holds three constants of its own, since the parameter file has no name for them. They are listed below.

| Constant | Value | Source |
|---|---|---|
| preset resistance | 800 ohm | the 107 ns preset of a bare 28.7 pF (datasheet, section 4) |
| miss sample delay | 1.75 t_rst | 0.45 ns at tt (missref run) |
| flagged dn pulse | 4.1 t_rst | 1.04 ns at tt (missref run) |

## 3. Time step

The shortest time constant of the loop is the preset path, R_PRESET C2 = 0.56 ns, which is 112 steps. The bias poles at 50 and 120 MHz are 640 and 265 steps. Each hop between blocks adds one step of delay to the continuous state (pump to filter, filter to bias, bias to ring), about 15 ps in all, or 0.01 degrees at 2 MHz. A detector edge, a reset and a window sample are never moved by the step.

The step response of section 6 was run at 5, 2 and 1 ps (`+time_step_ps=`). Over 40 cycles the largest difference from the 1 ps run was 0.045 ps at 5 ps and 0.011 ps at 2 ps. With the up and down currents 2 % apart the model settles at -5.2 ps, against -5.1 ps from Iup (e + t_rst) = Idn t_rst.

## 4. Checks

The model checks three rules with immediate assertions, while rst_n is high. A failure prints `CHECK FAILED` with its time and makes the run exit non-zero.

| Check | Rule |
|---|---|
| mode | a ring release starts the primary mode unless the split mode is forced, a forced split mode sees no release after the fourth, and the pump is never enabled on a ring in the split mode |
| lock | while the logic's lock flag (STATUS bit 0) is set and no disturbance has been applied, every cycle's phase error lies within the window w |
| release | ring_rst never falls while vctrl is outside 0.45 to 1.25 V |

The lock check reads the flag inside the logic, because miss_arm also stays high through a reference loss (see the note on the model lock flag). Each check was made to fire once in a scratch build: a ring that never starts in its primary mode, a preset level of 0.30 V, and a 1 % frequency step applied without the disturbance flag.

## 5. Scenarios

The binary takes `+params=FILE`, `+scenario=NAME` and the arguments below, prints `name = value` lines, and exits non-zero on a failed check, a bound reached or a missing argument. Every bound is a count of reference cycles or time steps.

| Scenario | Arguments | Prints |
|---|---|---|
| lock | ratio | lock_time_us (rst_n release to clk_ready), lock_report_cycles, band, icp, trim, vctrl_v, status |
| lol | ratio, sign | lol_cycles from a 1 % step of the ring frequency to the fall of the lock flag, status |
| step | ratio, band, icp, step_ps, cycles, out | settled and final errors, with `cycle error_ps` written to FILE for each reference cycle of the loop closed on the forced codes |
| logic | case (optional) | the logic bench (section 7), or the one case named |
| tuning | band, vctrl (a list) | the ring block's frequency and its slope from 1 mV either side at each voltage |
| duty | trim, duty_error | the duty and the detector's decision |

In the lock scenario the ratio is written to RATIO and a restart to CTRL four cycles after rst_n rises, as software would, and lock_report_cycles counts from the first cycle of the unbroken run of cycles inside the window to the cycle in which the lock flag rises. The lock bound is 4000 cycles.

In the step scenario the logic is held in reset and the codes are forced. The filter and bias start at the control voltage where the band runs at N f_ref, the ring and the reference are aligned at the detector, and the loop runs 100 cycles before the step. A step of X ps moves the reference edges X ps earlier from cycle 0, so the error of cycle 0 is +X.

## 6. Results at tt

The figures below come from the model with a parameter file typed from the tt schematic figures of that time, since removed, and the logic with the pump table generated from the ring bench at tt (code 6 for bands 3, 5 and 10).

| Run | Figure |
|---|---|
| lock, N = 8 | lock_time_us 16.16, lock_report_cycles 26, band 10, icp 6, trim 47, vctrl 0.872 V, status 0x0211 |
| lock, N = 12 | lock_time_us 16.70, lock_report_cycles 26, band 5, icp 6, trim 15, vctrl 0.849 V, status 0x0201 |
| lock, N = 16 | lock_time_us 16.44, lock_report_cycles 26, band 3, icp 6, trim 15, vctrl 0.890 V, status 0x0211 |
| lol, N = 16, +1 % | lol_cycles 6 |
| lol, N = 16, -1 % | lol_cycles 5 |

The phase step of 1000 ps at N = 16, band 3 and code 6 gives the errors below (step scenario, model).

| Cycle | 0 | 2 | 4 | 6 | 8 | 12 | 20 | 30 | 40 | 54 |
|---|---|---|---|---|---|---|---|---|---|---|
| Error (ps) | 999.9 | 585.9 | 247.8 | 58.6 | -38.7 | -104.8 | -95.6 | -61.1 | -37.9 | -19.4 |

The error crosses zero between cycles 7 and 8 and undershoots by 11 % (-110.1 ps at cycle 14) before the slow tail of the filter zero. The status bit 4 (ref_lost) in the lock runs at N = 8 and 16 is set during the band search by the logic's reference monitor, and the logic bench keeps it as a failed case.

## 7. Logic bench

The logic bench (bench/logic/logic_bench.cpp, `+scenario=logic`) runs every case on a new model, drives the register bus as software does, and counts a case as failed when any of its expectations or any model check fails. It prints one line for each case, then `cases = N`, `failures = N` and one line for each failed case with its reasons. It first ran from a parameter file typed from the tt schematic figures. It now runs inside the model bench at every corner, on the file that the bench has just measured, and the bench prints `logic_failures` and one 0/1 figure for each case.

| Case | Stimulus | Expected |
|---|---|---|
| ready_n8 to ready_n16 | reset, ratio written | clk_ready within 4000 cycles, STATUS locked, ready and idle with no fault or sticky bit, RATIO, BAND and ID read back, trim[5] high for N = 8 to 11, lock time at most 40 us, lock report at most 32 cycles, vctrl inside the window, duty within 1 % of 50 %, one ring release, no loss of lock over 200 quiet cycles |
| band_fail | ring at half its speed | band_fail, no lock, busy low, pump off, ring left running, no restart over 600 cycles |
| split_mode | split mode forced at every release | mode_fault, no lock, exactly four releases, pump off |
| ref_outage | reference stopped 5 us from lock | relock within 240 cycles, ref_lost set, clock ready again, no ring restart, ref_lost cleared by clear_status |
| frequency_step_up, frequency_step_down | 1 % ring frequency step from lock | lock flag falls within 8 cycles, lol set |
| bad_ratio | RATIO written with 17 | RATIO keeps 16, bad_ratio set, the divider keeps 16 after a restart, clear_status clears bad_ratio |
| duty_fail | duty 7 % above its typed value | duty_fail, still locked, trim code 0 |
| fixed_wrong_band | BAND 15 with auto_band 0 | lock_fail, no lock, busy low, one release and no restart over 1000 cycles |
| status_after_outage | reference stopped 2 us from lock | ten STATUS reads after the return show no lock and show ref_lost |

The first run of the logic scenario on the typed file gave `failures = 3` (model). The cases ready_n8, ready_n15 and ready_n16 fail because STATUS reads 0x0211, with ref_lost set although the reference never stopped. Every other case passes, and no model check fails.

## 8. Run times

The times below are CPU seconds on the machine the model was built on.

| Run | CPU time (s) |
|---|---|
| build from clean (Verilator and g++ at -O2, two jobs) | 43 |
| lock scenario | 1.9 to 2.1 |
| lol scenario | 2.0 to 2.1 |
| step scenario, 55 cycles | 0.4 |
| logic bench, 18 cases | 42 |
