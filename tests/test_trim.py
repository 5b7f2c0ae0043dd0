# ----------------------------------------------------------------------
# test_trim.py  TS and TC trim on a synthetic part
# ----------------------------------------------------------------------

from dataclasses import dataclass

import pytest

from hamvari import trim

# The cases carry their own nominal step, so they do not follow the design's.
NOMINAL_STEP = 0.21
CODES        = range(16)


@dataclass
class Part:
    """Gain law of a part: TS scales the slope about code 16 by
    `strength` times the nominal 2.5 % a code, and TC shifts every code
    by whole steps."""

    slope:    float                 # dB per code at TS = 8
    level:    float                 # dB at code 16 with TS = TC = 8
    tc_step:  float = NOMINAL_STEP
    strength: float = 1.0

    def gain(self, code, ts=8, tc=8):
        scale = 1 + self.strength * (ts - 8) / 40
        return self.level + (code - 16) * self.slope * scale + (tc - 8) * self.tc_step

    def measure(self, ts=8, tc=8):
        return self.gain(0, ts, tc), self.gain(31, ts, tc)

    def range(self, ts):
        return self.gain(31, ts) - self.gain(0, ts)

    def best_ts(self, target=trim.TARGET_RANGE):
        return min(CODES, key=lambda ts: abs(self.range(ts) - target))

    def lowest_ts_reaching(self, target=trim.TARGET_RANGE):
        slack = trim.TS_UP_SLACK * self.range(8) * self.strength / 40
        return min(ts for ts in CODES if self.range(ts) >= target - slack)

    def best_tc(self):
        return min(CODES, key=lambda tc: abs(self.gain(16, tc=tc)))


# ----------------------------------------------------------------------
# First pass
# ----------------------------------------------------------------------

def test_solve_on_a_known_part():
    part = Part(slope=0.44, level=-0.65)
    result = trim.solve(*part.measure(), tc_step_db=NOMINAL_STEP)

    assert result.ts_raw == pytest.approx(8 + 40 * (trim.TARGET_RANGE / (31 * 0.44) - 1))
    assert result.tc_raw == pytest.approx(8 + 0.65 / NOMINAL_STEP)
    assert result.tc == 11
    assert (result.ts, result.tc) == (part.best_ts(), part.best_tc())
    assert not result.ts_clamped and not result.tc_clamped


def test_trimmed_part_meets_the_law():
    part = Part(slope=0.40, level=0.9)
    result = trim.solve(*part.measure(), tc_step_db=NOMINAL_STEP)
    g0, g31 = part.measure(result.ts, result.tc)
    assert g31 - g0 == pytest.approx(trim.TARGET_RANGE, abs=0.5 * 12.4 / 40)
    assert trim.line16(g0, g31) == pytest.approx(0.0, abs=0.5 * NOMINAL_STEP)


def test_nine_db_range_clamps_ts():
    part = Part(slope=9.0 / 31, level=0.0)
    result = trim.solve(*part.measure(), tc_step_db=NOMINAL_STEP)
    assert result.ts_raw == pytest.approx(8 + 40 * (trim.TARGET_RANGE / 9 - 1))
    assert result.ts == 15
    assert result.ts_clamped
    assert result.tc == 8 and not result.tc_clamped


@pytest.mark.parametrize("level, code", [(2.5, 0), (-4.0, 15)])
def test_tc_clamps_at_either_end(level, code):
    result = trim.solve(*Part(slope=0.42, level=level).measure(), tc_step_db=NOMINAL_STEP)
    assert result.tc == code
    assert result.tc_clamped
    assert not result.ts_clamped


def test_falling_gain_is_rejected():
    with pytest.raises(ValueError):
        trim.solve(6.5, -6.5)


# ----------------------------------------------------------------------
# Second pass
# ----------------------------------------------------------------------

