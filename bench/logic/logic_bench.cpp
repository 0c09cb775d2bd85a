// -----------------------------------------------------------------------------
// logic_bench.cpp   self-checking logic bench closed around the model
// -----------------------------------------------------------------------------
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "model_cases.h"
#include "model_harness.h"
#include "model_params.h"
#include "model_scenarios.h"

namespace {

constexpr double   STEP_S         = 5e-12;
constexpr long     LOCK_LIMIT     = 4000;      // cycles
constexpr long     STOP_LIMIT     = 4000;      // cycles
constexpr double   LOCK_TIME_MAX  = 40e-6;
constexpr long     REPORT_MAX     = 32;        // cycles
constexpr long     LOL_MAX        = 8;         // cycles
constexpr long     RELOCK_MAX     = 240;       // cycles
constexpr long     RETURN_LIMIT   = 2000;      // cycles, the 40 us of a lock from the hold
constexpr double   OUTAGE_S       = 2e-6;
constexpr long     INTO_TRIM      = 40;        // cycles after locked first rises
constexpr long     RESTART_WAIT   = 600;       // cycles
constexpr double   MISS_DROP_MAX  = 0.050;     // V, vctrl averaged over a reference period
constexpr long     MISS_WATCH     = 100;       // cycles
constexpr long     OFFSET_SETTLE  = 200;       // cycles
constexpr double   WINDOW_LOW     = 0.45;
constexpr double   WINDOW_HIGH    = 1.25;
constexpr uint16_t CHIP_ID        = 0xA61C;
constexpr uint16_t CTRL_RUN       = CTRL_ENABLE | CTRL_AUTO_BAND | CTRL_AUTO_DUTY;
constexpr uint16_t FAULT_BITS     = ST_LOL | ST_BAND_FAIL | ST_DUTY_FAIL | ST_REF_LOST | ST_MODE_FAULT
                                  | ST_LOCK_FAIL | ST_BAD_RATIO;


// Reads STATUS until done() holds on it; the last value read is returned.
uint16_t poll_status(Harness& harness, const std::function<bool(uint16_t)>& done, long limit)
{
    long start = harness.cycle();
    uint16_t status = harness.read(REG_STATUS);
    while (!done(status) && harness.cycle() - start < limit) status = harness.read(REG_STATUS);
    return status;
}

// Mismatch allowances of the window and the detector's offset, given by
// the model bench for the corner as +name=value in ps. The arguments are
// read before any case builds a model, since each model has its own
// context without them.
struct Allowances {
    double narrow = NAN;
    double widen = NAN;
    double offset = NAN;
};

Allowances given;

double setting_ps(const std::string& name)
{
    std::string match = Verilated::commandArgsPlusMatch((name + "=").c_str());
    std::string prefix = "+" + name + "=";
    if (match.compare(0, prefix.size(), prefix) != 0) return NAN;
    char* end = nullptr;
    std::string text = match.substr(prefix.size());
    double value = std::strtod(text.c_str(), &end);
    return end == text.c_str() || *end != '\0' ? NAN : value * 1e-12;
}

const Allowances& allowances()
{
    if (std::isnan(given.narrow) || std::isnan(given.widen) || std::isnan(given.offset))
        throw RunError("+window_narrow_ps, +window_widen_ps and +offset_adverse_ps must all be given in ps");
    return given;
}

// ---------------------------------------------------------------------------
// Shared starts
// ---------------------------------------------------------------------------
// Most cases start with the same lock from reset at N = 8 or 16, or stop
// part of the way through it. One run a ratio goes through that start once
// and keeps the model's state at each point where a case takes over. A case
// restores that state, and the checks failed and any stop met on the way
// count against it as if it had run the start itself.
const std::vector<long> OUTAGE_STARTS = {45, 100, 200, 350, 500};   // cycles after the start

struct SharedRun {
    LockResult lock;
    Start ready;                   // lock_from_reset's end
    Start trim;                    // INTO_TRIM cycles after locked first rose
    std::map<long, Start> cycles;  // cycles after the start
    std::vector<std::string> checks;
};

SharedRun& shared_run(int ratio)
{
    static std::map<int, SharedRun> runs;
    auto found = runs.find(ratio);
    if (found != runs.end()) return found->second;

    SharedRun& run = runs[ratio];
    for (long count : OUTAGE_STARTS) run.cycles[count];
    capture_checks(&run.checks);

    Harness harness(STEP_S);
    auto& top = harness.top();
    auto take = [&](Start& start, bool reached) { take_start(start, harness, run.checks.size(), reached); };

    // Cycles are counted as lock_from_reset tests them, from the end of its
    // start. The trim outage waits up to LOCK_LIMIT cycles for locked.
    long count = 0;
    long locked_at = -1;
    auto observe = [&] {
        auto mark = run.cycles.find(count);
        if (mark != run.cycles.end()) take(mark->second, true);
        if (!run.trim.taken) {
            if (locked_at < 0 && top.locked) locked_at = count;
            if (locked_at >= 0 && count == locked_at + INTO_TRIM)
                take(run.trim, true);
            else if (locked_at < 0 && count == LOCK_LIMIT)
                take(run.trim, false);
        }
        ++count;
    };
    auto open = [&] {
        bool any = !run.ready.taken || !run.trim.taken;
        for (const auto& mark : run.cycles) any = any || !mark.second.taken;
        return any;
    };

    try {
        run.lock = lock_from_reset(harness, ratio, LOCK_LIMIT, observe);
        take(run.ready, run.lock.ready);
        while (open()) {
            harness.run_cycles(1);
            observe();
        }
    } catch (const RunError& error) {
        std::vector<Start*> starts = {&run.ready, &run.trim};
        for (auto& mark : run.cycles) starts.push_back(&mark.second);
        stop_starts(starts, run.checks.size(), error.what());
    }
    capture_checks(nullptr);
    return run;
}

// lock_from_reset at the ratio, from the shared run
LockResult shared_lock(Harness& harness, int ratio)
{
    const SharedRun& run = shared_run(ratio);
    resume(harness, run.checks, run.ready);
    return run.lock;
}

// Polls STATUS until the clock is ready or the sequence has stopped on a fault
uint16_t wait_ready(Harness& harness, long limit)
{
    return poll_status(
        harness,
        [](uint16_t value) {
            return (value & ST_CLK_READY) || (!(value & ST_BUSY) && (value & (ST_BAND_FAIL | ST_LOCK_FAIL | ST_MODE_FAULT)));
        },
        limit);
}

// mean of vctrl over the next reference period, by time steps
double mean_vctrl(Harness& harness)
{
    long steps = std::lround(harness.ref_period() / harness.top().h);
    double sum = 0.0;
    for (long index = 0; index < steps; ++index) {
        harness.step();
        sum += harness.top().vctrl;
    }
    return sum / static_cast<double>(steps);
}

// Lock from reset at N = 16, then run settle cycles. A lock that never
// reaches clk_ready is a miss named after the case's next step.
bool ready_at_16(Harness& harness, Misses& misses, const std::string& before, long settle)
{
    LockResult lock = shared_lock(harness, 16);
    misses.expect(lock.ready, "clk_ready not reached " + before);
    if (lock.ready && settle > 0) harness.run_cycles(settle);
    return lock.ready;
}

// ---------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------
void ready_at(Harness& harness, Misses& misses, int ratio)
{
    auto& top = harness.top();
    LockResult lock = shared_lock(harness, ratio);
    misses.expect(lock.ready, "clk_ready not reached within " + std::to_string(LOCK_LIMIT) + " cycles");
    if (!lock.ready) return;
    // the model bench's lock figures, from the same run as the lock scenario
    std::printf("lock_time_n%d_us = %.3f\n", ratio, lock.lock_time_s * 1e6);
    std::printf("lock_report_n%d_cycles = %ld\n", ratio, lock.report_cycles);

    uint16_t status = harness.read(REG_STATUS);
    misses.expect((status & ST_LOCKED) && (status & ST_CLK_READY) && !(status & ST_BUSY),
                  "STATUS " + hex(status) + " not locked, ready and idle");
    misses.expect(!(status & FAULT_BITS), "STATUS " + hex(status) + " has a fault or sticky bit");
    misses.expect(harness.read(REG_RATIO) == ratio, "RATIO does not read back the ratio");
    misses.expect(harness.read(REG_ID) == CHIP_ID, "ID is not 0xa61c");
    misses.expect((harness.read(REG_BAND) & 0xf) == top.band, "BAND does not read the band in use");
    bool trim5 = (harness.read(REG_DUTY) >> 5) & 1;
    misses.expect(trim5 == (ratio <= 11), "trim[5] is not high exactly for ratios 8 to 11");

    char text[96];
    std::snprintf(text, sizeof text, "lock time %.2f us over 40 us", lock.lock_time_s * 1e6);
    misses.expect(lock.lock_time_s <= LOCK_TIME_MAX, text);
    misses.expect(lock.report_cycles >= 0 && lock.report_cycles <= REPORT_MAX,
                  "lock reported " + std::to_string(lock.report_cycles) + " cycles after the phase settled");
    std::snprintf(text, sizeof text, "vctrl %.3f V at lock, outside the control window", top.vctrl);
    misses.expect(top.vctrl >= WINDOW_LOW && top.vctrl <= WINDOW_HIGH, text);
    std::snprintf(text, sizeof text, "duty %.2f %% after trim", top.duty);
    misses.expect(std::fabs(top.duty - 50.0) <= 1.0, text);
    misses.expect(top.ring_releases == 1, "ring released " + std::to_string(top.ring_releases) + " times");

    // no false loss of lock on a quiet loop
    harness.run_cycles(200);
    status = harness.read(REG_STATUS);
    misses.expect(top.locked && !(status & ST_LOL), "lock lost within 200 quiet cycles, STATUS " + hex(status));
}

void no_band(Harness& harness, Misses& misses)
{
    // A ring at half its speed leaves 800 MHz above band 0 at mid-window.
    auto& top = harness.top();
    top.ring_scale = 0.5;
    harness.reset();
    harness.run_cycles(4);

    uint16_t status = poll_status(harness, [](uint16_t value) { return !(value & ST_BUSY); }, STOP_LIMIT);
    misses.expect(!(status & ST_BUSY), "busy still set after " + std::to_string(STOP_LIMIT) + " cycles");
    misses.expect(status & ST_BAND_FAIL, "band_fail not set, STATUS " + hex(status));
    misses.expect(!(status & (ST_LOCKED | ST_CLK_READY)), "lock reported, STATUS " + hex(status));
    misses.expect(!top.pump_en, "pump left enabled after band_fail");
    misses.expect(top.ring_en && !top.ring_rst, "ring not left running after band_fail");

    int releases = top.ring_releases;
    harness.run_cycles(600);
    status = harness.read(REG_STATUS);
    misses.expect(top.ring_releases == releases, "ring restarted after band_fail");
    misses.expect(!(status & ST_BUSY) && (status & ST_BAND_FAIL), "sequence did not stay stopped, STATUS " + hex(status));
    misses.expect(!harness.locked_seen(), "locked reported during the failed search");
}

void split_mode(Harness& harness, Misses& misses)
{
    auto& top = harness.top();
    top.force_split = 1;
    harness.reset();
    harness.run_cycles(4);

    uint16_t status = poll_status(harness, [](uint16_t value) { return !(value & ST_BUSY); }, STOP_LIMIT);
    misses.expect(!(status & ST_BUSY), "busy still set after " + std::to_string(STOP_LIMIT) + " cycles");
    misses.expect(status & ST_MODE_FAULT, "mode_fault not set, STATUS " + hex(status));
    misses.expect(!(status & (ST_LOCKED | ST_CLK_READY)), "lock reported, STATUS " + hex(status));
    misses.expect(top.ring_releases == 4, "ring released " + std::to_string(top.ring_releases)
                                              + " times, a start and three restarts expected");
    harness.run_cycles(300);
    misses.expect(top.ring_releases == 4, "ring released again after mode_fault");
    misses.expect(!top.pump_en, "pump enabled after mode_fault");
}

void ref_outage(Harness& harness, Misses& misses)
{
    auto& top = harness.top();
    if (!ready_at_16(harness, misses, "before the outage", 50)) return;
    int releases = top.ring_releases;

    top.disturbed = 1;
    top.ref_enable = 0;
    harness.run_time(5e-6);
    top.ref_enable = 1;

    bool relocked = harness.run_until([&] { return top.locked != 0; }, RELOCK_MAX);
    misses.expect(relocked, "no relock within " + std::to_string(RELOCK_MAX) + " cycles of the return");
    if (relocked) top.disturbed = 0;

    uint16_t status = poll_status(harness, [](uint16_t value) { return (value & ST_CLK_READY) != 0; }, 400);
    misses.expect(status & ST_REF_LOST, "ref_lost not set, STATUS " + hex(status));
    misses.expect(status & ST_CLK_READY, "clock not ready again, STATUS " + hex(status));
    harness.run_cycles(300);
    misses.expect(top.ring_releases == releases, "ring restarted after the outage");

    harness.write(REG_CTRL, CTRL_RUN | CTRL_CLEAR_STATUS);
    status = harness.read(REG_STATUS);
    misses.expect(!(status & ST_REF_LOST), "ref_lost not cleared by clear_status, STATUS " + hex(status));
}

// Run on the widest sample's window, where a step is flagged latest.
void frequency_step(Harness& harness, Misses& misses, int sign)
{
    auto& top = harness.top();
    if (!ready_at_16(harness, misses, "before the step", 0)) return;
    top.window_trim = -allowances().widen;
    harness.run_cycles(16);

    long cycles = lol_after_step(harness, 1.0 + 0.01 * sign, 100);
    // the model bench's loss-of-lock figure, from the same run as the lol scenario
    if (cycles >= 0) std::printf("lol_%s_cycles = %ld\n", sign > 0 ? "plus" : "minus", cycles);
    misses.expect(cycles >= 0 && cycles <= LOL_MAX, "locked fell " + std::to_string(cycles) + " cycles after the step");
    uint16_t status = harness.read(REG_STATUS);
    misses.expect(status & ST_LOL, "lol not set, STATUS " + hex(status));
}

void bad_ratio(Harness& harness, Misses& misses)
{
    auto& top = harness.top();
    harness.reset();
    harness.run_cycles(4);

    harness.write(REG_RATIO, 17);
    misses.expect(harness.read(REG_RATIO) == 16, "RATIO took the refused value");
    uint16_t status = harness.read(REG_STATUS);
    misses.expect(status & ST_BAD_RATIO, "bad_ratio not set, STATUS " + hex(status));

    harness.write(REG_CTRL, CTRL_RUN | CTRL_RESTART);
    harness.run_cycles(50);
    misses.expect(top.ratio == 16, "divider given ratio " + std::to_string(top.ratio) + " after the restart");

    harness.write(REG_CTRL, CTRL_RUN | CTRL_CLEAR_STATUS);
    status = harness.read(REG_STATUS);
    misses.expect(!(status & ST_BAD_RATIO), "bad_ratio not cleared by clear_status");
}

void duty_out_of_range(Harness& harness, Misses& misses)
{
    // 2 % beyond what code 0 reaches down from the detector's flip at 800 MHz,
    // from the parameters of the run
    const auto& params = model_params();
    auto& top = harness.top();
    top.duty_error = 50.0 - params.get("dcd_offset") - params.get("duty_untrimmed")
                   + 16.0 * params.get("trim_step") + 2.0;
    harness.reset();
    harness.run_cycles(4);

    uint16_t status = poll_status(harness, [](uint16_t value) { return !(value & ST_BUSY); }, STOP_LIMIT);
    misses.expect(!(status & ST_BUSY), "busy still set after " + std::to_string(STOP_LIMIT) + " cycles");
    misses.expect(status & ST_DUTY_FAIL, "duty_fail not set, STATUS " + hex(status));
    misses.expect(status & ST_LOCKED, "loop not locked while the trim failed, STATUS " + hex(status));
    misses.expect((harness.read(REG_DUTY) & 0x1f) == 0, "trim code not at 0 with the duty too high");
}

void fixed_wrong_band(Harness& harness, Misses& misses)
{
    // band 15, the slowest, runs below 800 MHz at the top of the window
    auto& top = harness.top();
    harness.reset();
    harness.run_cycles(4);
    harness.write(REG_BAND, 15);
    harness.write(REG_CTRL, CTRL_ENABLE | CTRL_AUTO_DUTY | CTRL_RESTART);

    uint16_t status = poll_status(harness, [](uint16_t value) { return (value & ST_LOCK_FAIL) != 0; }, STOP_LIMIT);
    misses.expect(status & ST_LOCK_FAIL, "lock_fail not set, STATUS " + hex(status));
    misses.expect(!(status & (ST_LOCKED | ST_BUSY)), "locked or busy with lock_fail, STATUS " + hex(status));
    misses.expect(top.band == 15, "band " + std::to_string(top.band) + " in use, 15 written");

    int releases = top.ring_releases;
    harness.run_cycles(1000);
    misses.expect(top.ring_releases == releases, "ring restarted after lock_fail");
    misses.expect(releases == 1, "ring released " + std::to_string(releases) + " times with auto_band 0");
    misses.expect(!harness.locked_seen(), "locked reported on the wrong band");
}

void status_after_outage(Harness& harness, Misses& misses)
{
    auto& top = harness.top();
    if (!ready_at_16(harness, misses, "before the outage", 50)) return;

    top.disturbed = 1;
    top.ref_enable = 0;
    harness.run_time(2e-6);
    top.ref_enable = 1;
    harness.run_cycles(1);

    // the loop needs at least 24 clean cycles, so ten reads must show no lock
    for (int index = 0; index < 10; ++index) {
        uint16_t status = harness.read(REG_STATUS);
        std::string when = " in read " + std::to_string(index + 1) + " after the return";
        misses.expect(!(status & (ST_LOCKED | ST_CLK_READY)), "stale lock, STATUS " + hex(status) + when);
        misses.expect(status & ST_REF_LOST, "ref_lost not shown, STATUS " + hex(status) + when);
    }
}

enum class Moment { AT_CYCLE, IN_TRIM, LOCKED };

// A 2 us outage with the reference stopped high or low, then the run is
// expected to reach clk_ready again with ref_lost held until clear_status.
void outage(Harness& harness, Misses& misses, int ratio, Moment moment, long start_cycles, bool stopped_high)
{
    auto& top = harness.top();
    const SharedRun& run = shared_run(ratio);
    if (moment == Moment::AT_CYCLE) {
        resume(harness, run.checks, run.cycles.at(start_cycles));
        misses.expect(!top.clk_ready, "clock ready before the outage");
    } else if (moment == Moment::IN_TRIM) {
        bool locked = resume(harness, run.checks, run.trim);
        misses.expect(locked, "no lock before the outage");
        if (!locked) return;
        misses.expect(!top.clk_ready, "trim over before the outage");
    } else {
        bool ready = resume(harness, run.checks, run.ready);
        misses.expect(ready, "clk_ready not reached before the outage");
        if (!ready) return;
        harness.run_cycles(50);
    }

    top.disturbed = 1;
    top.ref_stop_high = stopped_high;
    top.ref_enable = 0;
    harness.run_time(OUTAGE_S);
    misses.expect(!top.pump_en, "pump still enabled at the end of the outage");
    top.ref_enable = 1;
    harness.run_cycles(2);

    uint16_t status = wait_ready(harness, RETURN_LIMIT);
    misses.expect(status & ST_CLK_READY, "clock not ready within " + std::to_string(RETURN_LIMIT)
                                             + " cycles of the return, STATUS " + hex(status));
    misses.expect(!(status & ST_BAND_FAIL), "band_fail after the outage, STATUS " + hex(status));
    misses.expect(!(status & ST_LOCK_FAIL), "lock_fail after the outage, STATUS " + hex(status));
    misses.expect(status & ST_REF_LOST, "ref_lost not held after the return, STATUS " + hex(status));
    if (status & ST_CLK_READY) top.disturbed = 0;

    harness.write(REG_CTRL, CTRL_RUN | CTRL_CLEAR_STATUS);
    status = harness.read(REG_STATUS);
    misses.expect(!(status & ST_REF_LOST), "ref_lost not cleared by clear_status, STATUS " + hex(status));
}

// A ratio written while locked is held back until a software start, through
// an automatic restart too; RATIO reads the ratio in use.
void ratio_while_locked(Harness& harness, Misses& misses)
{
    auto& top = harness.top();
    if (!ready_at_16(harness, misses, "at N = 16", 0)) return;

    harness.write(REG_RATIO, 8);
    uint16_t ratio = harness.read(REG_RATIO);
    misses.expect(ratio == 16, "RATIO reads " + std::to_string(ratio) + " while 16 is in use");
    harness.run_cycles(50);
    misses.expect(top.ratio == 16 && top.clk_ready, "divider or lock changed by the write");

    // The ring slowed to a fifth cannot reach the target at any vctrl, so
    // the loop restarts from the band search by itself. The ring is set
    // right again once it has been released.
    bool held = true;
    int releases = top.ring_releases;
    top.ring_scale = 0.2;
    top.disturbed = 1;
    bool restarted = harness.run_until(
        [&] {
            held = held && top.ratio == 16;
            return top.ring_releases > releases;
        },
        RESTART_WAIT);
    misses.expect(restarted, "no automatic restart within " + std::to_string(RESTART_WAIT) + " cycles");
    if (!restarted) return;
    top.ring_scale = 1.0;
    bool ready = harness.run_until(
        [&] {
            held = held && top.ratio == 16;
            return top.clk_ready != 0;
        },
        RETURN_LIMIT);
    misses.expect(ready, "clk_ready not reached after the automatic restart");
    misses.expect(held, "divider left 16 before a software start");
    ratio = harness.read(REG_RATIO);
    misses.expect(ratio == 16, "RATIO reads " + std::to_string(ratio) + " after the automatic restart");

    // the software start takes the new ratio
    harness.write(REG_CTRL, CTRL_RUN | CTRL_RESTART);
    ready = harness.run_until([&] { return top.clk_ready != 0 && top.ratio == 8; }, RETURN_LIMIT);
    misses.expect(ready && top.ratio == 8, "N = 8 not taken and ready after the software start, divider at "
                                               + std::to_string(top.ratio));
    ratio = harness.read(REG_RATIO);
    misses.expect(ratio == 8, "RATIO reads " + std::to_string(ratio) + " after the software start");
}

// Peak phase error of each sign from cycle first on, 0 where none
struct Peaks {
    double late = 0.0;
    double early = 0.0;
};

Peaks peaks_from(const Harness& harness, long first)
{
    Peaks peaks;
    for (long cycle = first; cycle < harness.cycle(); ++cycle) {
        double error = harness.error_of(cycle);
        if (std::isnan(error)) continue;
        peaks.late = std::max(peaks.late, error);
        peaks.early = std::max(peaks.early, -error);
    }
    return peaks;
}

// True when locked stays high over the next cycles.
bool lock_kept(Harness& harness, long cycles)
{
    bool kept = true;
    harness.run_until(
        [&] {
            kept = kept && harness.top().locked;
            return false;
        },
        cycles);
    return kept;
}

// One reference edge withheld in lock, on the narrowest sample's window
// with the offset moved late, the way the cut dn charge pushes fb. The
// miss flag holds the pump off, so lock holds and vctrl barely moves.
void withheld_edge(Harness& harness, Misses& misses, int ratio)
{
    auto& top = harness.top();
    const auto& params = model_params();
    LockResult lock = shared_lock(harness, ratio);
    misses.expect(lock.ready, "clk_ready not reached before the withheld edge");
    if (!lock.ready) return;
    misses.expect(top.miss_arm, "miss_arm low in lock");

    top.window_trim = allowances().narrow;
    top.offset_shift = allowances().offset;
    long settle = harness.cycle();
    harness.run_cycles(OFFSET_SETTLE);
    misses.expect(top.locked, "lock lost on the narrowed window before the withheld edge");
    double settled = harness.error_of(harness.cycle() - 2);
    Peaks before_edge = peaks_from(harness, settle + OFFSET_SETTLE / 2);

    double before = mean_vctrl(harness);
    harness.run_cycles(1);
    long first = harness.cycle();
    top.ref_stop_high = 0;
    top.ref_enable = 0;
    harness.run_time(harness.ref_period());
    top.ref_enable = 1;
    double after = mean_vctrl(harness);

    char text[96];
    std::snprintf(text, sizeof text, "vctrl moved %.1f mV over the period after the withheld edge",
                  (after - before) * 1e3);
    misses.expect(std::fabs(after - before) <= MISS_DROP_MAX, text);

    misses.expect(lock_kept(harness, MISS_WATCH), "locked fell after the withheld edge");
    uint16_t status = harness.read(REG_STATUS);
    misses.expect((status & ST_LOCKED) && !(status & ST_LOL), "lock lost after the withheld edge, STATUS " + hex(status));

    // how close the case came, against the narrowed sides
    Peaks peaks = peaks_from(harness, first);
    double late = params.get("t_window_late") - top.window_trim;
    double early = params.get("t_window_early") - top.window_trim;
    std::string name = "withheld_n" + std::to_string(ratio);
    std::printf("%s_static_ps = %.2f\n", name.c_str(), settled * 1e12);
    std::printf("%s_settled_peak_ps = %.2f\n", name.c_str(), std::max(before_edge.late, before_edge.early) * 1e12);
    std::printf("%s_peak_late_ps = %.2f\n", name.c_str(), peaks.late * 1e12);
    std::printf("%s_peak_early_ps = %.2f\n", name.c_str(), peaks.early * 1e12);
    std::printf("%s_margin_ps = %.2f\n", name.c_str(), std::min(late - peaks.late, early - peaks.early) * 1e12);
}

// Two reference edges withheld in a row, on the nominal window and offset.
// The specification does not bind it, so it is printed and is no case.
void two_withheld(int ratio)
{
    std::string name = "two_withheld_n" + std::to_string(ratio);
    try {
        Harness harness(STEP_S);
        auto& top = harness.top();
        LockResult lock = shared_lock(harness, ratio);
        if (!lock.ready) throw RunError("clk_ready not reached");
        harness.run_cycles(50);
        top.disturbed = 1;
        harness.run_cycles(1);
        long first = harness.cycle();
        top.ref_stop_high = 0;
        top.ref_enable = 0;
        harness.run_time(2 * harness.ref_period());
        top.ref_enable = 1;

        bool kept = lock_kept(harness, MISS_WATCH) && !(harness.read(REG_STATUS) & ST_LOL);
        Peaks peaks = peaks_from(harness, first);
        std::printf("%s_kept = %d\n", name.c_str(), kept ? 1 : 0);
        std::printf("%s_peak_late_ps = %.2f\n", name.c_str(), peaks.late * 1e12);
        std::printf("%s_peak_early_ps = %.2f\n", name.c_str(), peaks.early * 1e12);
    } catch (const RunError& error) {
        std::printf("%s stopped: %s\n", name.c_str(), error.what());
    }
}

}  // namespace

