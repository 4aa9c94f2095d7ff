/* =============================================================================
 * grifo_bringup.c   GRIFO bring-up: programming, lock and status
 * ============================================================================= */

#include "grifo.h"

#include <stdio.h>

#define CTRL_FLAGS (GRIFO_CTRL_WINDOW_FORCE | GRIFO_CTRL_DITHER | GRIFO_CTRL_AUTO_RELOCK | GRIFO_CTRL_IRQ_EN)

/* -----------------------------------------------------------------------------
 * Register access
 * ----------------------------------------------------------------------------- */

static uint32_t read_register(const struct grifo_device *device, uint32_t offset)
{
    return device->read32(device->context, device->base + offset);
}

static void write_register(const struct grifo_device *device, uint32_t offset, uint32_t value)
{
    device->write32(device->context, device->base + offset, value);
}

/* The block refuses a bad value by keeping the old one, which a write cannot
 * see, so every setting is read back. */
static int register_holds(const struct grifo_device *device, uint32_t offset, uint32_t value,
                          uint32_t mask)
{
    return (read_register(device, offset) & mask) == (value & mask);
}

/* -----------------------------------------------------------------------------
 * Set-up
 * ----------------------------------------------------------------------------- */

static uint32_t polls_for(uint32_t budget_ns, uint32_t poll_ns)
{
    return budget_ns / (poll_ns ? poll_ns : 1u) + 1u;
}

void grifo_init(struct grifo_device *device, uintptr_t base, grifo_read32 read32,
                grifo_write32 write32, void *context, uint32_t poll_ns)
{
    device->base            = base;
    device->read32          = read32;
    device->write32         = write32;
    device->context         = context;
    device->f_ref_hz        = GRIFO_F_REF_HZ;
    device->poll_limit      = polls_for(GRIFO_LOCK_BUDGET_NS, poll_ns);
    device->reference_polls = polls_for(GRIFO_REFERENCE_BUDGET_NS, poll_ns);
    device->settle_polls    = polls_for(GRIFO_SETTLE_NS, poll_ns);
}

void grifo_setup_default(struct grifo_setup *setup, uint32_t target_hz)
{
    setup->target_hz   = target_hz;
    setup->trim_target = GRIFO_TRIM_TARGET_RESET;
    setup->flags       = 0;
}

/* -----------------------------------------------------------------------------
 * Ratio
 * ----------------------------------------------------------------------------- */

static enum grifo_result ratio_check(const struct grifo_device *device, uint32_t nint, uint32_t nfrac)
{
    uint64_t scaled;

    if (device->f_ref_hz == 0)
        return GRIFO_ERROR_RANGE;
    if (nint < GRIFO_NINT_MIN || nint > GRIFO_NINT_MAX || nfrac > GRIFO_NFRAC_MASK)
        return GRIFO_ERROR_RANGE;
    if (nint == GRIFO_NINT_MAX && nfrac != 0)
        return GRIFO_ERROR_RANGE;

    /* output frequency in Hz times 2^20 */
    scaled = ((uint64_t)nint << GRIFO_NFRAC_BITS | nfrac) * device->f_ref_hz;
    if (scaled < (uint64_t)GRIFO_TARGET_MIN_HZ << GRIFO_NFRAC_BITS
        || scaled > (uint64_t)GRIFO_TARGET_MAX_HZ << GRIFO_NFRAC_BITS)
        return GRIFO_ERROR_RANGE;
    return GRIFO_OK;
}

enum grifo_result grifo_ratio(const struct grifo_device *device, uint32_t target_hz,
                              struct grifo_ratio *ratio)
{
    uint32_t f_ref = device->f_ref_hz;
    uint32_t nint;
    uint64_t nfrac;

    if (target_hz < GRIFO_TARGET_MIN_HZ || target_hz > GRIFO_TARGET_MAX_HZ || f_ref == 0)
        return GRIFO_ERROR_RANGE;

    nint  = target_hz / f_ref;
    nfrac = (((uint64_t)(target_hz % f_ref) << GRIFO_NFRAC_BITS) + f_ref / 2) / f_ref;
    if (nfrac > GRIFO_NFRAC_MASK) {
        nint++;
        nfrac = 0;
    }
    if (ratio_check(device, nint, (uint32_t)nfrac) != GRIFO_OK)
        return GRIFO_ERROR_RANGE;

    ratio->nint  = nint;
    ratio->nfrac = (uint32_t)nfrac;
    return GRIFO_OK;
}

/* -----------------------------------------------------------------------------
 * Lock
 * ----------------------------------------------------------------------------- */

