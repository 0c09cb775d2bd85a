// -----------------------------------------------------------------------------
// argyle_bringup.c   bring-up of the argyle clock
// -----------------------------------------------------------------------------
#include "argyle_bringup.h"

#include "argyle_regs.h"

#define CTRL_RUN    (ARGYLE_CTRL_ENABLE | ARGYLE_CTRL_AUTO_BAND | ARGYLE_CTRL_AUTO_DUTY)
#define STOP_FAULTS (ARGYLE_STATUS_MODE_FAULT | ARGYLE_STATUS_BAND_FAIL | ARGYLE_STATUS_LOCK_FAIL)

// ---------------------------------------------------------------------------
// Bus access
// ---------------------------------------------------------------------------
static int bus_read(const argyle_hal *hal, unsigned address, uint16_t *value, argyle_report *report)
{
    if (hal->read16(hal->context, address, value, ARGYLE_ACCESS_LIMIT) == 0)
        return ARGYLE_OK;
    report->timeouts++;
    return ARGYLE_ERR_BUS_TIMEOUT;
}

static int bus_write(const argyle_hal *hal, unsigned address, uint16_t value, argyle_report *report)
{
    if (hal->write16(hal->context, address, value, ARGYLE_ACCESS_LIMIT) == 0)
        return ARGYLE_OK;
    report->timeouts++;
    return ARGYLE_ERR_BUS_TIMEOUT;
}

static int usable(const argyle_hal *hal, const argyle_report *report)
{
    return hal && hal->read16 && hal->write16 && hal->wait_cycles && report;
}

// a stopped run's fault, in the order the sequencer can reach them
static int stop_fault(uint16_t status)
{
    if (status & ARGYLE_STATUS_MODE_FAULT) return ARGYLE_ERR_MODE_FAULT;
    if (status & ARGYLE_STATUS_BAND_FAIL)  return ARGYLE_ERR_BAND_FAIL;
    return ARGYLE_ERR_LOCK_FAIL;
}

// ---------------------------------------------------------------------------
// Start
// ---------------------------------------------------------------------------
int argyle_set_ratio(const argyle_hal *hal, unsigned ratio, argyle_report *report)
{
    uint16_t status;
    int error;

    if (ratio < ARGYLE_RATIO_MIN || ratio > ARGYLE_RATIO_MAX) return ARGYLE_ERR_RATIO_RANGE;
    if (!usable(hal, report)) return ARGYLE_ERR_ARGUMENT;

    error = bus_write(hal, ARGYLE_REG_RATIO, (uint16_t)ratio, report);
    if (error) return error;
    error = bus_read(hal, ARGYLE_REG_STATUS, &status, report);
    if (error) return error;
    report->status = status;
    return (status & ARGYLE_STATUS_BAD_RATIO) ? ARGYLE_ERR_BAD_RATIO : ARGYLE_OK;
}

int argyle_launch(const argyle_hal *hal, argyle_report *report)
{
    if (!usable(hal, report)) return ARGYLE_ERR_ARGUMENT;
    return bus_write(hal, ARGYLE_REG_CTRL, CTRL_RUN | ARGYLE_CTRL_RESTART, report);
}

int argyle_start(const argyle_hal *hal, unsigned ratio, argyle_report *report)
{
    uint16_t id;
    int error;

    if (ratio < ARGYLE_RATIO_MIN || ratio > ARGYLE_RATIO_MAX) return ARGYLE_ERR_RATIO_RANGE;
    if (!usable(hal, report)) return ARGYLE_ERR_ARGUMENT;

    error = bus_read(hal, ARGYLE_REG_ID, &id, report);
    if (error) return error;
    if (id != ARGYLE_CHIP_ID) return ARGYLE_ERR_ID;

    // Sticky bits left by earlier software would be read as this run's.
    error = bus_write(hal, ARGYLE_REG_CTRL, CTRL_RUN | ARGYLE_CTRL_CLEAR_STATUS, report);
    if (error) return error;

    error = argyle_set_ratio(hal, ratio, report);
    if (error) return error;
    return argyle_launch(hal, report);
}

