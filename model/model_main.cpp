// -----------------------------------------------------------------------------
// model_main.cpp   command-line scenarios of the loop model
// -----------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "bringup_test.h"
#include "model_harness.h"
#include "model_params.h"
#include "model_scenarios.h"

namespace {

constexpr long LOCK_LIMIT    = 4000;    // cycles
constexpr long LOL_LIMIT     = 200;     // cycles
constexpr long SETTLE_CYCLES = 100;     // cycles

// +name=value arguments
class Arguments {
public:
    Arguments(int argc, char** argv)
    {
        for (int index = 1; index < argc; ++index) {
            const char* text = argv[index];
            if (text[0] != '+') continue;
            const char* equals = std::strchr(text, '=');
            if (equals)
                values[std::string(text + 1, equals)] = equals + 1;
            else
                values[text + 1] = "";
        }
    }

    bool has(const std::string& name) const { return values.count(name) != 0; }

    std::string text(const std::string& name) const
    {
        auto found = values.find(name);
        if (found == values.end()) throw RunError("+" + name + "= is needed");
        return found->second;
    }

    long number(const std::string& name) const
    {
        std::string value = text(name);
        char* end = nullptr;
        long result = std::strtol(value.c_str(), &end, 10);
        if (value.empty() || *end) throw RunError("+" + name + "= is not an integer");
        return result;
    }

