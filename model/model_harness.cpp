// -----------------------------------------------------------------------------
// model_harness.cpp   time steps, reference cycles and register bus
// -----------------------------------------------------------------------------
#include "model_harness.h"

#include <algorithm>
#include <cmath>
#include <cstring>
#include <limits>

#include "model_params.h"
#include "verilated_save.h"

namespace {

// Verilator's save and restore streams, held in memory
class MemorySave final : public VerilatedSerialize {
public:
    explicit MemorySave(std::vector<uint8_t>& bytes) : bytes(bytes)
    {
        m_isOpen = true;
        header();
    }
    ~MemorySave() override { close(); }

    void close() override
    {
        if (!m_isOpen) return;
        trailer();
        flush();
        m_isOpen = false;
    }
    void flush() override
    {
        bytes.insert(bytes.end(), m_bufp, m_cp);
        m_cp = m_bufp;
    }

private:
    std::vector<uint8_t>& bytes;
};

class MemoryRestore final : public VerilatedDeserialize {
public:
    explicit MemoryRestore(const std::vector<uint8_t>& bytes) : bytes(bytes)
    {
        m_isOpen = true;
        m_endp = m_bufp;
        header();
    }
    ~MemoryRestore() override { close(); }

    void close() override
    {
        if (!m_isOpen) return;
        trailer();
        m_isOpen = false;
    }
    void fill() override
    {
        size_t kept = static_cast<size_t>(m_endp - m_cp);
        std::memmove(m_bufp, m_cp, kept);
        m_cp = m_bufp;
        m_endp = m_bufp + kept;
        size_t count = std::min(bufferSize() - kept, bytes.size() - position);
        std::memcpy(m_endp, bytes.data() + position, count);
        m_endp += count;
        position += count;
    }

private:
    const std::vector<uint8_t>& bytes;
    size_t position = 0;
};

}  // namespace

Harness::Harness(double step_s)
    : context(std::make_unique<VerilatedContext>()),
      model(std::make_unique<Vargyle_model>(context.get(), "argyle_model")),
      period(1.0 / model_params().get("f_ref"))
{
    auto& top = *model;
    top.h = step_s;
    top.tick = 0;
    top.rst_n = 1;
    top.sel = 0;
    top.enable = 0;
    top.write = 0;
    top.addr = 0;
    top.wdata = 0;
    top.bypass = 0;
    top.bypass_ratio = 16;
    top.bypass_band = 8;
    top.bypass_icp = 7;
    top.bypass_trim = 16;
    top.ref_enable = 1;
    top.ref_stop_high = 0;
    top.ref_advance = 0.0;
    top.ring_scale = 1.0;
    top.force_split = 0;
    top.duty_error = 0.0;
    top.disturbed = 0;
    top.window_trim = 0.0;
    top.offset_shift = 0.0;
    top.preload = 0;
    top.preload_v = 0.0;
    top.preload_phase = 0.0;
    top.eval();

    // Registers start at zero. The logic's outputs take their reset values
    // at the first reference edge, so the checks wait for rst_n to rise.
    top.rst_n = 0;
    top.eval();
    rst_n_seen = 0;
}

// Verilator reaches a scope's context through the thread's context, which is
// the last model's built. A run started from a shared run's state outlives
// the shared run, so the thread's context is set back before the model is
// used again or destroyed.
Harness::~Harness()
{
    Verilated::threadContextp(context.get());
    model->final();
}

bool Harness::step()
{
    auto& top = *model;

    // Every block steps on either edge of tick, so a step is one eval. A
    // changed rst_n is evaluated first, to clear the logic's flops before
    // the step as the reset tree does.
    if (top.rst_n != rst_n_seen) {
        top.eval();
        rst_n_seen = top.rst_n;
    }

    // the detector reports a pair t_rst after the later edge, so the
    // reference edge of the pair is the latest one counted
    if (top.error_valid && ref_cycles > 0) {
        size_t index = static_cast<size_t>(ref_cycles - 1);
        if (cycle_errors.size() <= index)
            cycle_errors.resize(index + 1, std::numeric_limits<double>::quiet_NaN());
        cycle_errors[index] = top.error;
    }

    bool was_high = top.ref_clk;
    top.tick = !top.tick;
    top.eval();
    bool rose = top.ref_clk && !was_high;
    if (rose) ++ref_cycles;
    if (top.locked && top.rst_n) locked_flag = true;

    return rose;
}

