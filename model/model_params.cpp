// -----------------------------------------------------------------------------
// model_params.cpp   parameter file reader and DPI services
// -----------------------------------------------------------------------------
#include "model_params.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "Vargyle_model__Dpi.h"
#include "verilated.h"

namespace {

ModelParams active;
int failures = 0;
std::vector<std::string>* captured = nullptr;

// name and the number of values it must hold (0 for any count of at least one)
struct Required {
    std::string name;
    size_t count;
};

std::string band_name(int band) { return "band_f_" + std::to_string(band); }
std::string reach_name(int band) { return "band_reach_" + std::to_string(band); }

// band of a band table or reach name, -1 for any other name
int band_of(const std::string& name)
{
    for (int band = 0; band < 16; ++band)
        if (name == band_name(band) || name == reach_name(band)) return band;
    return -1;
}

bool is_band_name(const std::string& name) { return band_of(name) >= 0 || name == "vctrl_reach"; }

// value of a +name=value argument, empty when not given
std::string plus_argument(const std::string& name)
{
    std::string match = Verilated::commandArgsPlusMatch((name + "=").c_str());
    std::string prefix = "+" + name + "=";
    return match.compare(0, prefix.size(), prefix) == 0 ? match.substr(prefix.size()) : std::string();
}

std::vector<Required> required_names(size_t points)
{
    std::vector<Required> names = {
        {"vdd", 1},      {"f_ref", 1},     {"vctrl_points", 0}, {"bias_poles_hz", 0},
        {"r_filter", 1}, {"c1", 1},        {"c2", 1},           {"t_rst", 1},
        {"t_window_early", 1}, {"t_window_late", 1}, {"t_static_offset", 1},
        {"t_div", 1},    {"t_refrx", 1},   {"vc_preset", 1},
        {"t_miss", 1},   {"t_miss_dn", 1}, {"t_pump_cut", 1},   {"t_mid_delay", 1},
        {"duty_untrimmed", 1}, {"trim_step", 1}, {"trim_step_low", 1},
        {"dcd_offset", 1},     {"split_ratio", 1},
    };
    names.push_back({"vctrl_reach", 1});
    for (int band = 0; band < 16; ++band) {
        names.push_back({band_name(band), points});
        names.push_back({reach_name(band), 1});
    }
    for (int code = 0; code < 32; ++code) {
        names.push_back({"icp_up_" + std::to_string(code), 1});
        names.push_back({"icp_dn_" + std::to_string(code), 1});
    }
    return names;
}

bool parse_number(const std::string& text, double& value)
{
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return errno == 0 && end != text.c_str() && *end == '\0';
}

}  // namespace

const std::vector<double>& ModelParams::list(const std::string& name) const
{
    auto found = values.find(name);
    if (found == values.end()) {
        std::fprintf(stderr, "error: model parameter %s is missing\n", name.c_str());
        std::exit(2);
    }
    return found->second;
}

double ModelParams::get(const std::string& name, size_t index) const
{
    const auto& entries = list(name);
    if (index >= entries.size()) {
        std::fprintf(stderr, "error: model parameter %s has no value %zu\n", name.c_str(), index);
        std::exit(2);
    }
    return entries[index];
}

