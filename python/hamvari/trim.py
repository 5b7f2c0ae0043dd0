# ----------------------------------------------------------------------
# trim.py  two-point production trim of TS and TC
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

# ----------------------------------------------------------------------
# Trim knobs
# ----------------------------------------------------------------------

CODE_MIN      = 0
CODE_MAX      = 15
CODE_MID      = 8       # TS and TC at which the part is first measured
TS_SPAN       = 40.0    # unit current scales by 1 + (TS - 8) / 40
GAIN_CODE_MAX = 31
GAIN_CODE_REF = 16      # code that must sit at 0 dB
# The range at 27 C and 1.2 V is set at least 0.3 dB above 13 dB (TS is
# rounded up), because the trimmed range falls by up to about 1 dB from 27
# to -40 C at slow process and by 0.2 dB at 1.08 V.
TARGET_RANGE  = 13.3    # dB from code 0 to code 31
TC_STEP       = 0.20    # nominal dB shift of the chord per TC code

# Height of code 16 above the chord through codes 0 and 31 at the trim
# point, TC = 8.  The first pass aims with the design's typical bow: the
# trimmed gain-law run at tt, 27 C and 1.2 V read 0.06 to 0.21 dB over the
# nominal part and five mismatch samples, 0.13 dB on average.
BOW_DB        = 0.13
# The bow shrinks as TC moves VC up: 0.025 dB a TC code at tt, 27 C and
# 1.2 V, on the nominal part and on one with a planted offset alike.
BOW_PER_TC    = 0.025

# The bow is the law's curvature, and the part shows its own: a TC code
# shifts VC at every gain code, which on a curved law moves code 31 by a
# different amount than code 0, so the range changes as the centre moves.
# A concave law (a positive bow) narrows as VC rises, so the bow falls as
# the range's change per dB of centre shift grows.  For a law with a
# constant curvature the two are set by the same second derivative; the
# fit below holds the higher terms as well.  BOW_FLAT and BOW_PER_CURVE
# were fitted by `make bow-fit` (doc/bow_fit.txt) at 27 C and 1.2 V over
# the three corners of the lock and the four crossings of process and
# passives, on the nominal part at the ends and middle of the ICONST and
# input-current windows and on twelve samples a corner of a draw of their
# own (seed 2): the bow at TC = 8 is BOW_FLAT less BOW_PER_CURVE times the
# range's change per dB of code-16 shift.
BOW_FLAT      = 0.186
BOW_PER_CURVE = 0.440
# A curvature outside this band (dB of range per dB of centre shift) is
# taken as a bad measurement, and the first-pass bow is used instead.
CURVE_PLAUSIBLE = (-0.75, 1.0)

# An observed TS or TC step outside this band of the nominal one is taken
# as a bad measurement, and the nominal step is used instead.
STEP_PLAUSIBLE = (0.5, 2.0)


@dataclass(frozen=True)
class Trim:
    """Trim codes, the unrounded solution and whether a code was clamped."""

    ts:         int
    tc:         int
    ts_clamped: bool
    tc_clamped: bool
    ts_raw:     float
    tc_raw:     float


def line16(g0, g31):
    """Value at code 16 of the line through the gains at codes 0 and 31."""
    return g0 + (g31 - g0) * GAIN_CODE_REF / GAIN_CODE_MAX


def level16(g0, g31, bow_db=0.0, tc=CODE_MID, bow_per_tc=0.0):
    """Expected gain at code 16: the chord's value plus the law's bow.

    A concave law puts code 16 above the chord through codes 0 and 31;
    bow_db is that height at TC = 8, characterised on the design at the
    trim point.  TC shifts VC at every code, which carries code 31 further
    up the steep end of the law, so the bow shrinks by bow_per_tc for each
    TC code above 8.
    """
    return line16(g0, g31) + bow_db - bow_per_tc * (tc - CODE_MID)


