# model case arguments

## 1. Failure

The first model bench run with the mismatch allowances stopped in the logic cases at the first frequency-step case, with Verilator's error that $value$plusargs was called before Verilated::commandArgs (model bench at ff_cold and ss_hot, model_logic.log).

## 2. Cause

The logic bench read +window_narrow_ps and the other allowances when a case first needed them. By then the case had built its own model, and Verilator finds the command arguments through the thread's current context, which is the new model's and holds none. The +case= argument worked because it is read before any case starts.

## 3. Fix

The logic bench reads the allowance arguments once at its start, before any model is built. A case that needs an allowance that was not given fails with the reason, and the other cases still run.
