# model DPI scope of the bus port

## 1. Failure

The bring-up cases stopped at their first bus access with no DPI scope for the bus port: svGetScopeFromName found no scope named TOP.argyle_model.u_bus, and an exported function called without a scope has none to run in.

## 2. Cause

Verilator names a model's DPI scopes after the model instance's own name, which the harness's model gets from its context, so the bus port's scope is argyle_model.argyle_model.u_bus. The lookup also searches only the thread's current context, and each case builds its model in a context of its own.

## 3. Fix

sw/bringup_test.cpp sets the thread's context to the case's model and builds the name from the model's own name, then sets that scope before each call of the exported functions. A lookup that finds no scope stops the case with the name it tried, so a renamed instance fails the case rather than reaching another model.