def bow_from_curve(before, after, tc, tc_step_db=TC_STEP):
    """Bow at TC = 8 predicted from the part's own curvature.

    `before` and `after` hold (g0, g31) measured at the same TS with
    TC = 8 and with TC = `tc`.  The curvature is the range's change over
    the chord's shift at code 16 between the two; when that shift is not a
    plausible share of `tc_step_db` a TC code, the nominal shift is used.
    Returns the bow and the curvature; a curvature outside CURVE_PLAUSIBLE
    gives the first-pass bow BOW_DB.
    """
    _check(*before, *after, tc, tc_step_db)
    if tc == CODE_MID:
        raise ValueError("the curvature needs a TC code other than 8")
    codes = tc - CODE_MID
    shift = (line16(*after) - line16(*before)) / codes
    low, high = STEP_PLAUSIBLE
    if not low * tc_step_db <= shift <= high * tc_step_db:
        shift = tc_step_db
    curve = ((after[1] - after[0]) - (before[1] - before[0])) / codes / shift
    low, high = CURVE_PLAUSIBLE
    if not low <= curve <= high:
        return BOW_DB, curve
    return BOW_FLAT - BOW_PER_CURVE * curve, curve


def _clamped(code):
    clamped = min(max(code, CODE_MIN), CODE_MAX)
    return clamped, clamped != code


def _code(raw):
    # Halves round up, never to even, so the result does not depend on
    # the parity of the code.
    return _clamped(math.floor(raw + 0.5))


# A part whose range at the lower TS code falls short of the target by less
# than this share of a code (0.03 dB) keeps that code when TS is rounded up.
# Without it, a fast instance with a large M1/M2 offset that solved to
# TS = 5.001 took TS = 6, a range 0.46 dB wider at -40 C, and its law error
# there rose from 0.47 to 0.54 dB.
TS_UP_SLACK = 0.1


def _code_up(raw):
    # The next code at or above raw, less the slack above.
    return _clamped(math.ceil(raw - TS_UP_SLACK))


def _check(*values):
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"trim input must be finite, got {value}")


# ----------------------------------------------------------------------
# First pass
# ----------------------------------------------------------------------

def solve(g0, g31, target_range=TARGET_RANGE, tc_step_db=TC_STEP, bow_db=0.0,
          bow_per_tc=0.0):
    """Trim codes from the gains in dB at codes 0 and 31, measured with
    TS = TC = 8.

    TS sets the range and pivots the law about code 16, so its effect on
    the code 16 level is left out here.  Code 16 moves by the chord's
    step less bow_per_tc for each TC code.
    """
    _check(g0, g31, target_range, tc_step_db, bow_db, bow_per_tc)
    measured_range = g31 - g0
    if measured_range <= 0:
        raise ValueError(f"gain does not rise from code 0 to code 31 "
                         f"({g0:.3f} dB to {g31:.3f} dB)")
    if tc_step_db - bow_per_tc <= 0:
        raise ValueError(f"the code-16 step per TC code must be positive, got "
                         f"{tc_step_db - bow_per_tc}")

    ts_raw = CODE_MID + TS_SPAN * (target_range / measured_range - 1.0)
    tc_raw = CODE_MID - level16(g0, g31, bow_db) / (tc_step_db - bow_per_tc)
    ts, ts_clamped = _code(ts_raw)
    tc, tc_clamped = _code(tc_raw)
    return Trim(ts, tc, ts_clamped, tc_clamped, ts_raw, tc_raw)


# ----------------------------------------------------------------------
# Second pass of TS
# ----------------------------------------------------------------------

