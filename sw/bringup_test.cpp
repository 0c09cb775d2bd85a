// -----------------------------------------------------------------------------
// bringup_test.cpp   bring-up code cases on the model through DPI
// -----------------------------------------------------------------------------
#include "bringup_test.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "Vargyle_model__Dpi.h"
#include "argyle_bringup.h"
#include "argyle_regs.h"
#include "model_cases.h"
#include "model_harness.h"
#include "model_params.h"
#include "svdpi.h"

// The harness keeps its own copy of the register map for the logic bench.
static_assert(REG_CTRL == ARGYLE_REG_CTRL && REG_RATIO == ARGYLE_REG_RATIO && REG_STATUS == ARGYLE_REG_STATUS
                  && REG_ID == ARGYLE_REG_ID,
              "the harness's addresses differ from argyle_regs.h");
static_assert(ST_LOCKED == ARGYLE_STATUS_LOCKED && ST_BUSY == ARGYLE_STATUS_BUSY && ST_REF_LOST == ARGYLE_STATUS_REF_LOST
                  && ST_BAD_RATIO == ARGYLE_STATUS_BAD_RATIO && ST_BAND_FAIL == ARGYLE_STATUS_BAND_FAIL
                  && ST_DUTY_FAIL == ARGYLE_STATUS_DUTY_FAIL && ST_MODE_FAULT == ARGYLE_STATUS_MODE_FAULT
                  && ST_LOCK_FAIL == ARGYLE_STATUS_LOCK_FAIL && ST_LOL == ARGYLE_STATUS_LOL,
              "the harness's STATUS bits differ from argyle_regs.h");

namespace {

constexpr int    STALE_RATIO   = 12;       // this run starts with bad_ratio left set
constexpr double STEP_S        = 5e-12;
constexpr double OUTAGE_S      = 2e-6;
constexpr double LOCK_TIME_MAX = 40e-6;
constexpr long   SEARCH_AT     = 200;      // cycles after the start call
constexpr long   INTO_TRIM     = 40;       // cycles after locked first rises
constexpr long   OUTAGE_DELAY  = 5;        // cycles
constexpr long   INTO_OUTAGE   = 25;       // cycles
constexpr long   HELD_CYCLES   = 50;       // cycles
constexpr long   JUMP_CYCLES   = 12;       // cycles
constexpr double JUMP_S        = 2e-9;
const char*      BUS_SCOPE     = "argyle_model.u_bus";


std::string error_text(int error) { return argyle_error_name(error); }

std::string microseconds(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.2f us", seconds * 1e6);
    return text;
}

// ---------------------------------------------------------------------------
// HAL on the model
// ---------------------------------------------------------------------------
// Each access drives the model's bus block through its DPI calls, stepping
// the model through the harness between calls until the access ends or its
// bound runs out. Waits are counted in model time, not in reference edges,
// as a processor's timer would count them.
class SimBus {
public:
    explicit SimBus(Harness& harness) : harness(harness)
    {
        // Scope names start with the model's own name.
        Verilated::threadContextp(harness.top().contextp());
        std::string name = std::string(harness.top().name()) + "." + BUS_SCOPE;
        scope = svGetScopeFromName(name.c_str());
        if (!scope) throw RunError("no DPI scope " + name);
    }

    argyle_hal hal() { return {this, &SimBus::read16, &SimBus::write16, &SimBus::wait_cycles}; }

    // called at every reference edge, with true between accesses
    std::function<void(bool)> on_edge;

    void at(double time, const std::function<void()>& action)
    {
        events.push_back({time, action});
        std::stable_sort(events.begin(), events.end(),
                         [](const Event& a, const Event& b) { return a.time < b.time; });
    }

    void silence(bool on)
    {
        svSetScope(scope);
        argyle_bus_silence(on);
        harness.top().eval();
    }

    void wait(long cycles)
    {
        long steps = std::lround(static_cast<double>(cycles) * harness.ref_period() / harness.top().h);
        for (long index = 0; index < steps; ++index) step();
    }

    long accesses = 0;
    long writes_done = 0;
    long timeouts = 0;

private:
    struct Event {
        double time;
        std::function<void()> action;
    };

    static int read16(void* context, unsigned address, uint16_t* value, unsigned limit)
    {
        return static_cast<SimBus*>(context)->access(false, address, 0, value, limit);
    }