// ---------------------------------------------------------------------------
// Waiting for the clock
// ---------------------------------------------------------------------------
int argyle_wait_ready(const argyle_hal *hal, argyle_report *report)
{
    unsigned poll;
    unsigned silent = 0;
    int clearing = 0;

    if (!usable(hal, report)) return ARGYLE_ERR_ARGUMENT;
    report->polls = 0;

    for (poll = 0; poll < ARGYLE_READY_POLLS; ++poll) {
        uint16_t status;

        // The bus runs on the reference, so a read that times out is taken
        // as a stopped reference, which the logic recovers from by itself.
        report->polls++;
        if (bus_read(hal, ARGYLE_REG_STATUS, &status, report) != ARGYLE_OK) {
            if (++silent >= ARGYLE_SILENT_POLLS) return ARGYLE_ERR_BUS_TIMEOUT;
            hal->wait_cycles(hal->context, ARGYLE_POLL_CYCLES);
            continue;
        }
        silent = 0;
        report->status = status;

        // loss of reference
        if (status & ARGYLE_STATUS_REF_LOST) {
            if (!clearing) report->ref_losses++;
            clearing = 1;
            bus_write(hal, ARGYLE_REG_CTRL, CTRL_RUN | ARGYLE_CTRL_CLEAR_STATUS, report);
            hal->wait_cycles(hal->context, ARGYLE_POLL_CYCLES);
            continue;
        }
        clearing = 0;

        // stopped on a fault
        if (!(status & ARGYLE_STATUS_BUSY) && (status & STOP_FAULTS)) return stop_fault(status);

        // ready
        if ((status & ARGYLE_STATUS_LOCKED) && !(status & ARGYLE_STATUS_BUSY)) {
            uint16_t ratio;
            int error;

            if (status & ARGYLE_STATUS_DUTY_FAIL) return ARGYLE_ERR_DUTY_FAIL;
            if (status & ARGYLE_STATUS_LOL) {
                error = bus_write(hal, ARGYLE_REG_CTRL, CTRL_RUN | ARGYLE_CTRL_CLEAR_STATUS, report);
                if (error) return error;
            }
            error = bus_read(hal, ARGYLE_REG_RATIO, &ratio, report);
            if (error) return error;
            report->ratio = ratio & ARGYLE_RATIO_MASK;
            return ARGYLE_OK;
        }

        hal->wait_cycles(hal->context, ARGYLE_POLL_CYCLES);
    }
    return ARGYLE_ERR_READY_TIMEOUT;
}

int argyle_check(const argyle_hal *hal, argyle_report *report)
{
    uint16_t status;

    if (!usable(hal, report)) return ARGYLE_ERR_ARGUMENT;
    if (bus_read(hal, ARGYLE_REG_STATUS, &status, report) == ARGYLE_OK) {
        report->status = status;
        if ((status & ARGYLE_STATUS_LOCKED) && !(status & ARGYLE_STATUS_BUSY)
            && !(status & (ARGYLE_STATUS_REF_LOST | ARGYLE_STATUS_LOL)))
            return ARGYLE_OK;
    }
    return argyle_wait_ready(hal, report);
}

int argyle_bringup(const argyle_hal *hal, unsigned ratio, argyle_report *report)
{
    int error;

    if (report) {
        report->status = 0;
        report->polls = 0;
        report->timeouts = 0;
        report->ref_losses = 0;
        report->ratio = 0;
    }
    error = argyle_start(hal, ratio, report);
    if (error) return error;
    return argyle_wait_ready(hal, report);
}

int argyle_read_ratio(const argyle_hal *hal, unsigned *ratio, argyle_report *report)
{
    uint16_t value;
    int error;

    if (!usable(hal, report) || !ratio) return ARGYLE_ERR_ARGUMENT;
    error = bus_read(hal, ARGYLE_REG_RATIO, &value, report);
    if (error) return error;
    *ratio = value & ARGYLE_RATIO_MASK;
    return ARGYLE_OK;
}

const char *argyle_error_name(int error)
{
    switch (error) {
    case ARGYLE_OK:                return "ok";
    case ARGYLE_ERR_RATIO_RANGE:   return "ratio_range";
    case ARGYLE_ERR_BAD_RATIO:     return "bad_ratio";
    case ARGYLE_ERR_BUS_TIMEOUT:   return "bus_timeout";
    case ARGYLE_ERR_ID:            return "id";
    case ARGYLE_ERR_BAND_FAIL:     return "band_fail";
    case ARGYLE_ERR_DUTY_FAIL:     return "duty_fail";
    case ARGYLE_ERR_MODE_FAULT:    return "mode_fault";
    case ARGYLE_ERR_LOCK_FAIL:     return "lock_fail";
    case ARGYLE_ERR_READY_TIMEOUT: return "ready_timeout";
    case ARGYLE_ERR_ARGUMENT:      return "argument";
    default:                       return "unknown";
    }
}