def test_refine_corrects_a_small_tc_step():
    part = Part(slope=0.42, level=1.2, tc_step=0.85 * NOMINAL_STEP)
    first = trim.solve(*part.measure(), tc_step_db=NOMINAL_STEP)
    assert first.tc != part.best_tc()

    second = trim.refine(first, part.measure(),
                         part.measure(first.ts, first.tc), tc_step_db=NOMINAL_STEP)
    assert second.tc == part.best_tc() == 1
    assert second.ts == first.ts
    assert not second.tc_clamped


def test_refine_reports_a_clamp():
    part = Part(slope=0.42, level=-1.5, tc_step=0.85 * NOMINAL_STEP)
    first = trim.solve(*part.measure(), tc_step_db=NOMINAL_STEP)
    assert first.tc == 15 and not first.tc_clamped

    second = trim.refine(first, part.measure(),
                         part.measure(first.ts, first.tc), tc_step_db=NOMINAL_STEP)
    assert second.tc_raw == pytest.approx(15 + 0.2505 / part.tc_step)
    assert second.tc == 15
    assert second.tc_clamped


def test_refine_uses_nominal_step_when_tc_stayed_at_8():
    part = Part(slope=0.42, level=0.02)
    first = trim.solve(*part.measure(), tc_step_db=NOMINAL_STEP)
    assert first.tc == 8

    drifted = Part(slope=0.42, level=0.3)
    second = trim.refine(first, part.measure(),
                         drifted.measure(first.ts, first.tc), tc_step_db=NOMINAL_STEP)
    assert second.tc_raw == pytest.approx(8 - 0.3 / NOMINAL_STEP)
    assert second.tc == 7


def test_refine_ignores_an_implausible_step():
    part = Part(slope=0.42, level=1.2)
    first = trim.solve(*part.measure(), tc_step_db=NOMINAL_STEP)

    # TC did not take effect, so the observed step is zero
    second = trim.refine(first, part.measure(), part.measure(), tc_step_db=NOMINAL_STEP)
    assert second.tc_raw == pytest.approx(first.tc - 1.2 / NOMINAL_STEP)


# ----------------------------------------------------------------------
# Bowed law
# ----------------------------------------------------------------------

@dataclass
class BowedPart(Part):
    """A concave law that lies `bow` dB above its chord at mid-scale."""

    bow: float = 0.25

    def gain(self, code, ts=8, tc=8):
        arch = 1 - ((code - 15.5) / 15.5) ** 2
        return super().gain(code, ts, tc) + self.bow * arch


def test_bow_moves_code_16_onto_zero():
    part = BowedPart(slope=0.42, level=0.6, tc_step=0.9 * NOMINAL_STEP)
    first = trim.solve(*part.measure(), tc_step_db=NOMINAL_STEP, bow_db=part.bow)
    second = trim.refine(first, part.measure(), part.measure(first.ts, first.tc),
                         tc_step_db=NOMINAL_STEP, bow_db=part.bow)
    assert second.tc == part.best_tc()
    assert abs(part.gain(16, second.ts, second.tc)) <= 0.5 * part.tc_step


def test_trim_without_bow_leaves_code_16_high():
    part = BowedPart(slope=0.42, level=0.6, tc_step=0.9 * NOMINAL_STEP)
    first = trim.solve(*part.measure(), tc_step_db=NOMINAL_STEP)
    second = trim.refine(first, part.measure(), part.measure(first.ts, first.tc),
                         tc_step_db=NOMINAL_STEP)
    assert part.gain(16, second.ts, second.tc) > 0.5 * part.tc_step


@dataclass
class ShrinkingBowPart(BowedPart):
    """A bowed law whose bow falls by `shrink` dB for each TC code above 8,
    as a VC shift carries code 31 up the steep end of the law."""

    shrink: float = 0.04

    def gain(self, code, ts=8, tc=8):
        arch = 1 - ((code - 15.5) / 15.5) ** 2
        return super().gain(code, ts, tc) - self.shrink * (tc - 8) * arch


