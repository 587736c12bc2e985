import math
import numbers
from dataclasses import dataclass, field

BITS = 6
CODE_MAX = (1 << BITS) - 1
UNIT_OFFSET = 64  # bias is Iu*(64+code)
F_MIN = 5e3
F_MAX = 500e3
TARGET = 50e3
# Codes, for the corrective step. At ss the frequency rises more slowly than the bias
# (the pairs leave weak inversion): from code 32 at 42.36 kHz the prediction lands 7 codes
# short, so the step must reach at least 7.
MAX_STEP = 8


class TrimError(ValueError):
    pass


@dataclass
class TrimResult:
    code: int  # final code after the corrective step
    f_untrimmed: float  # measured at the start code
    code_predicted: int
    f_predicted: float  # measured at code_predicted
    steps: list = field(default_factory=list)  # (code, Hz) of every measurement, in order


# INPUT CHECKS

def check_frequency(f, what):
    if f is None:
        raise TrimError(f"{what}: no measurement (None)")
    if isinstance(f, bool) or not isinstance(f, numbers.Real):
        raise TrimError(f"{what}: {f!r} is not a number")
    value = float(f)
    if not math.isfinite(value):
        raise TrimError(f"{what}: {value} is not finite")
    if value <= 0:
        raise TrimError(f"{what}: {value:g} Hz is not positive")
    if not F_MIN <= value <= F_MAX:
        raise TrimError(f"{what}: {value:g} Hz outside {F_MIN:g}..{F_MAX:g} Hz")
    return value


def _check_code(code, what="code"):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TrimError(f"{what} {code!r} is not an integer")
    if not 0 <= code <= CODE_MAX:
        raise TrimError(f"{what} {code} outside 0..{CODE_MAX}")
    return int(code)


# CODE ARITHMETIC

def code_to_bits(code):
    """Bits (t0, ..., t5) of a trim code, t0 being the LSB."""
    code = _check_code(code)
    return tuple((code >> index) & 1 for index in range(BITS))


def bits_to_code(bits):
    bits = tuple(bits)
    if len(bits) != BITS:
        raise TrimError(f"expected {BITS} bits (t0..t5), got {len(bits)}")
    code = 0
    for index, bit in enumerate(bits):
        if isinstance(bit, bool) or not isinstance(bit, numbers.Integral) or bit not in (0, 1):
            raise TrimError(f"bit t{index} is {bit!r}, not 0 or 1")
        code |= int(bit) << index
    return code


def predicted_frequency(f_measured, code_measured, code):
    return f_measured * (UNIT_OFFSET + code) / (UNIT_OFFSET + code_measured)


def predict_code(f_measured, code_measured, target=TARGET):
    f_measured = check_frequency(f_measured, "measured frequency")
    target = check_frequency(target, "target frequency")
    code_measured = _check_code(code_measured, "measured code")

    exact = (UNIT_OFFSET + code_measured) * target / f_measured - UNIT_OFFSET
    code = round(exact)
    if not 0 <= code <= CODE_MAX:
        raise TrimError(
            f"predicted code {exact:.2f} from {f_measured:g} Hz at code {code_measured} "
            f"is outside 0..{CODE_MAX}")
    return code


def choose_code(candidates, f_measured, code_measured, target=TARGET):
    """Candidate whose predicted frequency is nearest the target.

    On a tie the candidate closest to code_measured wins, then the lower
    code, so the answer does not depend on the order of candidates.
    """
    f_measured = check_frequency(f_measured, "measured frequency")
    target = check_frequency(target, "target frequency")
    code_measured = _check_code(code_measured, "measured code")
    candidates = [_check_code(code, "candidate code") for code in candidates]
    if not candidates:
        raise TrimError("no candidate code to choose from")

    def rank(code):
        error = abs(predicted_frequency(f_measured, code_measured, code) - target)
        return error, abs(code - code_measured), code

    return min(candidates, key=rank)


def correct(f_measured, code, target=TARGET):
    code = _check_code(code)
    neighbours = [step for step in (code - 1, code, code + 1) if 0 <= step <= CODE_MAX]
    return choose_code(neighbours, f_measured, code, target)


def correct_from_slope(f_first, code_first, f_second, code_second, target=TARGET):
    """Corrective step from the slope between the two measurements.

    The step is limited to MAX_STEP codes; a circuit further from the
    proportional model than that needs a new prediction, not a correction.
    """
    f_first = check_frequency(f_first, "first measured frequency")
    f_second = check_frequency(f_second, "second measured frequency")
    target = check_frequency(target, "target frequency")
    code_first = _check_code(code_first, "first measured code")
    code_second = _check_code(code_second, "second measured code")
    if code_first == code_second:
        return correct(f_second, code_second, target)
    slope = (f_second - f_first) / (code_second - code_first)
    if slope <= 0:
        raise TrimError(
            f"frequency does not rise with the code: {f_first:g} Hz at {code_first}, "
            f"{f_second:g} Hz at {code_second}")
    step = round((target - f_second) / slope)
    step = max(-MAX_STEP, min(MAX_STEP, step))
    return max(0, min(CODE_MAX, code_second + step))


# PROCEDURE

def trim(measure, target=TARGET, start=32):
    """Two-measurement trim: measure at start, predict, measure, then one
    corrective step from the slope between the two measurements.

    measure(code) must return the oscillator frequency in Hz.
    """
    target = check_frequency(target, "target frequency")
    start = _check_code(start, "start code")
    steps = []

    f_untrimmed = check_frequency(measure(start), f"frequency at start code {start}")
    steps.append((start, f_untrimmed))

    code_predicted = predict_code(f_untrimmed, start, target)
    f_predicted = check_frequency(measure(code_predicted), f"frequency at predicted code {code_predicted}")
    steps.append((code_predicted, f_predicted))

    code = correct_from_slope(f_untrimmed, start, f_predicted, code_predicted, target)
    return TrimResult(code, f_untrimmed, code_predicted, f_predicted, steps)
