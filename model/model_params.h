// -----------------------------------------------------------------------------
// model_params.h   model parameter file
// -----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

struct ModelParams {
    std::string corner;
    std::map<std::string, std::vector<double>> values;

    const std::vector<double>& list(const std::string& name) const;
    double get(const std::string& name, size_t index = 0) const;
};

// Reads and checks the file; prints every problem and returns false on any.
bool load_params(const std::string& path, ModelParams& params);

// The parameters that the DPI calls of the model read.
void set_model_params(const ModelParams& params);
const ModelParams& model_params();

// Failed model checks, counted over every model built in this process.
int check_failures();

// While a log is set, failed checks go to it, neither printed nor counted.
// A run started from a shared run's state replays the checks that the shared
// run failed on its way there, so they count as the run's own.
void capture_checks(std::vector<std::string>* log);
void replay_checks(const std::vector<std::string>& log, size_t count);

// Natural cubic spline through a band table, as the loop analysis fits it:
// second derivatives at the points, then value and slope at v. Past the end
// points the spline goes on straight with its end slope.
std::vector<double> spline_curvature(const std::vector<double>& points, const std::vector<double>& values);
double spline_value(const std::vector<double>& points, const std::vector<double>& values,
                    const std::vector<double>& curvature, double v, double* slope = nullptr);
