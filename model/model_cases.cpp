// -----------------------------------------------------------------------------
// model_cases.cpp   named cases on a fresh model each
// -----------------------------------------------------------------------------
#include "model_cases.h"

#include <chrono>
#include <cstdio>

#include "model_params.h"

std::string hex(unsigned value)
{
    char text[8];
    std::snprintf(text, sizeof text, "0x%04x", value & 0xffffu);
    return text;
}

void take_start(Start& start, Harness& harness, size_t checks, bool reached)
{
    start.taken = true;
    start.reached = reached;
    start.state = harness.save();
    start.checks = checks;
}

void stop_starts(const std::vector<Start*>& starts, size_t checks, const std::string& why)
{
    for (Start* start : starts) {
        if (start->taken) continue;
        start->taken = true;
        start->checks = checks;
        start->stopped = why;
    }
}

bool resume(Harness& harness, const std::vector<std::string>& checks, const Start& start)
{
    replay_checks(checks, start.checks);
    if (!start.stopped.empty()) throw RunError(start.stopped);
    harness.restore(start.state);
    return start.reached;
}

std::vector<Case> chosen_cases(const std::vector<Case>& cases, bool& all)
{
    std::string only = Verilated::commandArgsPlusMatch("case=");
    all = only.empty();
    if (all) return cases;

    only = only.substr(only.find('=') + 1);
    std::vector<Case> chosen;
    for (const auto& entry : cases)
        if (entry.name == only) chosen.push_back(entry);
    if (chosen.empty()) throw RunError("no case " + only);
    return chosen;
}

std::vector<std::string> run_cases(const std::vector<Case>& cases, double step_s)
{
    std::vector<std::string> failed;
    for (const auto& entry : cases) {
        auto start = std::chrono::steady_clock::now();
        int checks_before = check_failures();
        Misses misses;
        try {
            Harness harness(step_s);
            entry.body(harness, misses);
        } catch (const RunError& error) {
            misses.expect(false, std::string("run stopped: ") + error.what());
        }
        int checks = check_failures() - checks_before;
        misses.expect(checks == 0, std::to_string(checks) + " model checks failed");

        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::printf("case %-22s %s  (%.1f s)\n", entry.name.c_str(), misses.list.empty() ? "pass" : "FAIL", seconds);
        std::fflush(stdout);
        if (misses.list.empty()) continue;

        std::string line = entry.name + ":";
        for (size_t index = 0; index < misses.list.size(); ++index)
            line += (index ? "; " : " ") + misses.list[index];
        failed.push_back(line);
    }
    return failed;
}

int case_summary(const std::string& prefix, size_t count, const std::vector<std::string>& failed)
{
    std::printf("%scases = %zu\n", prefix.c_str(), count);
    std::printf("%sfailures = %zu\n", prefix.c_str(), failed.size());
    for (const auto& line : failed) std::printf("failed %s\n", line.c_str());
    return static_cast<int>(failed.size());
}