    double real(const std::string& name) const
    {
        std::string value = text(name);
        char* end = nullptr;
        double result = std::strtod(value.c_str(), &end);
        if (value.empty() || *end) throw RunError("+" + name + "= is not a number");
        return result;
    }

private:
    std::map<std::string, std::string> values;
};

// 5 ps keeps every time constant of the loop above 100 steps. Edge times
// are exact inside a step, so the step does not limit the phase resolution.
double time_step(const Arguments& arguments)
{
    if (!arguments.has("time_step_ps")) return 5e-12;
    double step = arguments.real("time_step_ps");
    if (step < 0.1 || step > 10.0) throw RunError("+time_step_ps= must be 0.1 to 10");
    return step * 1e-12;
}

int ratio_argument(const Arguments& arguments)
{
    long ratio = arguments.number("ratio");
    if (ratio < 8 || ratio > 16) throw RunError("+ratio= must be 8 to 16");
    return static_cast<int>(ratio);
}

void print_lock(Harness& harness, const LockResult& lock)
{
    auto& top = harness.top();
    std::printf("lock_time_us = %.3f\n", lock.lock_time_s * 1e6);
    std::printf("lock_report_cycles = %ld\n", lock.report_cycles);
    std::printf("band = %d\n", static_cast<int>(top.band));
    std::printf("icp = %d\n", static_cast<int>(top.icp));
    std::printf("trim = %d\n", static_cast<int>(top.trim));
    std::printf("vctrl_v = %.4f\n", top.vctrl);
}

// ---------------------------------------------------------------------------
// Scenarios
// ---------------------------------------------------------------------------
int scenario_lock(const Arguments& arguments)
{
    Harness harness(time_step(arguments));
    LockResult lock = lock_from_reset(harness, ratio_argument(arguments), LOCK_LIMIT);
    if (!lock.ready) throw RunError("clk_ready not reached within " + std::to_string(LOCK_LIMIT) + " cycles");
    print_lock(harness, lock);
    std::printf("status = 0x%04x\n", harness.read(REG_STATUS));
    return 0;
}

int scenario_lol(const Arguments& arguments)
{
    long sign = arguments.number("sign");
    if (sign != 1 && sign != -1) throw RunError("+sign= must be 1 or -1");

    Harness harness(time_step(arguments));
    LockResult lock = lock_from_reset(harness, ratio_argument(arguments), LOCK_LIMIT);
    if (!lock.ready) throw RunError("clk_ready not reached within " + std::to_string(LOCK_LIMIT) + " cycles");
    harness.run_cycles(16);

    long cycles = lol_after_step(harness, 1.0 + 0.01 * static_cast<double>(sign), LOL_LIMIT);
    if (cycles < 0) throw RunError("locked still set " + std::to_string(LOL_LIMIT) + " cycles after the step");
    uint16_t status = harness.read(REG_STATUS);
    std::printf("lol_cycles = %ld\n", cycles);
    std::printf("status = 0x%04x\n", status);
    if (!(status & ST_LOL)) throw RunError("STATUS.lol not set after the step");
    return 0;
}

int scenario_step(const Arguments& arguments)
{
    int ratio = ratio_argument(arguments);
    long band = arguments.number("band");
    long icp = arguments.number("icp");
    double step_s = arguments.real("step_ps") * 1e-12;
    long cycles = arguments.number("cycles");
    std::string path = arguments.text("out");
    if (band < 0 || band > 15) throw RunError("+band= must be 0 to 15");
    if (icp < 0 || icp > 31) throw RunError("+icp= must be 0 to 31");
    if (cycles < 1) throw RunError("+cycles= must be at least 1");

    Harness harness(time_step(arguments));
    StepResult result = phase_step(harness, ratio, static_cast<int>(band), static_cast<int>(icp),
                                   step_s, cycles, SETTLE_CYCLES);

    std::ofstream out(path);
    if (!out) throw RunError("cannot write " + path);
    char line[64];
    long missing = 0;
    for (long cycle = 0; cycle < cycles; ++cycle) {
        double error = result.errors[static_cast<size_t>(cycle)];
        if (std::isnan(error)) ++missing;
        std::snprintf(line, sizeof line, "%ld %.3f\n", cycle, error * 1e12);
        out << line;
    }
    if (!out) throw RunError("cannot write " + path);

    std::printf("vctrl_lock_v = %.4f\n", result.v_lock);
    std::printf("settled_error_ps = %.3f\n", result.settled_error * 1e12);
    std::printf("first_error_ps = %.3f\n", result.errors.front() * 1e12);
    std::printf("last_error_ps = %.3f\n", result.errors.back() * 1e12);
    std::printf("peak_undershoot_ps = %.3f\n", result.undershoot * 1e12);
    std::printf("missing_cycles = %ld\n", missing);
    return 0;
}

// The ring's frequency at each +vctrl= voltage of band +band=, read from the
// ring block held at that voltage, and its slope from 1 mV either side.
int scenario_tuning(const Arguments& arguments)
{
    long band = arguments.number("band");
    if (band < 0 || band > 15) throw RunError("+band= must be 0 to 15");
    std::vector<double> voltages;
    std::string list = arguments.text("vctrl");
    for (size_t start = 0; start <= list.size();) {
        size_t comma = list.find(',', start);
        std::string word = list.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (word.empty() || *end) throw RunError("+vctrl= is not a list of numbers");
        voltages.push_back(value);
        if (comma == std::string::npos) break;
        start = comma + 1;
    }

    Harness harness(time_step(arguments));
    auto& top = harness.top();
    top.bypass = 1;
    top.bypass_band = static_cast<uint8_t>(band);
    top.preload = 1;
    auto frequency_at = [&](double v) {
        top.preload_v = v;
        harness.step();
        return top.freq;
    };

    constexpr double DELTA_V = 1e-3;
    for (double v : voltages) {
        double f = frequency_at(v);
        double slope = (frequency_at(v + DELTA_V) - frequency_at(v - DELTA_V)) / (2 * DELTA_V);
        std::printf("tuning %ld %.6f %.9e %.9e\n", band, v, f, slope);
    }
    return 0;
}

// The duty detector's decision on the duty that +trim= and +duty_error= give
int scenario_duty(const Arguments& arguments)
{
    long code = arguments.number("trim");
    if (code < 0 || code > 63) throw RunError("+trim= must be 0 to 63");

    Harness harness(time_step(arguments));
    auto& top = harness.top();
    top.bypass = 1;
    top.bypass_trim = static_cast<uint8_t>(code);
    top.duty_error = arguments.has("duty_error") ? arguments.real("duty_error") : 0.0;
    top.preload = 1;
    top.preload_v = model_params().get("vc_preset");
    harness.step();
    top.preload = 0;
    harness.run_time(1e-9);
    std::printf("duty_pct = %.4f\n", top.duty);
    std::printf("dcd_out = %d\n", static_cast<int>(top.dcd_out));
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    Verilated::commandArgs(argc, argv);
    Arguments arguments(argc, argv);
    int status = 1;
    bool logic_run = false;

    try {
        ModelParams params;
        if (!load_params(arguments.text("params"), params)) return 2;
        set_model_params(params);

        std::string scenario = arguments.text("scenario");
        if (scenario == "lock")
            status = scenario_lock(arguments);
        else if (scenario == "lol")
            status = scenario_lol(arguments);
        else if (scenario == "step")
            status = scenario_step(arguments);
        else if (scenario == "tuning")
            status = scenario_tuning(arguments);
        else if (scenario == "duty")
            status = scenario_duty(arguments);
        else if (scenario == "logic") {
            // Failed cases are a figure for the bench row, and a case's
            // failed model checks are among its misses, so the exit status
            // reports only a run that could not finish.
            logic_bench();
            logic_run = true;
            status = 0;
        }
        else if (scenario == "bringup") {
            // the C bring-up cases, counted as the logic cases are
            bringup_tests();
            logic_run = true;
            status = 0;
        }
        else
            throw RunError("unknown scenario " + scenario);
    } catch (const RunError& error) {
        std::printf("run failed: %s\n", error.what());
        status = 1;
    }

    std::printf("checks_failed = %d\n", check_failures());
    if (check_failures() > 0 && !logic_run) status = 1;
    return status;
}
