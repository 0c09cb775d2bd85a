# pfd timing mismatch

## 1. Failure

With 8 mismatch samples the static phase error in the pfdcp testbench spanned -59.8 to +81.2 ps at ss_hot (schematic), and one sample exceeded the 80 ps limit. A sample whose pump currents matched within 1 % still reached +66 ps.

## 2. Cause

The detector was built from two dfrtp_1 flip-flops, whose clock-to-Q and reset-to-Q paths pass four or five stages of 0.36 to 0.42 um devices. A delay testbench at ss_hot (8 samples, schematic) gave the sigma of each path below, and the sample phase errors followed the difference of the up and dn pulse widths at the switch gates.

| Path | Delay (ps) | Sigma (ps) |
|---|---|---|
| ref_clk to up state | 318 to 372 | 17.8 |
| fb to dn state | 338 to 359 | 7.3 |
| reset to up state | 237 to 260 | 7.1 |
| reset to dn state | 247 to 273 | 9.4 |
| up state to switch gate | 321 to 346 | 8.6 |
| dn state to switch gate | 413 to 436 | 7.8 |

Upsizing the drive gates alone (inv_4, nand2_4, nor2_4 and dfrtp_4) left the spread unchanged, because the flip-flop's inner devices are the same in every drive strength, and the dfrtp_4 added 80 ps to both paths.

## 3. Fix

Each flip-flop was replaced by a single-phase dynamic state stage of 2 to 8 um devices. A rising clock discharges the state node through a stacked evaluate pair, the reset discharges the precharge node, which restores the state node, and a precharge device re-arms the stage while the clock is low. Each input first passes two inverters with their threshold near mid supply, so that the slower edge of the reference receiver does not move the sampling instant. The clock-to-output path is then three stages and the reset-to-output path three stages after the shared reset gate.

The reset pulse is set by an o21ai_2 gate, two inv_1 and an inv_4 that drives both reset devices. Note that the precharge device fights the reset device when the clock is low during a reset (frequency acquisition and the missing-reference case), so the reset device is twice as wide.

The table below gives the figures of the pfdcp testbench with 8 mismatch samples (schematic, `signoff sim signoff/argyle.toml pfdcp --corner C -j 3`), with the pump and window as now built.

| Corner | Phase error (ps) | t_rst (ps) |
|---|---|---|
| tt | -14.8 to +28.2 | 248 to 262 |
| ss_hot | -57.0 to +28.1 | 330 to 346 |
| ff_cold | -11.1 to +32.4 | 191 to 202 |

At one vctrl level the ss_hot samples lie within about 40 ps of each other. The rest of the spread is systematic and follows vctrl, from about -45 ps at 0.45 V to about 0 ps at 1.25 V at ss_hot.