    static int write16(void* context, unsigned address, uint16_t value, unsigned limit)
    {
        return static_cast<SimBus*>(context)->access(true, address, value, nullptr, limit);
    }

    static void wait_cycles(void* context, unsigned cycles) { static_cast<SimBus*>(context)->wait(cycles); }

    bool step()
    {
        while (!events.empty() && events.front().time <= harness.time()) {
            auto action = events.front().action;
            events.erase(events.begin());
            action();
        }
        bool rose = harness.step();
        if (rose && on_edge) on_edge(!in_access);
        return rose;
    }

    void drive(bool sel, bool enable, bool write, unsigned address, uint16_t data)
    {
        svSetScope(scope);
        argyle_bus_drive(sel, enable, write, static_cast<int>(address), data);
        harness.top().eval();
    }

    // setup phase up to a reference edge, then the access phase until an
    // edge with ready, all within limit reference periods
    int access(bool write, unsigned address, uint16_t data, uint16_t* value, unsigned limit)
    {
        long budget = std::lround(static_cast<double>(limit) * harness.ref_period() / harness.top().h);
        long spent = 0;
        ++accesses;
        in_access = true;

        drive(true, false, write, address, data);
        bool edge = false;
        while (!edge && spent < budget) {
            edge = step();
            ++spent;
        }
        if (edge) {
            drive(true, true, write, address, data);
            while (spent < budget) {
                int rdata = 0;
                svBit ready = 0;
                svSetScope(scope);
                argyle_bus_sample(&rdata, &ready);
                ++spent;
                if (!step() || !ready) continue;
                drive(false, false, false, address, 0);
                in_access = false;
                if (write) ++writes_done;
                if (value) *value = static_cast<uint16_t>(rdata);
                return 0;
            }
        }

        drive(false, false, false, address, 0);
        in_access = false;
        ++timeouts;
        return 1;
    }

