// -----------------------------------------------------------------------------
// model_scenarios.cpp   lock, loss of lock and phase step runs
// -----------------------------------------------------------------------------
#include "model_scenarios.h"

#include <algorithm>
#include <cmath>

#include "model_params.h"

LockResult lock_from_reset(Harness& harness, int ratio, long limit, const std::function<void()>& each_cycle)
{
    auto& top = harness.top();
    LockResult result;

    // the bus is written once the reset synchroniser has released the logic
    harness.reset();
    double start = harness.time();
    harness.run_cycles(4);
    if (ratio != 16) {
        harness.write(REG_RATIO, static_cast<uint16_t>(ratio));
        harness.write(REG_CTRL, CTRL_ENABLE | CTRL_AUTO_BAND | CTRL_AUTO_DUTY | CTRL_RESTART);
    }

    // the last rise of locked before the clock is ready
    bool locked = top.locked;
    result.ready = harness.run_until(
        [&] {
            if (each_cycle) each_cycle();
            if (top.locked && !locked) result.lock_cycle = harness.cycle() - 1;
            locked = top.locked;
            return top.clk_ready != 0;
        },
        limit);
    if (!result.ready) return result;
    result.lock_time_s = harness.time() - start;
    if (result.lock_cycle < 0) return result;

    // cycles from the first of the unbroken run of in-window cycles
    double early = model_params().get("t_window_early") - top.window_trim;
    double late = model_params().get("t_window_late") - top.window_trim;
    long first_good = result.lock_cycle;
    while (first_good > 0) {
        double error = harness.error_of(first_good - 1);
        if (std::isnan(error) || error > late || error < -early) break;
        --first_good;
    }
    result.report_cycles = result.lock_cycle - first_good;
    return result;
}

long lol_after_step(Harness& harness, double scale, long limit)
{
    auto& top = harness.top();
    top.ring_scale = scale;
    top.disturbed = 1;
    long start = harness.cycle();
    if (!harness.run_until([&] { return top.locked == 0; }, limit)) return -1;
    return harness.cycle() - start;
}

StepResult phase_step(Harness& harness, int ratio, int band, int icp, double step_s, long cycles,
                      long settle_cycles)
{
    auto& top = harness.top();
    const auto& params = model_params();
    StepResult result;
    double f_ref = params.get("f_ref");

    top.bypass = 1;
    top.bypass_ratio = static_cast<uint8_t>(ratio);
    top.bypass_band = static_cast<uint8_t>(band);
    top.bypass_icp = static_cast<uint8_t>(icp);
    top.bypass_trim = 16;

    // The ring starts at phase 0 at the end of the first step, so its Nth
    // edge and the first reference edge meet at the detector when the
    // reference is moved by t_refrx - t_div - h.
    result.v_lock = lock_voltage(band, ratio * f_ref);
    top.preload_v = result.v_lock;
    top.preload_phase = 0.0;
    top.ref_advance = params.get("t_refrx") - params.get("t_div") - top.h;
    top.preload = 1;
    harness.step();
    top.preload = 0;

    harness.run_cycles(settle_cycles);
    result.settled_error = harness.error_of(harness.cycle() - 2);

    // the next reference edge is cycle 0
    long first = harness.cycle();
    top.ref_advance = top.ref_advance + step_s;
    top.disturbed = 1;
    harness.run_cycles(cycles + 2);

    for (long cycle = 0; cycle < cycles; ++cycle) result.errors.push_back(harness.error_of(first + cycle));
    for (double error : result.errors) {
        if (std::isnan(error)) continue;
        double opposite = step_s >= 0.0 ? -error : error;
        result.undershoot = std::max(result.undershoot, opposite);
    }
    return result;
}
