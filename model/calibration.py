"""Sequencer arithmetic, as the logic computes it"""

import math

F_REF = 250e6

# Loop targets (Architecture, Loop)
FC = 4.8e6
GAIN_RATIO = 1.0  # gI / gP, a ratio of matched pairs in the regulator
SPAN_RATIO = 20  # preset span over one code unit of Ip times R

# Counting windows in reference cycles
SEARCH_WINDOW = 16
GAIN_WINDOW = 32
SETTLE_CYCLES = 8
GAIN_SETTLE_CYCLES = 32
PRESET_CYCLES = 160

# Preset taps: eight equal steps a preset span, from one span below vpre_lo.
# ptap selects taps 0 to 15, tap 8 is vpre_lo and tap 12 vpre_mid, and tap 16
# is vpre_hi itself.
TAP_STEPS = 8
TAP_COUNT = 16
LO_TAP = 8
MID_TAP = 12

# Preset selects, and the cycles that vi has on the tap before the release
PSEL_LO = 0
PSEL_MID = 1
PSEL_HI = 2
TAP_SETTLE_CYCLES = GAIN_SETTLE_CYCLES

# Code range of both pumps
CODE_MIN = 1
CODE_MAX = 31

# Monitor window and its loss-of-lock limit as a share of the target count
MONITOR_WINDOW = 256
MONITOR_LIMIT = 0.02

# K0 in sixteenths, as the logic holds it
K0 = 2 * math.pi * FC * GAIN_WINDOW * SPAN_RATIO * GAIN_RATIO / F_REF
K0_X16 = round(16 * K0)

# Failure codes
FAIL_NONE = 0
FAIL_ABOVE = 1
FAIL_BELOW = 2
FAIL_CLAMP = 3
FAIL_NO_LOCK = 4


def pump_code(n, count_lo, count_hi):
    """Pump code from the two preset counts: round(K0 * N / span), clamped.

    Returns the code and whether it clamped. A span of zero or less clamps
    to the top code.
    """
    span = count_hi - count_lo
    if span <= 0:
        return CODE_MAX, True
    code = (2 * K0_X16 * n + 16 * span) // (32 * span)
    if code < CODE_MIN:
        return CODE_MIN, True
    if code > CODE_MAX:
        return CODE_MAX, True
    return code, False


def preset_tap(n, count_lo, count_hi):
    """Preset tap nearest the lock point, from the two gain counts.

    LO_TAP + round(TAP_STEPS * (GAIN_WINDOW * N - count_lo) / span), as the
    logic computes it, clamped to 0..TAP_COUNT. Tap t lies at vpre_lo +
    (t - LO_TAP) steps of span / TAP_STEPS, so a target one span or more
    below count_lo takes tap 0 and one at or above count_hi takes TAP_COUNT,
    vpre_hi. A span of zero or less takes the middle tap.
    """
    target = GAIN_WINDOW * n
    span = count_hi - count_lo
    if span <= 0:
        return MID_TAP
    offset = target + count_hi - 2 * count_lo
    if offset <= 0:
        return 0
    if target >= count_hi:
        return TAP_COUNT
    return (2 * TAP_STEPS * offset + span) // (2 * span)


def preset_select(n, count_lo, count_hi):
    """psel and ptap that hold vi at the preset tap: PSEL_HI for tap TAP_COUNT, else the tap at PSEL_MID."""
    tap = preset_tap(n, count_lo, count_hi)
    if tap == TAP_COUNT:
        return PSEL_HI, MID_TAP
    return PSEL_MID, tap


def tap_settle_cycles(tap):
    """Reference cycles from the selection of preset tap `tap` to the loop's release.

    The sequencer counts at vpre_hi first and at vpre_lo second, and holds
    vi at vpre_lo (tap LO_TAP) while it computes the tap, so the step to
    any tap is at most one span.
    """
    if not 0 <= tap <= TAP_COUNT:
        raise ValueError(f"preset tap {tap} outside 0..{TAP_COUNT}")
    return TAP_SETTLE_CYCLES


def band_search(count_mid, n):
    """Band whose count at vpre_mid lies nearest to SEARCH_WINDOW * N.

    count_mid(band) returns the ring cycles counted over SEARCH_WINDOW
    reference cycles. A binary search sets the bits from the top, keeping
    a bit while the count stays at or below the target, and then the
    nearer of the band found and the one above wins (ties go to the lower
    band). Returns the band and the list of bands counted, in order.
    """
    target = SEARCH_WINDOW * n
    counts = {}

    def count(band):
        if band not in counts:
            counts[band] = count_mid(band)
        return counts[band]

    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        if count(trial) <= target:
            band = trial
    candidates = [band] + ([band + 1] if band < 15 else [])
    best = min(candidates, key=lambda candidate: (abs(count(candidate) - target), candidate))
    return best, list(counts)


def gain_calibration(count_presets, band, n):
    """Band and pump code after gain calibration.

    count_presets(band) returns the counts over GAIN_WINDOW reference
    cycles at vpre_lo and vpre_hi, which the logic takes at vpre_hi first.
    Where GAIN_WINDOW * N lies outside them
    the band moves one step toward it and is counted once more. Band 0 and
    band 15 keep a target up to one and a half spans beyond their counts,
    where the loop holds vi beyond the presets. Returns the band, the code
    and a failure code.
    """
    target = GAIN_WINDOW * n
    for attempt in range(2):
        count_lo, count_hi = count_presets(band)
        if count_lo <= target <= count_hi:
            break
        span = count_hi - count_lo
        reach = span + span // 2 if span > 0 else 0
        if target > count_hi:
            if band == 15:
                if target <= count_hi + reach:
                    break
                return band, CODE_MAX, FAIL_ABOVE
            step = 1
        else:
            if band == 0:
                if target + reach >= count_lo:
                    break
                return band, CODE_MIN, FAIL_BELOW
            step = -1
        if attempt == 0:
            band += step
    code, clamped = pump_code(n, count_lo, count_hi)
    return band, code, FAIL_CLAMP if clamped else FAIL_NONE


def monitor_limit(n):
    """Counts off target over one monitor window that set the loss-of-lock flag when exceeded."""
    return round(MONITOR_LIMIT * MONITOR_WINDOW * n)