    Harness& harness;
    svScope scope = nullptr;
    std::vector<Event> events;
    bool in_access = false;
};

// ---------------------------------------------------------------------------
// Shared starts
// ---------------------------------------------------------------------------
// The cases at one ratio share a bring-up from reset. It runs once, and the
// model's state is kept between accesses in the band search, in the trim and
// at ready. A case restores that state and calls the code from there, which
// holds no state of its own between calls, and the model checks failed on
// the way count against it.
struct SharedRun {
    int error = -1;
    argyle_report report = {};
    double time_s = 0.0;
    bool stale = false;            // bad_ratio was set before the call
    Start search;
    Start trim;
    Start ready;
    std::vector<std::string> checks;
};

SharedRun& shared_run(int ratio)
{
    static std::map<int, SharedRun> runs;
    auto found = runs.find(ratio);
    if (found != runs.end()) return found->second;

    SharedRun& run = runs[ratio];
    capture_checks(&run.checks);

    Harness harness(STEP_S);
    auto& top = harness.top();
    auto take = [&](Start& start, bool reached) { take_start(start, harness, run.checks.size(), reached); };

    try {
        SimBus bus(harness);
        argyle_hal hal = bus.hal();
        harness.reset();
        harness.run_cycles(4);
        if (ratio == STALE_RATIO) {
            harness.write(REG_RATIO, 17);
            run.stale = (harness.read(REG_STATUS) & ST_BAD_RATIO) != 0;
        }

        long cycles = 0;
        long locked_at = -1;
        bus.on_edge = [&](bool idle) {
            ++cycles;
            if (locked_at < 0 && top.locked) locked_at = cycles;
            if (!idle) return;
            if (!run.search.taken && cycles >= SEARCH_AT) take(run.search, true);
            if (!run.trim.taken && locked_at >= 0 && cycles >= locked_at + INTO_TRIM) take(run.trim, true);
        };

        double begin = harness.time();
        run.error = argyle_bringup(&hal, static_cast<unsigned>(ratio), &run.report);
        run.time_s = harness.time() - begin;
        bus.on_edge = nullptr;
        take(run.ready, run.error == ARGYLE_OK);
        if (!run.search.taken) take(run.search, false);
        if (!run.trim.taken) take(run.trim, false);
    } catch (const RunError& error) {
        stop_starts({&run.search, &run.trim, &run.ready}, run.checks.size(), error.what());
    }
    capture_checks(nullptr);
    return run;
}

void from_reset(Harness& harness)
{
    harness.reset();
    harness.run_cycles(4);
}

// the code's verdict, as a miss when it is not the one expected
void expect_error(Misses& misses, int error, int expected, const argyle_report& report)
{
    misses.expect(error == expected, "returned " + error_text(error) + ", " + error_text(expected)
                                         + " expected, STATUS " + hex(report.status));
}

// ---------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------
void ready_at(Harness& harness, Misses& misses, int ratio)
{
    auto& top = harness.top();
    const SharedRun& run = shared_run(ratio);
    resume(harness, run.checks, run.ready);
    expect_error(misses, run.error, ARGYLE_OK, run.report);
    if (run.error != ARGYLE_OK) return;

    std::printf("bringup_time_n%d_us = %.3f\n", ratio, run.time_s * 1e6);
    if (ratio == STALE_RATIO) misses.expect(run.stale, "bad_ratio not set by a write of 17 before the call");
    misses.expect(run.time_s <= LOCK_TIME_MAX, "ready " + microseconds(run.time_s) + " after the start call");
    misses.expect(run.report.ratio == static_cast<unsigned>(ratio),
                  "RATIO read " + std::to_string(run.report.ratio) + " at ready");
    misses.expect(run.report.timeouts == 0, std::to_string(run.report.timeouts) + " accesses timed out");
    misses.expect(top.clk_ready && top.ratio == ratio, "the logic is not ready at the ratio");

    uint16_t status = harness.read(REG_STATUS);
    uint16_t faults = ST_BAND_FAIL | ST_DUTY_FAIL | ST_REF_LOST | ST_MODE_FAULT | ST_LOCK_FAIL | ST_BAD_RATIO;
    misses.expect((status & ST_LOCKED) && !(status & ST_BUSY), "STATUS " + hex(status) + " not locked and idle");
    misses.expect(!(status & faults), "STATUS " + hex(status) + " has a fault or sticky bit");
}

void stopped_run(Harness& harness, Misses& misses, int expected)
{
    auto& top = harness.top();
    SimBus bus(harness);
    argyle_hal hal = bus.hal();
    argyle_report report = {};
    from_reset(harness);

    int error = argyle_bringup(&hal, 16, &report);
    expect_error(misses, error, expected, report);
    misses.expect(!top.clk_ready, "clock ready with the fault");
    misses.expect(report.timeouts == 0, std::to_string(report.timeouts) + " accesses timed out");
}

void band_fail(Harness& harness, Misses& misses)
{
    // a ring at half its speed leaves 800 MHz above band 0 at mid-window
    harness.top().ring_scale = 0.5;
    stopped_run(harness, misses, ARGYLE_ERR_BAND_FAIL);
}

void split_mode(Harness& harness, Misses& misses)
{
    harness.top().force_split = 1;
    stopped_run(harness, misses, ARGYLE_ERR_MODE_FAULT);
}

void duty_fail(Harness& harness, Misses& misses)
{
    // 2 % beyond what code 0 reaches down from the detector's flip at 800 MHz
    const auto& params = model_params();
    harness.top().duty_error = 50.0 - params.get("dcd_offset") - params.get("duty_untrimmed")
                             + 16.0 * params.get("trim_step") + 2.0;
    SimBus bus(harness);
    argyle_hal hal = bus.hal();
    argyle_report report = {};
    from_reset(harness);

    int error = argyle_bringup(&hal, 16, &report);
    expect_error(misses, error, ARGYLE_ERR_DUTY_FAIL, report);
    misses.expect(report.status & ARGYLE_STATUS_LOCKED, "loop not locked with the trim failed");
}

void lock_fail(Harness& harness, Misses& misses)
{
    // The reference jumps 2 ns every 12 cycles, so the lock detector never
    // sees 24 quiet cycles and every run times out.
    auto& top = harness.top();
    SimBus bus(harness);
    argyle_hal hal = bus.hal();
    argyle_report report = {};
    from_reset(harness);

    long cycles = 0;
    top.disturbed = 1;
    bus.on_edge = [&](bool) {
        if (++cycles % JUMP_CYCLES == 0) top.ref_advance = top.ref_advance > 0.0 ? 0.0 : JUMP_S;
    };
    int error = argyle_bringup(&hal, 16, &report);
    expect_error(misses, error, ARGYLE_ERR_LOCK_FAIL, report);
    misses.expect(top.ring_releases == 4, "ring released " + std::to_string(top.ring_releases)
                                              + " times, a start and three restarts expected");
}

void ratio_refused(Harness& harness, Misses& misses)
{
    SimBus bus(harness);
    argyle_hal hal = bus.hal();
    argyle_report report = {};
    from_reset(harness);

    for (unsigned ratio : {0u, 7u, 17u, 31u, 65544u}) {
        int error = argyle_start(&hal, ratio, &report);
        misses.expect(error == ARGYLE_ERR_RATIO_RANGE, "start at " + std::to_string(ratio) + " returned "
                                                           + error_text(error));
        error = argyle_set_ratio(&hal, ratio, &report);
        misses.expect(error == ARGYLE_ERR_RATIO_RANGE, "ratio " + std::to_string(ratio) + " returned "
                                                           + error_text(error));
    }
    misses.expect(bus.accesses == 0, std::to_string(bus.accesses) + " bus accesses for refused ratios");

    uint16_t status = harness.read(REG_STATUS);
    misses.expect(!(status & ST_BAD_RATIO), "bad_ratio set, STATUS " + hex(status));
    misses.expect(harness.read(REG_RATIO) == 16, "RATIO changed");
}

void silent_start(Harness& harness, Misses& misses)
{
    SimBus bus(harness);
    argyle_hal hal = bus.hal();
    argyle_report report = {};
    from_reset(harness);

    bus.silence(true);
    double begin = harness.time();
    int error = argyle_start(&hal, 12, &report);
    double spent = harness.time() - begin;
    bus.silence(false);

    expect_error(misses, error, ARGYLE_ERR_BUS_TIMEOUT, report);
    double bound = (ARGYLE_ACCESS_LIMIT + 1) * harness.ref_period();
    misses.expect(spent <= bound, "returned after " + microseconds(spent) + ", bound " + microseconds(bound));
    misses.expect(bus.writes_done == 0, std::to_string(bus.writes_done) + " writes completed");
    misses.expect(harness.read(REG_RATIO) == 16, "RATIO changed by an unanswered start");
}

void silent_wait(Harness& harness, Misses& misses)
{
    const SharedRun& run = shared_run(16);
    bool reached = resume(harness, run.checks, run.search);
    misses.expect(reached, "band search not reached");
    if (!reached) return;

    SimBus bus(harness);
    argyle_hal hal = bus.hal();
    argyle_report report = {};
    bus.silence(true);
    double begin = harness.time();
    int error = argyle_wait_ready(&hal, &report);
    double spent = harness.time() - begin;
    bus.silence(false);

    expect_error(misses, error, ARGYLE_ERR_BUS_TIMEOUT, report);
    misses.expect(report.timeouts == ARGYLE_SILENT_POLLS, std::to_string(report.timeouts) + " reads timed out, "
                                                              + std::to_string(ARGYLE_SILENT_POLLS) + " expected");
    double bound = ARGYLE_SILENT_POLLS * (ARGYLE_ACCESS_LIMIT + ARGYLE_POLL_CYCLES + 1) * harness.ref_period();
    misses.expect(spent <= bound, "returned after " + microseconds(spent) + ", bound " + microseconds(bound));
}

// A ratio written while locked waits for a software start, and RATIO reads
// the ratio in use until then.
void ratio_waits(Harness& harness, Misses& misses)
{
    auto& top = harness.top();
    const SharedRun& run = shared_run(16);
    bool ready = resume(harness, run.checks, run.ready);
    misses.expect(ready, "not ready at N = 16");
    if (!ready) return;

    SimBus bus(harness);
    argyle_hal hal = bus.hal();
    argyle_report report = {};
    int error = argyle_set_ratio(&hal, 8, &report);
    expect_error(misses, error, ARGYLE_OK, report);

    unsigned ratio = 0;
    error = argyle_read_ratio(&hal, &ratio, &report);
    misses.expect(error == ARGYLE_OK && ratio == 16, "RATIO read " + std::to_string(ratio) + " ("
                                                         + error_text(error) + ") with 16 in use");
    bus.wait(HELD_CYCLES);
    misses.expect(top.ratio == 16 && top.clk_ready, "divider or lock changed by the write");

    error = argyle_launch(&hal, &report);
    if (error == ARGYLE_OK) error = argyle_wait_ready(&hal, &report);
    expect_error(misses, error, ARGYLE_OK, report);
    misses.expect(report.ratio == 8, "RATIO read " + std::to_string(report.ratio) + " after the start");
    misses.expect(top.ratio == 8, "divider at " + std::to_string(top.ratio) + " after the start");
}

enum class Moment { SEARCH, TRIM, LOCKED };

// A 2 us outage a few cycles in; the code must see ref_lost, clear it and
// reach ready again on the logic's own restart or relock.
void outage(Harness& harness, Misses& misses, int ratio, Moment moment, bool high)
{
    auto& top = harness.top();
    const SharedRun& run = shared_run(ratio);
    const Start& start = moment == Moment::SEARCH ? run.search : moment == Moment::TRIM ? run.trim : run.ready;
    bool reached = resume(harness, run.checks, start);
    misses.expect(reached, "the outage's starting point was not reached");
    if (!reached) return;
    misses.expect((moment == Moment::LOCKED) == (top.clk_ready != 0), "clock ready state wrong before the outage");

    SimBus bus(harness);
    argyle_hal hal = bus.hal();
    argyle_report report = {};
    double begin = harness.time() + OUTAGE_DELAY * harness.ref_period();
    bus.at(begin, [&] {
        top.disturbed = 1;
        top.ref_stop_high = high;
        top.ref_enable = 0;
    });
    bus.at(begin + OUTAGE_S, [&] { top.ref_enable = 1; });

    int error;
    if (moment == Moment::LOCKED) {
        bus.wait(OUTAGE_DELAY + INTO_OUTAGE);
        error = argyle_check(&hal, &report);
    } else {
        error = argyle_wait_ready(&hal, &report);
    }

    expect_error(misses, error, ARGYLE_OK, report);
    misses.expect(report.ref_losses >= 1, "ref_lost never seen");
    misses.expect(report.timeouts >= 1, "no access timed out in the outage");
    misses.expect(harness.time() > begin + OUTAGE_S, "returned before the reference came back");
    if (error != ARGYLE_OK) return;
    top.disturbed = 0;

    uint16_t status = harness.read(REG_STATUS);
    misses.expect((status & ST_LOCKED) && !(status & ST_BUSY), "STATUS " + hex(status) + " not locked and idle");
    misses.expect(!(status & ST_REF_LOST), "ref_lost not cleared, STATUS " + hex(status));
    misses.expect(top.ratio == ratio, "divider at " + std::to_string(top.ratio));
}

}  // namespace

