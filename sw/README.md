# GRIFO bring-up code

## 1 Design

The bring-up code programs grifo_ctrl, cold-starts the loop, relocks it after
a frequency change and reports its status. It is plain C99 with integer
arithmetic only, so it builds with gcc or g++ for the SoC and for the
testbench alike. It reaches the registers only through two functions that the
caller supplies, `read32` and `write32` on an address, and keeps no state of
its own beyond the device structure.

Every argument is checked before anything is written. A target outside 500 to
1000 MHz, a NINT outside 10 to 20, an NFRAC of 2^20 or more, a ratio above 20,
a TRIM_TARGET outside 1 to 255 or an unknown mode bit returns
`GRIFO_ERROR_RANGE` with no register touched. Each value written is read back,
because grifo_ctrl refuses a bad value by keeping the old one.

The output is the ring itself (there is no output divider), so the divider
ratio is the target over the 50 MHz reference. A whole multiple of the
reference runs in integer mode, and any other target sets FRAC_MODE with
NFRAC rounded to the nearest step of 2^-20 of the reference.

## 2 Functions

The functions below make up the interface in grifo.h.

| Function | Action |
|---|---|
| `grifo_init` | Fills the device structure and sets the poll limits from the time of one STATUS read on the platform |
| `grifo_setup_default` | Target with TRIM_TARGET 27 and no mode bits |
| `grifo_ratio` | NINT and NFRAC for a target, or `GRIFO_ERROR_RANGE` |
| `grifo_start` | Cold start: ENABLE low, NINT, NFRAC, TRIM_TARGET and CAL written and read back, sticky flags cleared, ENABLE and START set, then waits for LOCK |
| `grifo_retune` | New target while running: NINT and NFRAC written back to back (and FRAC_MODE when it changes), which relocks from the band search, then waits for LOCK |
| `grifo_set_ratio` | As `grifo_retune`, from NINT and NFRAC |
| `grifo_wait_lock` | Polls STATUS until LOCK, a failure or the poll limit |
| `grifo_check` | One STATUS read, decoded, with the code of the loop's condition |
| `grifo_stop` | Clears ENABLE |
| `grifo_status_decode`, `grifo_status_read`, `grifo_status_format` | STATUS as fields and as text |

## 3 Lock wait

A lock is allowed 200 us, five times the specification's 40 us cold start,
and REF_OK is allowed 10 us to rise after ENABLE. Both are turned into counts
of STATUS reads by `grifo_init` from the platform's read time, so the wait is
bounded by a count and never by a timer. The reads of the first 1 us after a
write are skipped, because the request crosses to the reference clock and
the status crosses back through handshakes, and until then STATUS may still
show the loop's old lock or its old failure.

LOST is not an outcome of the wait, since a loop that leaves its old lock
before the relock request arrives raises it on the way. LOST and DRIFT are
cleared when LOCK is seen, so that `grifo_check` starts from a clean status.

## 4 Return codes

The codes of `enum grifo_result` are listed below.

| Code | Name | Meaning |
|---|---|---|
| 0 | `GRIFO_OK` | LOCK set |
| 1 | `GRIFO_BUSY` | band search, trim or relock running (from `grifo_check`) |
| 2 | `GRIFO_ERROR_RANGE` | a value out of range, nothing written |
| 3 | `GRIFO_ERROR_DEVICE` | wrong ID, or a register kept another value |
| 4 | `GRIFO_ERROR_BAND` | BAND_FAIL, no band reaches the target |
| 5 | `GRIFO_ERROR_TRIM` | TRIM_FAIL, the fine gain is outside the trim range |
| 6 | `GRIFO_ERROR_REFERENCE` | REF_OK low, the reference is absent or lost |
| 7 | `GRIFO_ERROR_LOST` | LOST with the reference running (from `grifo_check`) |
| 8 | `GRIFO_ERROR_TIMEOUT` | no LOCK within the poll limit |
| 9 | `GRIFO_ERROR_STOPPED` | ENABLE or START clear |

## 5 Testbench

`make bringup` builds build/sw/grifo_bringup_sim, grifo_ctrl in Verilator
closed around the C plant of the model with an APB master behind `read32`
and `write32` (PCLK at 23 ns, one STATUS read every 46 ns).

```
build/sw/grifo_bringup_sim --params PLANT_FILE
```

It cold-starts at 750 MHz and then relocks once in every band that a target
from 500 to 1000 MHz uses. A band gets the target on a 2.5 MHz grid nearest
its frequency at preset vcoarse, among the targets for which it is the nearest
band at preset vcoarse and which it covers between the vc_low and vc_high
levels. A band with no such target is skipped and listed as skipped. A relock
is missed when it returns another code than `GRIFO_OK`, leaves LOCK clear, or
ends in another band than that one.

After the bands it changes the frequency while locked (800 to 812.5 MHz) and
runs the failure cases, each with the code expected, followed by a relock that
shows the loop recovers.

| Check | Cause made in the testbench | Code expected |
|---|---|---|
| timeout | poll limit of 4 reads after the skipped ones | `GRIFO_ERROR_TIMEOUT` |
| lock_lost | ring frequency stepped by -20 % | `GRIFO_ERROR_LOST` |
| reference_lost, retune_without_reference, start_without_reference | reference stopped (ref_running 0) | `GRIFO_ERROR_REFERENCE` |
| band_fail | every band slowed until the fastest is at 1000/1.5 MHz at preset vcoarse, target 1000 MHz | `GRIFO_ERROR_BAND` |
| trim_fail | fine pump at a quarter of its current | `GRIFO_ERROR_TRIM` |
| target_high, target_low, nint_low, nint_high, ratio_above_20, nfrac_wide, trim_target_zero, trim_target_wide, mode_bits | value out of range | `GRIFO_ERROR_RANGE`, no write |
| wrong_base | registers addressed at another base | `GRIFO_ERROR_DEVICE`, no write |

It prints one line for each check and band, a line `miss: band K target F MHz:
reason` for each band missed, and the figures `checks`, `check_failures`,
`bands_tried`, `bringup_missed` and `cpu_s`. It exits non-zero only when it
cannot run (a bad option or parameter file). The model bench runs it on the
plant file of its corner and gives `bringup_missed`.