// Bounded by steps: ten reference periods without an edge means the
// reference is stopped.
void Harness::next_cycle()
{
    long limit = static_cast<long>(10.0 * period / model->h);
    for (long count = 0; count < limit; ++count)
        if (step()) return;
    throw RunError("no reference edge within ten periods");
}

void Harness::run_cycles(long count)
{
    for (long index = 0; index < count; ++index) next_cycle();
}

void Harness::run_time(double seconds)
{
    long steps = std::lround(seconds / model->h);
    for (long index = 0; index < steps; ++index) step();
}

void Harness::reset(long cycles)
{
    model->rst_n = 0;
    run_cycles(cycles);
    model->rst_n = 1;
}

// APB-like transfer, started just after a ref_clk edge: setup phase for one
// cycle, then the access phase, whose data is taken before the closing edge
void Harness::write(uint8_t address, uint16_t data)
{
    auto& top = *model;
    top.sel = 1;
    top.enable = 0;
    top.write = 1;
    top.addr = address;
    top.wdata = data;
    next_cycle();
    top.enable = 1;
    next_cycle();
    top.sel = 0;
    top.enable = 0;
    top.write = 0;
}

uint16_t Harness::read(uint8_t address)
{
    auto& top = *model;
    top.sel = 1;
    top.enable = 0;
    top.write = 0;
    top.addr = address;
    next_cycle();
    top.enable = 1;

    long limit = static_cast<long>(10.0 * period / top.h);
    uint16_t data = 0;
    bool ready = false;
    for (long count = 0;; ++count) {
        if (count >= limit) throw RunError("no reference edge within ten periods");
        data = top.rdata;
        ready = top.ready;
        if (step()) break;
    }
    top.sel = 0;
    top.enable = 0;
    if (!ready) throw RunError("ready low in an access phase");
    return data;
}

Harness::Snapshot Harness::save()
{
    Snapshot snapshot;
    {
        MemorySave stream(snapshot.model);
        stream << *model;
    }
    snapshot.ref_cycles = ref_cycles;
    snapshot.locked_flag = locked_flag;
    snapshot.rst_n_seen = rst_n_seen;
    snapshot.cycle_errors = cycle_errors;
    return snapshot;
}

void Harness::restore(const Snapshot& snapshot)
{
    Verilated::threadContextp(context.get());
    {
        MemoryRestore stream(snapshot.model);
        stream >> *model;
    }
    ref_cycles = snapshot.ref_cycles;
    locked_flag = snapshot.locked_flag;
    rst_n_seen = snapshot.rst_n_seen;
    cycle_errors = snapshot.cycle_errors;
}

double Harness::error_of(long cycle) const
{
    if (cycle < 0 || static_cast<size_t>(cycle) >= cycle_errors.size())
        return std::numeric_limits<double>::quiet_NaN();
    return cycle_errors[static_cast<size_t>(cycle)];
}

// control voltage at which a band runs at the frequency, on the same spline
// as the ring block, by bisection
double lock_voltage(int band, double frequency)
{
    const auto& points = model_params().list("vctrl_points");
    const auto& table = model_params().list("band_f_" + std::to_string(band));
    std::vector<double> curvature = spline_curvature(points, table);
    double low = points.front() - 1.0;
    double high = points.back() + 1.0;
    for (int iteration = 0; iteration < 60; ++iteration) {
        double middle = 0.5 * (low + high);
        if (spline_value(points, table, curvature, middle) < frequency)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}
