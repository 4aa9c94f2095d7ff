/* =============================================================================
 * grifo.h   GRIFO registers and bring-up interface
 * ============================================================================= */

#ifndef GRIFO_H
#define GRIFO_H

#include <stddef.h>
#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* -----------------------------------------------------------------------------
 * Register offsets
 * ----------------------------------------------------------------------------- */

#define GRIFO_CTRL                  0x00u
#define GRIFO_NINT                  0x04u
#define GRIFO_NFRAC                 0x08u
#define GRIFO_STATUS                0x0Cu
#define GRIFO_CAL                   0x10u
#define GRIFO_TRIM_TARGET           0x14u
#define GRIFO_COUNT                 0x18u
#define GRIFO_ID                    0x1Cu

/* -----------------------------------------------------------------------------
 * Fields
 * ----------------------------------------------------------------------------- */

/* CTRL */
#define GRIFO_CTRL_ENABLE           (1u << 0)
#define GRIFO_CTRL_START            (1u << 1)
#define GRIFO_CTRL_FRAC_MODE        (1u << 2)
#define GRIFO_CTRL_WINDOW_FORCE     (1u << 3)
#define GRIFO_CTRL_DITHER           (1u << 4)
#define GRIFO_CTRL_AUTO_RELOCK      (1u << 5)
#define GRIFO_CTRL_IRQ_EN           (1u << 6)
#define GRIFO_CTRL_MASK             0x7Fu

/* NINT, values outside 10 to 20 are refused with PSLVERR */
#define GRIFO_NINT_MASK             0x1Fu
#define GRIFO_NINT_MIN              10u
#define GRIFO_NINT_MAX              20u
#define GRIFO_NINT_RESET            15u

/* NFRAC */
#define GRIFO_NFRAC_BITS            20
#define GRIFO_NFRAC_MASK            0xFFFFFu

/* STATUS, LOST and DRIFT are sticky and cleared by writing one */
#define GRIFO_STATUS_LOCK           (1u << 0)
#define GRIFO_STATUS_BUSY           (1u << 1)
#define GRIFO_STATUS_BAND_FAIL      (1u << 2)
#define GRIFO_STATUS_TRIM_FAIL      (1u << 3)
#define GRIFO_STATUS_LOST           (1u << 4)
#define GRIFO_STATUS_DRIFT          (1u << 5)
#define GRIFO_STATUS_REF_OK         (1u << 6)
#define GRIFO_STATUS_STATE_SHIFT    8
#define GRIFO_STATUS_STATE_MASK     0xFu
#define GRIFO_STATUS_BAND_SHIFT     16
#define GRIFO_STATUS_BAND_MASK      0xFu
#define GRIFO_STATUS_TRIM_SHIFT     24
#define GRIFO_STATUS_TRIM_MASK      0x1Fu

/* CAL, a TRIM of 0 is refused */
#define GRIFO_CAL_BAND_SHIFT        0
#define GRIFO_CAL_BAND_MASK         0xFu
#define GRIFO_CAL_TRIM_SHIFT        4
#define GRIFO_CAL_TRIM_MASK         0x1Fu
#define GRIFO_CAL_OVERRIDE          (1u << 9)
#define GRIFO_CAL_RESET             (16u << GRIFO_CAL_TRIM_SHIFT)

/* TRIM_TARGET, 0 and values above 255 are refused */
#define GRIFO_TRIM_TARGET_MASK      0xFFu
#define GRIFO_TRIM_TARGET_MIN       1u
#define GRIFO_TRIM_TARGET_MAX       255u
#define GRIFO_TRIM_TARGET_RESET     27u

/* COUNT */
#define GRIFO_COUNT_MASK            0x7FFu

/* ID */
#define GRIFO_ID_VALUE              0x47524946u

/* -----------------------------------------------------------------------------
 * Operating range
 * ----------------------------------------------------------------------------- */

#define GRIFO_F_REF_HZ              50000000u
#define GRIFO_TARGET_MIN_HZ         500000000u
#define GRIFO_TARGET_MAX_HZ         1000000000u

/* a lock is allowed five times the 40 us cold start */
#define GRIFO_LOCK_BUDGET_NS        200000u
#define GRIFO_REFERENCE_BUDGET_NS   10000u
#define GRIFO_SETTLE_NS             1000u

