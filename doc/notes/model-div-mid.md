# model divider mid-count

## 1. Failure

model_div let fb_mid fall with fb's falling edge, one ring period after the fb edge, while the divider cell's fb_mid falls one gate delay after fb rises (an and2 of the registered mid-count and fb's complement). A reference edge 0.1 to 1.2 ns after an fb edge that raised the miss flag therefore fell in the second half of the period in the model, where it sets up, and in the first half in the circuit, where it only clears the flag. Found by reading model/model_div.sv against design/src/div.spice; no case of the model bench had failed on it.

## 2. Fix

The model bench's divider run (div at 800 MHz, N = 8) now saves fb_mid as well and measures the delay from fb's rise to fb_mid's fall, t_mid_delay, which model_div adds to the time of the next fb rise. `signoff sim signoff/argyle.toml model --corner tt` (model on parameters measured at tt, extracted ring) gave t_mid_delay = 78.1 ps and logic_failures 0, with every row of the bench at tt as in CI's run before the change.