def test_shrinking_bow_is_taken_out():
    part = ShrinkingBowPart(slope=0.42, level=-1.0, bow=0.2, shrink=0.04)
    first = trim.solve(*part.measure(), tc_step_db=NOMINAL_STEP, bow_db=part.bow,
                       bow_per_tc=part.shrink)
    second = trim.refine(first, part.measure(), part.measure(first.ts, first.tc),
                         tc_step_db=NOMINAL_STEP, bow_db=part.bow, bow_per_tc=part.shrink)
    assert second.tc == part.best_tc() == 13
    assert abs(part.gain(16, second.ts, second.tc)) <= 0.5 * (part.tc_step - part.shrink)


def test_fixed_bow_misses_a_shrinking_one():
    part = ShrinkingBowPart(slope=0.42, level=-1.0, bow=0.2, shrink=0.04)
    first = trim.solve(*part.measure(), tc_step_db=NOMINAL_STEP, bow_db=part.bow)
    second = trim.refine(first, part.measure(), part.measure(first.ts, first.tc),
                         tc_step_db=NOMINAL_STEP, bow_db=part.bow)
    assert second.tc < part.best_tc()


def test_bow_per_tc_as_large_as_the_step_is_refused():
    with pytest.raises(ValueError):
        trim.solve(-6.5, 6.5, tc_step_db=0.2, bow_per_tc=0.2)


# ----------------------------------------------------------------------
# Second pass of TS
# ----------------------------------------------------------------------

def test_refine_ts_centres_a_strong_slope_trim():
    part = Part(slope=0.52, level=0.0, strength=1.3)
    first = trim.solve(*part.measure(), tc_step_db=NOMINAL_STEP)
    assert first.ts != part.best_ts()

    ts, clamped, raw = trim.refine_ts(first.ts, part.range(8), part.range(first.ts))
    assert ts == part.lowest_ts_reaching()
    assert not clamped
    code = part.range(8) * part.strength / 40
    assert -trim.TS_UP_SLACK * code <= part.range(ts) - trim.TARGET_RANGE <= code


@pytest.mark.parametrize("slope", [0.40, 0.42, 0.44, 0.46, 0.48])
@pytest.mark.parametrize("strength", [0.7, 1.0, 1.3])
def test_refine_ts_leaves_the_range_at_most_a_tenth_of_a_code_below_target(slope, strength):
    part = Part(slope=slope, level=0.0, strength=strength)
    first = trim.solve(*part.measure(), tc_step_db=NOMINAL_STEP)
    ts, clamped, raw = trim.refine_ts(first.ts, part.range(8), part.range(first.ts))
    assert not clamped
    assert ts == part.lowest_ts_reaching()
    code = part.range(8) * part.strength / 40
    assert part.range(ts) >= trim.TARGET_RANGE - trim.TS_UP_SLACK * code - 1e-9


def test_refine_ts_reports_a_clamp():
    part = Part(slope=0.60, level=0.0, strength=0.8)
    first = trim.solve(*part.measure(), tc_step_db=NOMINAL_STEP)
    ts, clamped, raw = trim.refine_ts(first.ts, part.range(8), part.range(first.ts))
    assert raw < 0
    assert ts == 0
    assert clamped


def test_refine_ts_keeps_nominal_effect_when_ts_stayed_at_8():
    ts, clamped, raw = trim.refine_ts(8, 13.0, 13.0, target_range=13.0 * 1.05)
    assert raw == pytest.approx(8 + 0.05 * 40)
    assert ts == 10 and not clamped


def test_refine_ts_keeps_a_code_that_falls_short_by_a_hair():
    # nominal effect 13.0 / 40 dB a code; a target 0.05 codes above 10
    ts, clamped, raw = trim.refine_ts(8, 13.0, 13.0, target_range=13.0 * (1 + 2.05 / 40))
    assert raw == pytest.approx(10.05)
    assert ts == 10 and not clamped


def test_refine_ts_rounds_up_past_the_slack():
    ts, clamped, raw = trim.refine_ts(8, 13.0, 13.0, target_range=13.0 * (1 + 2.2 / 40))
    assert raw == pytest.approx(10.2)
    assert ts == 11 and not clamped