bool load_params(const std::string& path, ModelParams& params)
{
    std::ifstream file(path);
    if (!file) {
        std::fprintf(stderr, "error: cannot read parameter file %s\n", path.c_str());
        return false;
    }

    bool good = true;
    bool has_corner = false;
    std::string line;
    int line_number = 0;

    // name value [value ...], # comments
    while (std::getline(file, line)) {
        ++line_number;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream fields(line);
        std::string name;
        if (!(fields >> name)) continue;

        std::vector<std::string> words;
        for (std::string word; fields >> word;) words.push_back(word);
        if (words.empty()) {
            std::fprintf(stderr, "error: %s:%d: %s has no value\n", path.c_str(), line_number, name.c_str());
            good = false;
            continue;
        }
        if (params.values.count(name) || (name == "corner" && has_corner)) {
            std::fprintf(stderr, "error: %s:%d: %s given twice\n", path.c_str(), line_number, name.c_str());
            good = false;
            continue;
        }
        if (name == "corner") {
            params.corner = words[0];
            has_corner = true;
            continue;
        }

        std::vector<double> numbers;
        for (const auto& word : words) {
            double value = 0.0;
            if (!parse_number(word, value)) {
                std::fprintf(stderr, "error: %s:%d: %s has an unreadable value '%s'\n", path.c_str(),
                             line_number, name.c_str(), word.c_str());
                good = false;
                break;
            }
            numbers.push_back(value);
        }
        if (numbers.size() == words.size()) params.values[name] = numbers;
    }

    // every name of the interface, with its count
    if (!has_corner) {
        std::fprintf(stderr, "error: %s: corner is missing\n", path.c_str());
        good = false;
    }
    size_t points = params.values.count("vctrl_points") ? params.values["vctrl_points"].size() : 0;

    // Band tables may be left out only where the run's band is known before
    // it starts: the step scenario runs the +band= band alone, bypassing the
    // search. Any other scenario can reach every band. The step also stays
    // inside the control window, so it may run without the pump's reach.
    std::string scenario = plus_argument("scenario");
    std::string step_band = plus_argument("band");
    for (const auto& entry : required_names(points)) {
        auto found = params.values.find(entry.name);
        if (found == params.values.end() && is_band_name(entry.name)) {
            int band = band_of(entry.name);
            if (scenario != "step") {
                std::fprintf(stderr, "error: %s: %s is missing; only the step scenario runs without every band\n",
                             path.c_str(), entry.name.c_str());
                good = false;
            } else if (entry.name == band_name(band) && !step_band.empty()
                       && std::strtol(step_band.c_str(), nullptr, 10) == band) {
                std::fprintf(stderr, "error: %s: %s is missing, and the step runs band %d\n", path.c_str(),
                             entry.name.c_str(), band);
                good = false;
            }
        } else if (found == params.values.end()) {
            std::fprintf(stderr, "error: %s: %s is missing\n", path.c_str(), entry.name.c_str());
            good = false;
        } else if (entry.count && found->second.size() != entry.count) {
            std::fprintf(stderr, "error: %s: %s has %zu values, %zu expected\n", path.c_str(),
                         entry.name.c_str(), found->second.size(), entry.count);
            good = false;
        }
    }
    // The pump's gain near lock is measured at the pump table's codes only,
    // and the pump checks at run time that its code has one.
    std::map<std::string, bool> known;
    for (const auto& entry : required_names(points)) known[entry.name] = true;
    for (int code = 0; code < 32; ++code) {
        for (const std::string& name : {"icp_lock_" + std::to_string(code), "q_lock_" + std::to_string(code)}) {
            known[name] = true;
            auto found = params.values.find(name);
            if (found != params.values.end() && found->second.size() != 1) {
                std::fprintf(stderr, "error: %s: %s has %zu values, 1 expected\n", path.c_str(), name.c_str(),
                             found->second.size());
                good = false;
            }
        }
        bool gain = params.values.count("icp_lock_" + std::to_string(code)) != 0;
        bool charge = params.values.count("q_lock_" + std::to_string(code)) != 0;
        if (gain != charge) {
            std::fprintf(stderr, "error: %s: code %d has only one of icp_lock and q_lock\n", path.c_str(), code);
            good = false;
        }
    }
    for (const auto& entry : params.values)
        if (!known.count(entry.first))
            std::fprintf(stderr, "warning: %s: %s is not a model parameter\n", path.c_str(), entry.first.c_str());

    if (points < 2) {
        std::fprintf(stderr, "error: %s: vctrl_points needs at least two voltages\n", path.c_str());
        good = false;
    }
    size_t poles = params.values.count("bias_poles_hz") ? params.values["bias_poles_hz"].size() : 0;
    if (poles < 1 || poles > 2) {
        std::fprintf(stderr, "error: %s: bias_poles_hz needs one or two poles\n", path.c_str());
        good = false;
    }
    return good;
}