int logic_bench()
{
    std::vector<Case> cases = {
        {"ready_n8",            [](Harness& h, Misses& m) { ready_at(h, m, 8); }},
        {"ready_n9",            [](Harness& h, Misses& m) { ready_at(h, m, 9); }},
        {"ready_n10",           [](Harness& h, Misses& m) { ready_at(h, m, 10); }},
        {"ready_n11",           [](Harness& h, Misses& m) { ready_at(h, m, 11); }},
        {"ready_n12",           [](Harness& h, Misses& m) { ready_at(h, m, 12); }},
        {"ready_n13",           [](Harness& h, Misses& m) { ready_at(h, m, 13); }},
        {"ready_n14",           [](Harness& h, Misses& m) { ready_at(h, m, 14); }},
        {"ready_n15",           [](Harness& h, Misses& m) { ready_at(h, m, 15); }},
        {"ready_n16",           [](Harness& h, Misses& m) { ready_at(h, m, 16); }},
        {"band_fail",           no_band},
        {"split_mode",          split_mode},
        {"ref_outage",          ref_outage},
        {"frequency_step_up",   [](Harness& h, Misses& m) { frequency_step(h, m, 1); }},
        {"frequency_step_down", [](Harness& h, Misses& m) { frequency_step(h, m, -1); }},
        {"bad_ratio",           bad_ratio},
        {"duty_fail",           duty_out_of_range},
        {"fixed_wrong_band",    fixed_wrong_band},
        {"status_after_outage", status_after_outage},
        {"ratio_while_locked",  ratio_while_locked},
        {"withheld_edge_n8",    [](Harness& h, Misses& m) { withheld_edge(h, m, 8); }},
        {"withheld_edge_n12",   [](Harness& h, Misses& m) { withheld_edge(h, m, 12); }},
        {"withheld_edge_n16",   [](Harness& h, Misses& m) { withheld_edge(h, m, 16); }},
    };

    // outages at set cycles from the start, in the trim and in lock
    const std::vector<long>& starts = OUTAGE_STARTS;
    for (int ratio : {8, 16}) {
        for (bool high : {false, true}) {
            std::string tail = std::string("_") + (high ? "high" : "low");
            std::string head = "outage_n" + std::to_string(ratio) + "_";
            for (long start : starts)
                cases.push_back({head + "c" + std::to_string(start) + tail, [=](Harness& h, Misses& m) {
                                     outage(h, m, ratio, Moment::AT_CYCLE, start, high);
                                 }});
            cases.push_back({head + "trim" + tail,
                             [=](Harness& h, Misses& m) { outage(h, m, ratio, Moment::IN_TRIM, 0, high); }});
            cases.push_back({head + "locked" + tail,
                             [=](Harness& h, Misses& m) { outage(h, m, ratio, Moment::LOCKED, 0, high); }});
        }
    }

    given = {setting_ps("window_narrow_ps"), setting_ps("window_widen_ps"), setting_ps("offset_adverse_ps")};

    // +case=NAME runs one case alone
    bool all = true;
    cases = chosen_cases(cases, all);
    std::vector<std::string> failed = run_cases(cases, STEP_S);

    if (all)
        for (int ratio : {8, 16}) two_withheld(ratio);

    return case_summary("", cases.size(), failed);
}
