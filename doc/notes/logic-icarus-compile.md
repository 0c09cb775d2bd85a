# Logic compile under Icarus

## 1. Failure

The first compile of the logic with Icarus Verilog 13 stopped in the sequencer with "This assignment requires an explicit cast" on three next-state lines, while Verilator and Yosys read the same source without a warning. Once that was mended, the reset testbench failed to compile under Icarus Verilog 12, the version of the Debian package that CI installs, with "sorry: Assignment to an entire array or to an array slice is not yet supported".

## 2. Cause

Icarus types a conditional whose two arms are enum labels (`auto_band_run ? SEARCH : CLOSE`) as the enum's base type, so assigning it back to the state variable needs a cast. Icarus 12 also has no support for assignment patterns on whole unpacked arrays, which the testbench used to set its counters and variant names.

## 3. Fix

The sequencer's next state is chosen by if and else branches, each assigning one enum label. The testbench clears its counters element by element and takes the variant names from a function. The logic and both testbenches now compile and run under Icarus 12 and 13 with the same results.
