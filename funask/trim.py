"""Production trim: the TRIM code from TP readings with the carrier on and off."""

import math
from dataclasses import dataclass, field

TARGET_V = 0.2
UNTRIMMED_CODE = 0b1000
SLOPE_CODE = 0b1100
LOWEST_CODE = 0b0000
HIGHEST_CODE = 0b1111

# A higher code gives a smaller amplitude. The DAC moves the references by one unit of its
# 114-unit string a code (3.51 mV of amplitude), but the loop follows them with about 7% more,
# so the step is the closed loop's, the mean of the trim bench's first transistor dies at typical
# and fast at 1.2 V and 27 C (3.68 to 3.88 mV).
CODE_STEP_V = 3.76e-3

# TP on less TP off against the output amplitude A is TP_SLOPE * (A - TP_INTERCEPT_V), with the
# intercept's mean over mismatch
TP_SLOPE = 1.43
TP_INTERCEPT_V = 0.0366
TP_LEVEL_V = TP_SLOPE * (TARGET_V - TP_INTERCEPT_V)

# a die's own slope, read from two codes, must lie this close to TP_SLOPE
SLOPE_TOLERANCE = 0.2

# the final reading must lie this many code steps from the die's level for target
LEVEL_TOLERANCE_CODES = 0.6

TP_PIN_LOW_V = 0.1
TP_PIN_HIGH_V = 0.9
MAX_READINGS = 6


class TrimError(RuntimeError):
    pass


class ReadingError(TrimError):
    """A reading that can't be trusted: the die fails."""


class RangeError(TrimError):
    """The die needs a code beyond 0000 or 1111: the die fails."""

    def __init__(self, needed, message):
        super().__init__(message)
        self.needed = needed


@dataclass
class TrimResult:
    code: int
    slope: float
    level_v: float
    amplitude_v: float
    readings: dict = field(default_factory=dict)


def difference(reading, code):
    """TP on less TP off from one reading, refusing what a working die can't give."""
    try:
        tp_on, tp_off = reading
    except (TypeError, ValueError):
        raise ReadingError(f"code {code:04b}: reading {reading!r} is not a pair (TP on, TP off)") from None
    for name, value in (("TP on", tp_on), ("TP off", tp_off)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReadingError(f"code {code:04b}: {name} {value!r} is not a number")
        if not math.isfinite(value):
            raise ReadingError(f"code {code:04b}: {name} is not finite")
        if not TP_PIN_LOW_V <= value <= TP_PIN_HIGH_V:
            raise ReadingError(f"code {code:04b}: {name} {value:.4f} V outside the TP range "
                               f"{TP_PIN_LOW_V} to {TP_PIN_HIGH_V} V")
    if tp_off >= tp_on:
        raise ReadingError(f"code {code:04b}: TP off {tp_off:.4f} V is not below TP on {tp_on:.4f} V")
    return float(tp_on - tp_off)


def trim(read, own_slope=False):
    """Search the TRIM code whose TP reading is nearest the level for target.

    `read(code)` sets TRIM to `code`, lets the loop settle and returns (TP on, TP off) in volts.
    The level is the design constant TP_LEVEL_V. With `own_slope`, codes 1000 and 1100 give the
    die's own TP slope instead, and the level is that slope times the target less the design's
    intercept. On transistors the closed loop's code step varies by 4% over process and
    mismatch, which that slope takes in whole, so the design's slope is the default.
    """
    readings = {}

    def take(code):
        if code not in readings:
            if len(readings) >= MAX_READINGS:
                raise ReadingError(f"no code settles on the level for target in {MAX_READINGS} readings")
            readings[code] = difference(read(code), code)
        return readings[code]

    untrimmed = take(UNTRIMMED_CODE)
    slope = TP_SLOPE
    if own_slope:
        slope = (untrimmed - take(SLOPE_CODE)) / ((SLOPE_CODE - UNTRIMMED_CODE) * CODE_STEP_V)
        if abs(slope / TP_SLOPE - 1) > SLOPE_TOLERANCE:
            raise ReadingError(f"TP slope {slope:.3f} V/V is not within {SLOPE_TOLERANCE:.0%} "
                               f"of {TP_SLOPE} V/V")

    level = slope * (TARGET_V - TP_INTERCEPT_V)
    step = slope * CODE_STEP_V
    amplitude = TP_INTERCEPT_V + untrimmed / slope
    needed = UNTRIMMED_CODE + round((untrimmed - level) / step)
    if not LOWEST_CODE <= needed <= HIGHEST_CODE:
        raise RangeError(needed, f"the die needs code {needed} ({amplitude * 1e3:.1f} mV at code 1000), "
                                 f"beyond {LOWEST_CODE:04b} to {HIGHEST_CODE:04b}")

    # step from the predicted code towards the level until the reading is within half a code
    code = needed
    while True:
        error = (take(code) - level) / step
        if abs(error) <= 0.5:
            break
        toward = code + (1 if error > 0 else -1)
        if not LOWEST_CODE <= toward <= HIGHEST_CODE:
            raise RangeError(toward, f"code {code:04b} reads {error:+.2f} codes from the level, "
                                     f"and the next code is beyond the range")
        if toward in readings and abs((readings[toward] - level) / step) >= abs(error):
            break
        code = toward

    error = (readings[code] - level) / step
    if abs(error) > LEVEL_TOLERANCE_CODES:
        raise ReadingError(f"code {code:04b} reads {error:+.2f} codes from the level for target")
    return TrimResult(code, slope, level, amplitude, dict(readings))
