# model ring interpolation

## 1. Failure

The model ring's gain at each ratio's lock point differed from the slope that the bandwidth and margin rows use by -7.2 to -2.1 % at tt and -6.1 to +7.8 % at ss_hot (the ring's straight segments against the loop analysis's spline, on the parameter files of bench model at those corners). So the model loop ran at another bandwidth than the rows give for it (the design review, E10).

## 2. Cause

model_ring interpolated the band table linearly between the control points, while the loop analysis fits a natural cubic spline through the same points.

## 3. Fix

The C++ side computes the spline's second derivatives once from the table, and model_ring evaluates the same cubic, going on straight with the end slope outside the table. Bench model now prints model_kvco_diff_max_pct, the largest difference between the ring block's slope and the analysis's at the nine lock points: 0.0004 % at tt and 0.0009 % at ss_hot and ff_cold. A test runs the ring block on a typed table at nine voltages and checks its frequency and slope against the loop analysis (tests/test_model_blocks.py).
