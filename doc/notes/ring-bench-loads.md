# Ring benches: tap loads unlike the core's

## 1. Failure

The ring and drift testbenches hung one sky130_fd_sc_hd__inv_1 on every tap. In the core only ph0, ph4 and ph5 drive the mode check and only ph3 and ph8 drive the restorer, so four taps were loaded where the core leaves them bare and the loaded taps saw the wrong gates.

## 2. Fix

Every oscillator testbench now loads the taps as the core does: modechk on ph0, ph5 and ph4 (its mode_ok output loaded by 2 fF), and restore on ph3 and ph8. The restorer's outputs drive the first stages of the blocks behind them, copied into the testbench: the first flop of the divider's prescaler on vco_div, with the clock pins of its other two flops lumped into 12 fF, and the first ramp stage of obuf at code 16 with the inverter it drives on vco_out. The whole divider and buffer were tried first and made a short scratch run about three times slower, most of it in the divider's counter and the buffer's later stages, which the taps do not see through the restorer.

In the ring testbench the loads run from their own supply, so power_mw is that of the ring and its bias alone.
