import math

import pytest

from funask import trim
from funask.trim import CODE_STEP_V, TARGET_V


class Die:
    """A die whose amplitude at code 1000 is `offset_codes` steps above target, and whose TP
    follows `slope` from the design's intercept."""

    def __init__(self, offset_codes, slope=trim.TP_SLOPE, intercept=trim.TP_INTERCEPT_V, tp_off=0.12):
        self.untrimmed = TARGET_V + offset_codes * CODE_STEP_V
        self.slope = slope
        self.intercept = intercept
        self.tp_off = tp_off
        self.codes = []

    def amplitude(self, code):
        return self.untrimmed - (code - trim.UNTRIMMED_CODE) * CODE_STEP_V

    def __call__(self, code):
        self.codes.append(code)
        return (self.tp_off + self.slope * (self.amplitude(code) - self.intercept), self.tp_off)


@pytest.mark.parametrize("own_slope", [False, True])
def test_known_offset_gives_its_code(own_slope):
    die = Die(3.2)
    result = trim.trim(die, own_slope)
    assert result.code == 11
    assert result.amplitude_v == pytest.approx(die.untrimmed, abs=1e-6)
    assert die.codes[0] == 0b1000
    assert (0b1100 in die.codes) == own_slope
    assert len(die.codes) <= 3


def test_low_die_takes_a_lower_code():
    assert trim.trim(Die(-2.3)).code == 6


def test_own_slope_is_read():
    # the design slope reads this die 4.4 mV low
    die = Die(2.9, slope=trim.TP_SLOPE * 0.975)
    assert trim.trim(die, own_slope=True).code == 11
    assert trim.trim(Die(2.9, slope=trim.TP_SLOPE * 0.975)).code == 10


def test_design_level_is_the_default():
    assert trim.TP_LEVEL_V == pytest.approx(trim.TP_SLOPE * (TARGET_V - trim.TP_INTERCEPT_V))
    result = trim.trim(Die(-1.1))
    assert result.code == 7
    assert result.level_v == trim.TP_LEVEL_V


@pytest.mark.parametrize("own_slope", [False, True])
@pytest.mark.parametrize("offset, code", [(-8.0, 0b0000), (-8.4, 0b0000), (7.0, 0b1111), (7.4, 0b1111)])
def test_codes_at_both_ends(offset, code, own_slope):
    assert trim.trim(Die(offset), own_slope).code == code


@pytest.mark.parametrize("own_slope", [False, True])
@pytest.mark.parametrize("offset, needed", [(-8.7, -1), (-10.0, -2), (7.6, 16), (9.0, 17)])
def test_beyond_the_range_is_reported(offset, needed, own_slope):
    with pytest.raises(trim.RangeError) as caught:
        trim.trim(Die(offset), own_slope)
    assert caught.value.needed == needed


def test_slope_far_from_design_fails():
    with pytest.raises(trim.ReadingError, match="slope"):
        trim.trim(Die(0.0, slope=trim.TP_SLOPE * 1.3), own_slope=True)


def test_code_step_that_moves_nothing_fails():
    die = Die(1.0)
    with pytest.raises(trim.ReadingError, match="slope"):
        trim.trim(lambda code: die(trim.UNTRIMMED_CODE), own_slope=True)


def test_die_that_does_not_follow_the_code_fails():
    die = Die(3.2)
    with pytest.raises(trim.TrimError):
        trim.trim(lambda code: die(trim.UNTRIMMED_CODE))


GARBLED = [
    None,
    0.3,
    (0.3,),
    (0.3, 0.12, 0.1),
    (None, 0.12),
    (0.3, None),
    ("0.35", 0.12),
    (True, 0.12),
    (math.nan, 0.12),
    (0.35, math.inf),
    (0.95, 0.12),
    (0.35, 0.05),
    (0.12, 0.35),
    (0.2, 0.2),
]


@pytest.mark.parametrize("reading", GARBLED, ids=repr)
@pytest.mark.parametrize("bad_code, own_slope", [(0b1000, False), (0b1011, False), (0b1000, True), (0b1100, True)])
def test_garbled_reading_fails(reading, bad_code, own_slope):
    die = Die(3.2)

    def read(code):
        return reading if code == bad_code else die(code)

    with pytest.raises(trim.ReadingError):
        trim.trim(read, own_slope)


def test_reading_that_wanders_fails_by_count():
    die = Die(3.2)
    calls = []

    def read(code):
        calls.append(code)
        if code in (0b1000, 0b1100):
            return die(code)
        # every other code reads as if a further code were needed, so the search keeps stepping
        return die(code - 3)

    with pytest.raises(trim.TrimError):
        trim.trim(read)
    assert len(calls) <= trim.MAX_READINGS
