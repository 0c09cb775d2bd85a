# modechk: flip-flop aperture off centre

## 1. Failure

The first mode check sampled ph5 and ph4 directly on kit flip-flops (sky130_fd_sc_hd__dfxtp_1) clocked straight from ph0. In the primary mode ph5 rises 80 degrees before the ph0 edge and ph4 rises 80 degrees after it, so an ideal sampler keeps 80 degrees either side. An aperture sweep at 1300 MHz and tt (schematic, tap edges 10 to 90 % in a sixth of the cycle through 1 kohm) left only 60 to 62.5 degrees on the ph5 rising edge.

## 2. Cause

The kit flip-flop decides before its clock edge. Its hold is negative, and with tap-like edges the decision point sat between 35 and 17 degrees ahead of the ph0 edge at 1300 MHz, so the ph5 rising edge, 80 degrees ahead, kept only about 60 degrees.

## 3. Fix

The clock now passes a buf_1 and each data tap an inv_1, with the flip-flops storing the inverted taps. The extra clock delay, less the inverter delay, moves the decision point onto the ph0 edge, and every tap sees one small gate. A buf_1 alone on the clock overshot to the other side (65 degrees on the ph4 rising edge).

## 4. Margin after the fix

The aperture testbench drives tclk, ta and tb from stand-in taps in the primary order, each with 10 to 90 % edges in a sixth of the cycle through 1 kohm, and loads mode_ok with 5 fF. A tap edge is moved towards the ph0 edge by shifting its whole tap in 2.5 degree steps, found by bisection over 0 to 150 degrees. Its margin is the largest shift at which mode_ok is still read as 1. A linear sweep of the ph5 rising edge at 1300 MHz and tt from 60 to 100 degrees changed once, between 75 and 77.5 degrees, as the bisection found.

The table below gives the smallest margin over the four tap edges, from `signoff sim bench/figures.toml modechk_aperture --corner C` on the netlisted schematic.

| Corner | 290 MHz (deg) | 1300 MHz (deg) |
|---|---|---|
| tt | 77.5 | 75.0 |
| ss_hot | 77.5 | 75.0 |
| ff_cold | 77.5 | 77.5 |

At tt the four edges keep the margins below (degrees).

| Edge | 290 MHz | 1300 MHz |
|---|---|---|
| ph5 rising | 80.0 | 75.0 |
| ph5 falling | 105.0 | 100.0 |
| ph4 rising | 77.5 | 82.5 |
| ph4 falling | 92.5 | 100.0 |

Clock-to-output delay does not limit the speed, because the flip-flops hold a constant value while the ring stays in one mode. The kit flip-flops therefore keep up at 1300 MHz at ff_cold, and no TSPC stage is needed.
