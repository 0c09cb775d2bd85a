// -----------------------------------------------------------------------------
// model_harness.h   time steps, reference cycles and register bus
// -----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vargyle_model.h"
#include "verilated.h"

// register map
enum Register : uint8_t {
    REG_CTRL = 0, REG_RATIO = 1, REG_BAND = 2, REG_PUMP = 3,
    REG_DUTY = 4, REG_STATUS = 5, REG_ID = 6,
};

enum CtrlBit : uint16_t {
    CTRL_ENABLE = 1u << 0, CTRL_AUTO_BAND = 1u << 1, CTRL_AUTO_DUTY = 1u << 2,
    CTRL_RESTART = 1u << 3, CTRL_CLEAR_STATUS = 1u << 4,
};

enum StatusBit : uint16_t {
    ST_LOCKED = 1u << 0, ST_LOL = 1u << 1, ST_BAND_FAIL = 1u << 2, ST_DUTY_FAIL = 1u << 3,
    ST_REF_LOST = 1u << 4, ST_MODE_FAULT = 1u << 5, ST_LOCK_FAIL = 1u << 6, ST_BUSY = 1u << 7,
    ST_BAD_RATIO = 1u << 8, ST_CLK_READY = 1u << 9,
};

// A run that cannot go on (a bound reached, the reference stopped under a
// bus access) throws this.
struct RunError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Harness {
public:
    // the whole state of a run, for other runs to start from
    struct Snapshot {
        std::vector<uint8_t> model;
        long ref_cycles = 0;
        bool locked_flag = false;
        uint8_t rst_n_seen = 0;
        std::vector<double> cycle_errors;
    };

    explicit Harness(double step_s);
    ~Harness();

    Vargyle_model& top() { return *model; }
    double time() const { return model->t_now; }
    long cycle() const { return ref_cycles; }
    double ref_period() const { return period; }

    // one time step; true when ref_clk rose in it
    bool step();
    void run_cycles(long count);
    void run_time(double seconds);

    // Runs reference cycles until done() holds; false after limit cycles.
    template <typename Condition>
    bool run_until(Condition done, long limit)
    {
        for (long count = 0; count < limit; ++count) {
            if (done()) return true;
            next_cycle();
        }
        return done();
    }

    void reset(long cycles = 4);
    void write(uint8_t address, uint16_t data);
    uint16_t read(uint8_t address);

    // phase error of each reference cycle (feedback minus reference), NaN
    // where the detector paired no edges
    double error_of(long cycle) const;

    // set in any step where locked (locked) was high since the last clear
    bool locked_seen() const { return locked_flag; }
    void clear_locked_seen() { locked_flag = false; }
    const std::vector<double>& errors() const { return cycle_errors; }

    Snapshot save();
    void restore(const Snapshot& snapshot);

private:
    void next_cycle();

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vargyle_model> model;
    double period;
    long ref_cycles = 0;
    bool locked_flag = false;
    uint8_t rst_n_seen = 1;
    std::vector<double> cycle_errors;
};

double lock_voltage(int band, double frequency);
