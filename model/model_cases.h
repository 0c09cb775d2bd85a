// -----------------------------------------------------------------------------
// model_cases.h   named cases on a fresh model each
// -----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "model_harness.h"

class Misses {
public:
    void expect(bool good, const std::string& what)
    {
        if (!good) list.push_back(what);
    }
    std::vector<std::string> list;
};

struct Case {
    std::string name;
    std::function<void(Harness&, Misses&)> body;
};

std::string hex(unsigned value);

// A point of a shared run that cases take over. The checks failed and any
// stop met on the way count against a case as if it had run there itself.
struct Start {
    bool taken = false;
    bool reached = false;          // the start's condition held within its limit
    Harness::Snapshot state;
    size_t checks = 0;             // failed checks of the shared run up to here
    std::string stopped;           // why the shared run stopped before here
};

// Saves the harness's state as the start, after checks failed checks.
void take_start(Start& start, Harness& harness, size_t checks, bool reached);

// Marks each start not yet taken as stopped by the shared run's error.
void stop_starts(const std::vector<Start*>& starts, size_t checks, const std::string& why);

// Takes over the shared run's state; false where its condition never held.
bool resume(Harness& harness, const std::vector<std::string>& checks, const Start& start);

// The case named by +case=NAME, or every case when none is named.
std::vector<Case> chosen_cases(const std::vector<Case>& cases, bool& all);

// Runs each case on a new model with the given step and prints a pass or
// FAIL line for it; a stopped run and any failed model check count as
// misses. Returns "name: miss; miss" for each failed case.
std::vector<std::string> run_cases(const std::vector<Case>& cases, double step_s);

// Prints the count lines and the failed cases, and returns the failures.
int case_summary(const std::string& prefix, size_t count, const std::vector<std::string>& failed);
