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

// The case named by +case=NAME, or every case when none is named.
std::vector<Case> chosen_cases(const std::vector<Case>& cases, bool& all);

// Runs each case on a new model with the given step and prints a pass or
// FAIL line for it; a stopped run and any failed model check count as
// misses. Returns "name: miss; miss" for each failed case.
std::vector<std::string> run_cases(const std::vector<Case>& cases, double step_s);

// Prints the count lines and the failed cases, and returns the failures.
int case_summary(const std::string& prefix, size_t count, const std::vector<std::string>& failed);