def refine_ts(first_ts, range_before, range_after, target_range=TARGET_RANGE):
    """Correct TS once the first-pass TS has been loaded.

    `range_before` is the range measured with TS = 8 and `range_after`
    the range with `first_ts`.  The part's own range per TS code is taken
    from the two, so a slope trim that acts more or less strongly than
    the nominal 2.5 % a code is still centred.  When TS stayed at 8, or
    the observed effect is not plausible, the nominal effect is used.
    The code is rounded up, so that the part leaves the trim at or within
    a tenth of a code of the target range, rather than up to half a code
    (0.17 dB) below it: the trimmed range falls most at slow process and
    -40 C, and a part rounded down there read less than 12 dB.
    Returns the code, whether it was clamped and the unrounded value.
    """
    _check(first_ts, range_before, range_after, target_range)
    if range_before <= 0 or range_after <= 0:
        raise ValueError(f"gain range must be positive, got {range_before:.3f} dB "
                         f"and {range_after:.3f} dB")
    nominal = range_before / TS_SPAN
    per_code = nominal
    if first_ts != CODE_MID:
        observed = (range_after - range_before) / (first_ts - CODE_MID)
        low, high = STEP_PLAUSIBLE
        if low * nominal <= observed <= high * nominal:
            per_code = observed
    raw = first_ts + (target_range - range_after) / per_code
    code, clamped = _code_up(raw)
    return code, clamped, raw


# ----------------------------------------------------------------------
# Second pass of TC
# ----------------------------------------------------------------------

def refine(first, before, after, tc_step_db=TC_STEP, bow_db=0.0, bow_per_tc=0.0):
    """Correct TC once the first-pass codes have been loaded.

    `before` holds (g0, g31) measured with TC = 8 and the TS of `first`,
    and `after` holds them again with the codes of `first` loaded. The TC
    step of the part is taken from the shift of the code 16 level. When TC
    was left at 8, or the observed step is not plausible, the nominal step
    is used. TS is kept from `first`.
    """
    _check(*before, *after, tc_step_db, bow_db, bow_per_tc)
    nominal = tc_step_db - bow_per_tc
    if nominal <= 0:
        raise ValueError(f"the code-16 step per TC code must be positive, got {nominal}")
    level_before = level16(*before, bow_db)
    level_after = level16(*after, bow_db, first.tc, bow_per_tc)

    step = nominal
    if first.tc != CODE_MID:
        observed = (level_after - level_before) / (first.tc - CODE_MID)
        low, high = STEP_PLAUSIBLE
        if low * nominal <= observed <= high * nominal:
            step = observed

    tc_raw = first.tc - level_after / step
    tc, tc_clamped = _code(tc_raw)
    return Trim(first.ts, tc, first.ts_clamped, tc_clamped,
                first.ts_raw, tc_raw)


# ----------------------------------------------------------------------
# Production procedure
# ----------------------------------------------------------------------

def procedure(measure, bow_db=BOW_DB, bow_per_tc=BOW_PER_TC):
    """The production trim of one part: slope first, then centre, each
    corrected with the step the part itself shows.

    `measure(ts, tc)` returns the gains in dB at codes 0 and 31 with those
    codes loaded, on the transistors or on the model.  It is called four
    times at most.  The centre measurement at a TC other than 8 also gives
    the part's curvature, from which the second pass takes its bow; when
    the first pass keeps TC at 8, that measurement is taken at TC = 9.
    """
    start = measure(CODE_MID, CODE_MID)
    first = solve(*start, bow_db=bow_db, bow_per_tc=bow_per_tc)

    loaded = measure(first.ts, CODE_MID)
    ts, ts_clamped, ts_raw = refine_ts(first.ts, start[1] - start[0],
                                       loaded[1] - loaded[0])
    if ts != first.ts:
        loaded = measure(ts, CODE_MID)

    centre = solve(*loaded, bow_db=bow_db, bow_per_tc=bow_per_tc)
    guess = Trim(ts, centre.tc, ts_clamped, centre.tc_clamped, ts_raw, centre.tc_raw)
    if guess.tc == CODE_MID:
        guess = Trim(ts, CODE_MID + 1, ts_clamped, False, ts_raw, centre.tc_raw)
    after = measure(ts, guess.tc)
    bow, _ = bow_from_curve(loaded, after, guess.tc)
    return refine(guess, loaded, after, bow_db=bow, bow_per_tc=bow_per_tc)
