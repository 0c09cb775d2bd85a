# model duty detector sign

## 1. Failure

On the parameter file that the model bench measured at tt, the logic bench failed 9 of its 18 cases, ready_n8 to ready_n16, with the duty after trim at 48.98 % for N = 8 to 11 and 48.60 % for N = 12 to 16 (model with the logic, tt file of `signoff sim signoff/argyle.toml model --corner tt`). On the typed tt file the same cases passed.

## 2. Cause

The bench defines dcd_offset as the sensed minus the real duty, -1.00 % at tt, so the circuit decides high above a real duty of 50 - dcd_offset = 51.0 %. The model decided high above 50 + dcd_offset = 49.0 %, and the trim aimed there. The typed offset of +0.1 % was too small to show the sign (the design review, E6).

## 3. Fix

The model's detector senses duty + dcd_offset and decides high above 50 %. The output deck now holds one detector in each chopper state, each on a chain of its own, and dcd_offset is the mean of the two (-1.00474 and -1.00463 % at tt). A test measures the offset with the bench's own function on clocks of known duty, with both signs, and checks the model's decision against the circuit's on each side of the flip (tests/test_model_blocks.py).

With the sign mended the cases ready_n8 to ready_n16 pass at tt, where the trim ends at code 17 in both ranges (50.65 % with trim5 low, 50.66 % with trim5 high). At ss_hot the path offset of -1.90 % sets the aim near 51.9 %, and the duty after trim is 51.38 % for N = 8 to 11 and 51.69 % for N = 12 to 16, so those nine cases fail until the path offset is removed in the circuit.