void set_model_params(const ModelParams& params) { active = params; }

// -----------------------------------------------------------------------------
// Band spline
// -----------------------------------------------------------------------------
// Tridiagonal solve for the inner second derivatives, the end ones held at 0
std::vector<double> spline_curvature(const std::vector<double>& points, const std::vector<double>& values)
{
    size_t count = points.size();
    std::vector<double> curvature(count, 0.0);
    if (count < 3) return curvature;

    std::vector<double> diagonal(count, 1.0), upper(count, 0.0), right(count, 0.0);
    for (size_t i = 1; i + 1 < count; ++i) {
        double left_width = points[i] - points[i - 1];
        double right_width = points[i + 1] - points[i];
        double lower = left_width;
        diagonal[i] = 2.0 * (left_width + right_width);
        upper[i] = right_width;
        right[i] = 6.0 * ((values[i + 1] - values[i]) / right_width - (values[i] - values[i - 1]) / left_width);

        // forward elimination against the row above
        double factor = lower / diagonal[i - 1];
        diagonal[i] -= factor * upper[i - 1];
        right[i] -= factor * right[i - 1];
    }
    for (size_t i = count - 2; i >= 1; --i) {
        curvature[i] = (right[i] - upper[i] * curvature[i + 1]) / diagonal[i];
        if (i == 1) break;
    }
    return curvature;
}

double spline_value(const std::vector<double>& points, const std::vector<double>& values,
                    const std::vector<double>& curvature, double v, double* slope)
{
    size_t last = points.size() - 1;
    if (v < points[0] || v > points[last]) {
        size_t end = v < points[0] ? 0 : last;
        double end_slope = 0.0;
        spline_value(points, values, curvature, points[end], &end_slope);
        if (slope) *slope = end_slope;
        return values[end] + end_slope * (v - points[end]);
    }

    size_t i = 0;
    while (i < last - 1 && v > points[i + 1]) ++i;
    double width = points[i + 1] - points[i];
    double a = (points[i + 1] - v) / width;
    double b = (v - points[i]) / width;
    if (slope)
        *slope = (values[i + 1] - values[i]) / width
               + width / 6.0 * ((1.0 - 3.0 * a * a) * curvature[i] + (3.0 * b * b - 1.0) * curvature[i + 1]);
    return a * values[i] + b * values[i + 1]
         + ((a * a * a - a) * curvature[i] + (b * b * b - b) * curvature[i + 1]) * width * width / 6.0;
}
const ModelParams& model_params() { return active; }
int check_failures() { return failures; }

// -----------------------------------------------------------------------------
// DPI
// -----------------------------------------------------------------------------
// The ring loads every band's table at the start. A band that load_params let
// be absent cannot be used by the run, so its entries read as NaN.
double model_param(const char* name, int index)
{
    if (!active.values.count(name) && is_band_name(name)) return std::nan("");
    return active.get(name, static_cast<size_t>(index));
}

int model_param_count(const char* name) { return static_cast<int>(active.list(name).size()); }

int model_param_given(const char* name) { return active.values.count(name) ? 1 : 0; }

double model_band_curvature(const char* name, int index)
{
    if (!active.values.count(name) && is_band_name(name)) return std::nan("");
    return spline_curvature(active.list("vctrl_points"), active.list(name)).at(static_cast<size_t>(index));
}

void capture_checks(std::vector<std::string>* log) { captured = log; }

void replay_checks(const std::vector<std::string>& log, size_t count)
{
    for (size_t index = 0; index < count && index < log.size(); ++index) {
        ++failures;
        std::printf("%s\n", log[index].c_str());
    }
}

void model_check_failed(const char* what, double time_s)
{
    char line[512];
    std::snprintf(line, sizeof line, "CHECK FAILED at %.4f us: %s", time_s * 1e6, what);
    if (captured) {
        captured->push_back(line);
        return;
    }
    ++failures;
    std::printf("%s\n", line);
}