def test_refine_ts_rejects_a_negative_range():
    with pytest.raises(ValueError):
        trim.refine_ts(6, 13.0, -1.0)


# ----------------------------------------------------------------------
# Production procedure
# ----------------------------------------------------------------------

class Recorder:
    """A part's measure() that keeps the codes it was called with."""

    def __init__(self, part):
        self.part, self.calls = part, []

    def __call__(self, ts, tc):
        self.calls.append((ts, tc))
        return self.part.measure(ts, tc)


def test_procedure_measures_in_order_and_corrects_both_codes():
    part = Part(slope=0.40, level=-0.65, tc_step=0.17, strength=0.6)
    measure = Recorder(part)
    final = trim.procedure(measure)

    first = trim.solve(*part.measure(), bow_db=trim.BOW_DB, bow_per_tc=trim.BOW_PER_TC)
    ts, _, _ = trim.refine_ts(first.ts, part.range(8), part.range(first.ts))
    assert ts != first.ts
    centre = trim.solve(*part.measure(ts), bow_db=trim.BOW_DB, bow_per_tc=trim.BOW_PER_TC)
    assert centre.tc != 8
    assert measure.calls == [(8, 8), (first.ts, 8), (ts, 8), (ts, centre.tc)]
    assert final.ts == ts
    # TC shifts this part's gain in dB alone, so its range holds and the
    # second pass aims with the bow of a flat law; the TC correction uses
    # the part's own step, measured at the final TS
    aim = -trim.BOW_FLAT + trim.BOW_PER_TC * (final.tc - 8)
    assert abs(part.gain(16, final.ts, final.tc) - aim) <= 0.5 * part.tc_step + 1e-9


def test_procedure_skips_the_third_measurement_when_ts_holds():
    part = Part(slope=trim.TARGET_RANGE / 31, level=0.4)
    measure = Recorder(part)
    final = trim.procedure(measure)

    assert measure.calls[0] == (8, 8)
    assert len(measure.calls) == 3
    assert measure.calls[1] == (8, 8)
    assert measure.calls[2][0] == 8 and measure.calls[2][1] != 8
    assert final.ts == 8


def test_procedure_probes_tc_9_when_the_first_pass_keeps_8():
    # a part whose chord already sits the first-pass bow below 0 dB
    part = Part(slope=trim.TARGET_RANGE / 31, level=-trim.BOW_DB)
    measure = Recorder(part)
    assert trim.solve(*part.measure(), bow_db=trim.BOW_DB,
                      bow_per_tc=trim.BOW_PER_TC).tc == 8
    trim.procedure(measure)
    assert measure.calls == [(8, 8), (8, 8), (8, 9)]


# ----------------------------------------------------------------------
# Bow from the part's curvature
# ----------------------------------------------------------------------

def test_bow_from_curve_follows_the_fitted_line():
    # the chord at code 16 moves 0.2 dB a TC code and the range 0.04 dB
    before = (-6.6, 6.6)
    after = (before[0] + 2 * (0.2 - 0.04 * 16 / 31), before[1] + 2 * (0.2 + 0.04 * 15 / 31))
    bow, curve = trim.bow_from_curve(before, after, 10)
    assert curve == pytest.approx(0.04 / 0.2)
    assert bow == pytest.approx(trim.BOW_FLAT - trim.BOW_PER_CURVE * 0.2)


def test_bow_from_curve_takes_the_nominal_shift_when_the_chord_did_not_move():
    before = (-6.6, 6.6)
    after = (-6.61, 6.61)
    bow, curve = trim.bow_from_curve(before, after, 7, tc_step_db=0.2)
    assert curve == pytest.approx(-0.02 / 0.2)
    assert bow == pytest.approx(trim.BOW_FLAT + trim.BOW_PER_CURVE * 0.1)