int bringup_tests()
{
    std::vector<Case> cases = {
        {"ready_n8",      [](Harness& h, Misses& m) { ready_at(h, m, 8); }},
        {"ready_n12",     [](Harness& h, Misses& m) { ready_at(h, m, 12); }},
        {"ready_n16",     [](Harness& h, Misses& m) { ready_at(h, m, 16); }},
        {"band_fail",     band_fail},
        {"split_mode",    split_mode},
        {"duty_fail",     duty_fail},
        {"lock_fail",     lock_fail},
        {"ratio_refused", ratio_refused},
        {"silent_start",  silent_start},
        {"silent_wait",   silent_wait},
        {"ratio_waits",   ratio_waits},
    };
    for (int ratio : {8, 16}) {
        for (auto [moment, word] : {std::pair{Moment::SEARCH, "search"}, std::pair{Moment::TRIM, "trim"},
                                    std::pair{Moment::LOCKED, "locked"}}) {
            for (bool high : {false, true}) {
                std::string name = "outage_n" + std::to_string(ratio) + "_" + word + (high ? "_high" : "_low");
                cases.push_back({name, [=](Harness& h, Misses& m) { outage(h, m, ratio, moment, high); }});
            }
        }
    }

    // +case=NAME runs one case alone
    bool all = true;
    cases = chosen_cases(cases, all);
    return case_summary("c_", cases.size(), run_cases(cases, STEP_S));
}
