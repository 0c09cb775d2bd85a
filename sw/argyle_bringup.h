// -----------------------------------------------------------------------------
// argyle_bringup.h   bring-up of the argyle clock
// -----------------------------------------------------------------------------
#ifndef ARGYLE_BRINGUP_H
#define ARGYLE_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

// ---------------------------------------------------------------------------
// Bounds, in reference periods of the caller's own time
// ---------------------------------------------------------------------------
#define ARGYLE_ACCESS_LIMIT   8u      // one bus access, which needs 2
#define ARGYLE_POLL_CYCLES    8u      // wait between STATUS reads
#define ARGYLE_READY_POLLS    500u    // STATUS reads while waiting for ready
#define ARGYLE_SILENT_POLLS   64u     // timed-out STATUS reads in a row

// ---------------------------------------------------------------------------
// Chip access
// ---------------------------------------------------------------------------
// read16 and write16 return 0 once the access has completed, and non-zero
// when the bus has not answered within limit reference periods. wait_cycles
// waits for the time of that many reference periods on the caller's own
// timer, so it ends even while the reference is stopped.
typedef struct argyle_hal {
    void *context;
    int  (*read16)(void *context, unsigned address, uint16_t *value, unsigned limit);
    int  (*write16)(void *context, unsigned address, uint16_t value, unsigned limit);
    void (*wait_cycles)(void *context, unsigned cycles);
} argyle_hal;

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------
typedef enum argyle_error {
    ARGYLE_OK                = 0,
    ARGYLE_ERR_RATIO_RANGE   = 1,     // ratio outside 8 to 16, refused before any access
    ARGYLE_ERR_BAD_RATIO     = 2,     // the logic refused the ratio (bad_ratio)
    ARGYLE_ERR_BUS_TIMEOUT   = 3,     // an access was not answered within its bound
    ARGYLE_ERR_ID            = 4,     // ID does not read the chip's constant
    ARGYLE_ERR_BAND_FAIL     = 5,
    ARGYLE_ERR_DUTY_FAIL     = 6,
    ARGYLE_ERR_MODE_FAULT    = 7,
    ARGYLE_ERR_LOCK_FAIL     = 8,
    ARGYLE_ERR_READY_TIMEOUT = 9,     // still not ready after ARGYLE_READY_POLLS reads
    ARGYLE_ERR_ARGUMENT      = 10     // no HAL or no report
} argyle_error;

typedef struct argyle_report {
    uint16_t status;                  // last STATUS read
    unsigned polls;                   // STATUS reads of the last wait
    unsigned timeouts;                // timed-out accesses in all calls
    unsigned ref_losses;              // ref_lost seen and cleared
    unsigned ratio;                   // RATIO read at ready
} argyle_report;

// ---------------------------------------------------------------------------
// Calls
// ---------------------------------------------------------------------------
// The whole start: argyle_start, then argyle_wait_ready.
int argyle_bringup(const argyle_hal *hal, unsigned ratio, argyle_report *report);

// Checks ID, clears the sticky status, programs the ratio and starts a run
// with the band search and the duty trim.
int argyle_start(const argyle_hal *hal, unsigned ratio, argyle_report *report);

// Writes RATIO only. The logic keeps the ratio in use until a software start.
int argyle_set_ratio(const argyle_hal *hal, unsigned ratio, argyle_report *report);

// Software start with the band search and the duty trim.
int argyle_launch(const argyle_hal *hal, argyle_report *report);

// Polls STATUS until locked is 1 and busy is 0, or a fault stops the run.
// A reference loss is cleared and the logic's own restart is waited for.
int argyle_wait_ready(const argyle_hal *hal, argyle_report *report);

// One look at a running clock: ARGYLE_OK while it is ready with no loss
// recorded, otherwise the loss is handled as in argyle_wait_ready.
int argyle_check(const argyle_hal *hal, argyle_report *report);

// RATIO, the ratio in use
int argyle_read_ratio(const argyle_hal *hal, unsigned *ratio, argyle_report *report);

const char *argyle_error_name(int error);

#ifdef __cplusplus
}
#endif

#endif