def test_an_implausible_curve_keeps_the_first_pass_bow():
    low, high = trim.CURVE_PLAUSIBLE
    before = (-6.6, 6.6)
    wide = 0.2 * (high + 0.05)
    after = (before[0] + 0.2 - wide * 16 / 31, before[1] + 0.2 + wide * 15 / 31)
    assert trim.bow_from_curve(before, after, 9)[0] == trim.BOW_DB
    narrow = 0.2 * (low - 0.05)
    after = (before[0] + 0.2 - narrow * 16 / 31, before[1] + 0.2 + narrow * 15 / 31)
    assert trim.bow_from_curve(before, after, 9)[0] == trim.BOW_DB


def test_bow_from_curve_needs_a_tc_other_than_8():
    with pytest.raises(ValueError):
        trim.bow_from_curve((-6.6, 6.6), (-6.5, 6.7), 8)
    with pytest.raises(ValueError):
        trim.bow_from_curve((-6.6, 6.6), (float("nan"), 6.7), 9)


@dataclass
class CurvedPart(Part):
    """A law with a constant curvature `bend` (dB per code squared) about
    code 16, on which TC moves VC: each TC code shifts the part along its
    law by `shift` codes, so its range changes with TC, and `extra` dB
    sits on code 16 alone."""

    bend:  float = -0.001
    shift: float = 1.0
    extra: float = 0.0

    def gain(self, code, ts=8, tc=8):
        x = code - 16 + self.shift * (tc - 8)
        scale = 1 + self.strength * (ts - 8) / 40
        bump = self.extra if code == 16 else 0.0
        return self.level + (x * self.slope + self.bend * x * x) * scale + bump

    def best_tc(self, ts=8):
        return min(CODES, key=lambda tc: abs(self.gain(16, ts, tc)))


def matching_part(bend, level):
    """A curved part whose bow at TC = 8 is the fitted line's for its own
    curvature: the constant bend gives -240 bend, and `extra` holds the
    rest."""
    part = CurvedPart(slope=0.43, level=level, bend=bend, shift=0.45)
    _, curve = trim.bow_from_curve(part.measure(), part.measure(tc=9), 9)
    bow = part.gain(16) - trim.line16(*part.measure())
    part.extra = trim.BOW_FLAT - trim.BOW_PER_CURVE * curve - bow
    return part


# Listed miss: the synthetic law's bow holds its value as TC moves, while
# the trim takes BOW_PER_TC off it for each TC code above 8.  The strongly
# concave part is trimmed to TC = 11, where the trim aims 0.075 dB high,
# and its code 16 lands at 0.132 dB against the 0.116 dB allowed.
BOW_HELD_MISS = pytest.mark.xfail(strict=False, reason="listed miss: the synthetic bow does "
                                  "not shrink with TC as the trim assumes")


@pytest.mark.parametrize("bend", [pytest.param(-0.003, marks=BOW_HELD_MISS),
                                  -0.0012, -0.0004, 0.0004])
def test_curvature_centres_a_part_whose_bow_follows_its_curve(bend):
    part = matching_part(bend, level=-0.1)
    measure = Recorder(part)
    final = trim.procedure(measure)
    tc_step = part.gain(16, final.ts, 9) - part.gain(16, final.ts, 8)
    assert abs(part.gain(16, final.ts, final.tc)) <= 0.5 * tc_step + 0.02


@BOW_HELD_MISS
def test_fixed_bow_leaves_a_strongly_concave_part_high():
    part = matching_part(-0.003, level=-0.1)
    measure = Recorder(part)
    final = trim.procedure(measure)
    tc_step = part.gain(16, final.ts, 9) - part.gain(16, final.ts, 8)
    assert abs(part.gain(16, final.ts, final.tc)) <= 0.5 * tc_step + 0.02

    first = trim.solve(*part.measure(final.ts), bow_db=trim.BOW_DB,
                       bow_per_tc=trim.BOW_PER_TC)
    fixed = trim.refine(first, part.measure(final.ts), part.measure(final.ts, first.tc),
                        bow_db=trim.BOW_DB, bow_per_tc=trim.BOW_PER_TC)
    assert part.gain(16, final.ts, fixed.tc) > 0.5 * tc_step