/* Control crosses to ref_clk and status comes back through handshakes, so a
 * STATUS read just after a write may still show the state before it. Those
 * reads are skipped. REF_OK needs a few reference cycles after ENABLE, so a
 * low REF_OK counts as a lost reference only once it has been seen high or
 * its own allowance has run out.
 *
 * LOST is not an outcome here, because a loop that leaves its old lock
 * before the relock request arrives raises it on the way. The sticky flags
 * are cleared once LOCK is seen, so later checks start clean. */
enum grifo_result grifo_wait_lock(struct grifo_device *device)
{
    struct grifo_status status;
    int                 reference_seen = 0;
    uint32_t            poll;

    for (poll = 0; poll < device->poll_limit; poll++) {
        grifo_status_read(device, &status);
        if (poll < device->settle_polls)
            continue;

        if (status.ref_ok)
            reference_seen = 1;
        else if (reference_seen || poll >= device->reference_polls)
            return GRIFO_ERROR_REFERENCE;

        if (status.band_fail)
            return GRIFO_ERROR_BAND;
        if (status.trim_fail)
            return GRIFO_ERROR_TRIM;
        if (status.lock) {
            write_register(device, GRIFO_STATUS, GRIFO_STATUS_LOST | GRIFO_STATUS_DRIFT);
            return GRIFO_OK;
        }
        if (status.state == GRIFO_STATE_OFF && poll >= device->reference_polls)
            return GRIFO_ERROR_STOPPED;
    }
    return GRIFO_ERROR_TIMEOUT;
}

/* -----------------------------------------------------------------------------
 * Cold start and retune
 * ----------------------------------------------------------------------------- */

enum grifo_result grifo_start(struct grifo_device *device, const struct grifo_setup *setup)
{
    struct grifo_ratio ratio;
    uint32_t           control;

    /* arguments, before anything is written */
    if (grifo_ratio(device, setup->target_hz, &ratio) != GRIFO_OK)
        return GRIFO_ERROR_RANGE;
    if (setup->trim_target < GRIFO_TRIM_TARGET_MIN || setup->trim_target > GRIFO_TRIM_TARGET_MAX)
        return GRIFO_ERROR_RANGE;
    if (setup->flags & ~CTRL_FLAGS)
        return GRIFO_ERROR_RANGE;

    if (read_register(device, GRIFO_ID) != GRIFO_ID_VALUE)
        return GRIFO_ERROR_DEVICE;

    /* ENABLE low resets the reference and divider domains */
    write_register(device, GRIFO_CTRL, 0);

    write_register(device, GRIFO_NINT, ratio.nint);
    write_register(device, GRIFO_NFRAC, ratio.nfrac);
    write_register(device, GRIFO_TRIM_TARGET, setup->trim_target);
    write_register(device, GRIFO_CAL, GRIFO_CAL_RESET);
    if (!register_holds(device, GRIFO_NINT, ratio.nint, GRIFO_NINT_MASK)
        || !register_holds(device, GRIFO_NFRAC, ratio.nfrac, GRIFO_NFRAC_MASK)
        || !register_holds(device, GRIFO_TRIM_TARGET, setup->trim_target, GRIFO_TRIM_TARGET_MASK)
        || !register_holds(device, GRIFO_CAL, GRIFO_CAL_RESET, ~0u))
        return GRIFO_ERROR_DEVICE;

    write_register(device, GRIFO_STATUS, GRIFO_STATUS_LOST | GRIFO_STATUS_DRIFT);

    control = GRIFO_CTRL_ENABLE | GRIFO_CTRL_START | setup->flags
            | (ratio.nfrac ? GRIFO_CTRL_FRAC_MODE : 0);
    write_register(device, GRIFO_CTRL, control);
    if (!register_holds(device, GRIFO_CTRL, control, GRIFO_CTRL_MASK))
        return GRIFO_ERROR_DEVICE;

    return grifo_wait_lock(device);
}

enum grifo_result grifo_retune(struct grifo_device *device, uint32_t target_hz)
{
    struct grifo_ratio ratio;

    if (grifo_ratio(device, target_hz, &ratio) != GRIFO_OK)
        return GRIFO_ERROR_RANGE;
    return grifo_set_ratio(device, ratio.nint, ratio.nfrac);
}

/* A write of NINT or NFRAC, or a change of FRAC_MODE, starts a relock from
 * the band search. Back-to-back writes merge into one relock. */
enum grifo_result grifo_set_ratio(struct grifo_device *device, uint32_t nint, uint32_t nfrac)
{
    uint32_t control, wanted;

    if (ratio_check(device, nint, nfrac) != GRIFO_OK)
        return GRIFO_ERROR_RANGE;

