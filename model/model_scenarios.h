// -----------------------------------------------------------------------------
// model_scenarios.h   lock, loss of lock and phase step runs
// -----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <vector>

#include "model_harness.h"

struct LockResult {
    bool   ready = false;
    double lock_time_s = 0.0;
    long   lock_cycle = -1;
    long   report_cycles = -1;
};

struct StepResult {
    double v_lock = 0.0;
    double settled_error = 0.0;
    double undershoot = 0.0;
    std::vector<double> errors;
};

// Reset, program the ratio as software does, and run to clk_ready.
// each_cycle is called at every cycle tested for clk_ready, the first one
// before any cycle has run.
LockResult lock_from_reset(Harness& harness, int ratio, long limit,
                           const std::function<void()>& each_cycle = nullptr);

// Steps the ring frequency by scale just after a reference edge and returns
// the reference cycles until locked falls, or -1 after limit cycles.
long lol_after_step(Harness& harness, double scale, long limit);

// Closed loop on forced codes, started in lock, with a reference phase step
// of step_s (reference edges earlier) at cycle 0.
StepResult phase_step(Harness& harness, int ratio, int band, int icp, double step_s, long cycles,
                      long settle_cycles);

// The logic bench; returns the number of failed cases.
int logic_bench();