/* -----------------------------------------------------------------------------
 * Types
 * ----------------------------------------------------------------------------- */

enum grifo_state {
    GRIFO_STATE_OFF     = 0,
    GRIFO_STATE_BAND    = 1,
    GRIFO_STATE_CLOSE   = 2,
    GRIFO_STATE_TRIM    = 3,
    GRIFO_STATE_RECLOSE = 4,
    GRIFO_STATE_LOCKED  = 5,
    GRIFO_STATE_FAIL    = 6
};

enum grifo_result {
    GRIFO_OK              = 0,
    GRIFO_BUSY            = 1,      /* band search, trim or relock running */
    GRIFO_ERROR_RANGE     = 2,      /* a value out of range, nothing written */
    GRIFO_ERROR_DEVICE    = 3,      /* wrong ID, or a register kept another value */
    GRIFO_ERROR_BAND      = 4,      /* BAND_FAIL: no band reaches the target */
    GRIFO_ERROR_TRIM      = 5,      /* TRIM_FAIL: fine gain outside the trim range */
    GRIFO_ERROR_REFERENCE = 6,      /* REF_OK low: no reference, or lost */
    GRIFO_ERROR_LOST      = 7,      /* LOST with the reference running */
    GRIFO_ERROR_TIMEOUT   = 8,      /* no LOCK within the poll limit */
    GRIFO_ERROR_STOPPED   = 9       /* ENABLE or START clear */
};

typedef uint32_t (*grifo_read32)(void *context, uintptr_t address);
typedef void     (*grifo_write32)(void *context, uintptr_t address, uint32_t value);

struct grifo_device {
    uintptr_t     base;
    grifo_read32  read32;
    grifo_write32 write32;
    void         *context;
    uint32_t      f_ref_hz;
    uint32_t      poll_limit;         /* STATUS reads allowed for one lock */
    uint32_t      reference_polls;    /* reads allowed for REF_OK to rise */
    uint32_t      settle_polls;       /* reads skipped after a write */
};

struct grifo_setup {
    uint32_t target_hz;
    uint32_t trim_target;
    uint32_t flags;                   /* WINDOW_FORCE, DITHER, AUTO_RELOCK, IRQ_EN */
};

struct grifo_ratio {
    uint32_t nint;
    uint32_t nfrac;
};

struct grifo_status {
    uint32_t         raw;
    int              lock;
    int              busy;
    int              band_fail;
    int              trim_fail;
    int              lost;
    int              drift;
    int              ref_ok;
    enum grifo_state state;
    unsigned         band;
    unsigned         trim;
};

/* -----------------------------------------------------------------------------
 * Bring-up
 * ----------------------------------------------------------------------------- */

/* poll_ns is the time of one STATUS read on the platform, from which the
 * poll limits are set; the fields may be changed afterwards */
void grifo_init(struct grifo_device *device, uintptr_t base, grifo_read32 read32,
                grifo_write32 write32, void *context, uint32_t poll_ns);

void grifo_setup_default(struct grifo_setup *setup, uint32_t target_hz);

enum grifo_result grifo_ratio(const struct grifo_device *device, uint32_t target_hz,
                              struct grifo_ratio *ratio);

enum grifo_result grifo_start(struct grifo_device *device, const struct grifo_setup *setup);
enum grifo_result grifo_retune(struct grifo_device *device, uint32_t target_hz);
enum grifo_result grifo_set_ratio(struct grifo_device *device, uint32_t nint, uint32_t nfrac);
enum grifo_result grifo_wait_lock(struct grifo_device *device);
enum grifo_result grifo_check(const struct grifo_device *device, struct grifo_status *status);
void              grifo_stop(struct grifo_device *device);

/* -----------------------------------------------------------------------------
 * Status
 * ----------------------------------------------------------------------------- */

void        grifo_status_decode(uint32_t raw, struct grifo_status *status);
void        grifo_status_read(const struct grifo_device *device, struct grifo_status *status);
int         grifo_status_format(const struct grifo_status *status, char *text, size_t size);
const char *grifo_state_name(enum grifo_state state);
const char *grifo_result_name(enum grifo_result result);

#ifdef __cplusplus
}
#endif

#endif