    control = read_register(device, GRIFO_CTRL);
    if ((control & (GRIFO_CTRL_ENABLE | GRIFO_CTRL_START)) != (GRIFO_CTRL_ENABLE | GRIFO_CTRL_START))
        return GRIFO_ERROR_STOPPED;
    if (!(read_register(device, GRIFO_STATUS) & GRIFO_STATUS_REF_OK))
        return GRIFO_ERROR_REFERENCE;

    write_register(device, GRIFO_STATUS, GRIFO_STATUS_LOST | GRIFO_STATUS_DRIFT);
    write_register(device, GRIFO_NINT, nint);
    write_register(device, GRIFO_NFRAC, nfrac);
    wanted = nfrac ? control | GRIFO_CTRL_FRAC_MODE : control & ~GRIFO_CTRL_FRAC_MODE;
    if (wanted != control)
        write_register(device, GRIFO_CTRL, wanted);

    if (!register_holds(device, GRIFO_NINT, nint, GRIFO_NINT_MASK)
        || !register_holds(device, GRIFO_NFRAC, nfrac, GRIFO_NFRAC_MASK)
        || !register_holds(device, GRIFO_CTRL, wanted, GRIFO_CTRL_MASK))
        return GRIFO_ERROR_DEVICE;

    return grifo_wait_lock(device);
}

void grifo_stop(struct grifo_device *device)
{
    write_register(device, GRIFO_CTRL, 0);
}

/* -----------------------------------------------------------------------------
 * Status
 * ----------------------------------------------------------------------------- */

void grifo_status_decode(uint32_t raw, struct grifo_status *status)
{
    status->raw       = raw;
    status->lock      = (raw & GRIFO_STATUS_LOCK) != 0;
    status->busy      = (raw & GRIFO_STATUS_BUSY) != 0;
    status->band_fail = (raw & GRIFO_STATUS_BAND_FAIL) != 0;
    status->trim_fail = (raw & GRIFO_STATUS_TRIM_FAIL) != 0;
    status->lost      = (raw & GRIFO_STATUS_LOST) != 0;
    status->drift     = (raw & GRIFO_STATUS_DRIFT) != 0;
    status->ref_ok    = (raw & GRIFO_STATUS_REF_OK) != 0;
    status->state     = (enum grifo_state)(raw >> GRIFO_STATUS_STATE_SHIFT & GRIFO_STATUS_STATE_MASK);
    status->band      = raw >> GRIFO_STATUS_BAND_SHIFT & GRIFO_STATUS_BAND_MASK;
    status->trim      = raw >> GRIFO_STATUS_TRIM_SHIFT & GRIFO_STATUS_TRIM_MASK;
}

void grifo_status_read(const struct grifo_device *device, struct grifo_status *status)
{
    grifo_status_decode(read_register(device, GRIFO_STATUS), status);
}

enum grifo_result grifo_check(const struct grifo_device *device, struct grifo_status *status)
{
    uint32_t control = read_register(device, GRIFO_CTRL);

    grifo_status_read(device, status);
    if ((control & (GRIFO_CTRL_ENABLE | GRIFO_CTRL_START)) != (GRIFO_CTRL_ENABLE | GRIFO_CTRL_START))
        return GRIFO_ERROR_STOPPED;
    if (!status->ref_ok)
        return GRIFO_ERROR_REFERENCE;
    if (status->band_fail)
        return GRIFO_ERROR_BAND;
    if (status->trim_fail)
        return GRIFO_ERROR_TRIM;
    if (status->lost)
        return GRIFO_ERROR_LOST;
    return status->lock ? GRIFO_OK : GRIFO_BUSY;
}

const char *grifo_state_name(enum grifo_state state)
{
    static const char *const names[] = {"OFF", "BAND", "CLOSE", "TRIM", "RECLOSE", "LOCKED", "FAIL"};

    return (unsigned)state < sizeof names / sizeof names[0] ? names[state] : "UNKNOWN";
}

const char *grifo_result_name(enum grifo_result result)
{
    static const char *const names[] = {"ok", "busy", "range", "device", "band_fail", "trim_fail",
                                        "reference", "lost", "timeout", "stopped"};

    return (unsigned)result < sizeof names / sizeof names[0] ? names[result] : "unknown";
}

int grifo_status_format(const struct grifo_status *status, char *text, size_t size)
{
    return snprintf(text, size, "state %s, band %u, trim %u, flags%s%s%s%s%s%s%s%s",
                    grifo_state_name(status->state), status->band, status->trim,
                    status->lock ? " LOCK" : "", status->busy ? " BUSY" : "",
                    status->band_fail ? " BAND_FAIL" : "", status->trim_fail ? " TRIM_FAIL" : "",
                    status->lost ? " LOST" : "", status->drift ? " DRIFT" : "",
                    status->ref_ok ? " REF_OK" : "",
                    status->raw & 0x7Fu ? "" : " none");
}
