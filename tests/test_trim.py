import math

import pytest

from cirquad.trim import (
    TrimError,
    TrimResult,
    bits_to_code,
    check_frequency,
    choose_code,
    code_to_bits,
    MAX_STEP,
    correct,
    correct_from_slope,
    predict_code,
    trim,
)

F_START = 41.3e3  # untrimmed frequency at code 32
BAND = (49.25e3, 50.75e3)


def bias_units(bits):
    # Binary-weighted bias DAC seen from its bit inputs, t0 weighs one unit
    return 64 + sum(bit << index for index, bit in enumerate(bits))


def linear_circuit(bits):
    return F_START * bias_units(bits) / 96


def half_slope_circuit(bits):
    # Frequency follows (32 + code), twice the relative slope the procedure assumes
    return F_START * (bias_units(bits) - 32) / 64


def bowed_circuit(bits):
    code = bias_units(bits) - 64
    return linear_circuit(bits) * (1 - 0.035 * ((code - 32) / 32) ** 2)


def measured(circuit, log=None):
    def measure(code):
        frequency = circuit(code_to_bits(code))
        if log is not None:
            log.append(code)
        return frequency
    return measure


# BITS

def test_bits_lsb_first():
    assert code_to_bits(1) == (1, 0, 0, 0, 0, 0)
    assert code_to_bits(52) == (0, 0, 1, 0, 1, 1)
    assert code_to_bits(63) == (1,) * 6


def test_bits_round_trip():
    for code in range(64):
        assert bits_to_code(code_to_bits(code)) == code


@pytest.mark.parametrize("code", [-1, 64, 3.0, "5", None, True])
def test_code_to_bits_rejects(code):
    with pytest.raises(TrimError):
        code_to_bits(code)


@pytest.mark.parametrize("bits", [(0, 1, 0, 1, 0), (0, 1, 2, 0, 0, 0), (0, 1, 0, 0, 0, 0, 0), (0, 0.5, 0, 0, 0, 0)])
def test_bits_to_code_rejects(bits):
    with pytest.raises(TrimError):
        bits_to_code(bits)


# PROCEDURE ON SYNTHETIC CIRCUITS

def test_trim_linear_circuit():
    log = []
    result = trim(measured(linear_circuit, log))
    assert isinstance(result, TrimResult)
    assert log == [32, 52]
    assert result.f_untrimmed == pytest.approx(F_START)
    assert result.code_predicted == 52
    assert result.f_predicted == pytest.approx(F_START * 116 / 96)
    assert result.steps == [(32, pytest.approx(F_START)), (52, pytest.approx(F_START * 116 / 96))]
    assert result.code == 52
    assert linear_circuit(code_to_bits(result.code)) == pytest.approx(50e3, rel=0.005)


def test_reversed_bit_order_changes_the_circuit():
    # Same code read MSB first lands far from the target, so the
    # linear-circuit test above depends on the bit order
    reversed_frequency = linear_circuit(code_to_bits(52)[::-1])
    assert reversed_frequency == pytest.approx(F_START * (64 + 11) / 96)
    assert abs(reversed_frequency - 50e3) > 10e3


def test_half_slope_circuit_corrected():
    # The prediction assumes half the real slope; the corrective step sees the
    # measured slope (645 Hz a code) and moves 7 codes, within MAX_STEP.
    ideal = min(range(64), key=lambda code: abs(half_slope_circuit(code_to_bits(code)) - 50e3))
    assert ideal == 45
    assert predict_code(half_slope_circuit(code_to_bits(32)), 32) == 52

    result = trim(measured(half_slope_circuit))
    assert result.code == ideal
    final = half_slope_circuit(code_to_bits(result.code))
    assert BAND[0] <= final <= BAND[1]


def test_steep_circuit_correction_is_limited():
    # Frequency proportional to the code alone: the prediction lands far high and
    # the corrective step may move at most MAX_STEP codes.
    def steep_circuit(bits):
        return F_START * (bias_units(bits) - 64) / 32

    assert predict_code(steep_circuit(code_to_bits(32)), 32) == 52
    result = trim(measured(steep_circuit))
    assert result.code == 52 - MAX_STEP


def test_sublinear_circuit_at_ss_lands_in_band():
    # Figures of the ss trim at 27 C and 1.2 V: 42.36 kHz at code 32 and 47.80 kHz at
    # the predicted code 49, a slope of 320 Hz a code where the procedure assumes 441.
    def sublinear_circuit(bits):
        code = bias_units(bits) - 64
        return 42.36e3 + (47.80e3 - 42.36e3) * (code - 32) / 17

    result = trim(measured(sublinear_circuit))
    assert result.code_predicted == 49
    assert result.code == 56
    assert BAND[0] <= sublinear_circuit(code_to_bits(result.code)) <= BAND[1]


def test_slope_step_known_answer():
    # 300 Hz a code, 1 kHz high at code 52: three codes down
    assert correct_from_slope(45e3, 32, 51e3, 52) == 49
    # far low: limited to MAX_STEP codes up
    assert correct_from_slope(51e3, 52, 45e3, 32) == 32 + MAX_STEP


def test_slope_step_rejects_falling_frequency():
    with pytest.raises(TrimError, match="does not rise"):
        correct_from_slope(45e3, 32, 44e3, 52)


def test_bowed_circuit_needs_corrective_step():
    result = trim(measured(bowed_circuit))
    predicted = bowed_circuit(code_to_bits(result.code_predicted))
    final = bowed_circuit(code_to_bits(result.code))
    assert result.code_predicted == 52
    assert result.code == 54
    assert not BAND[0] <= predicted <= BAND[1]
    assert BAND[0] <= final <= BAND[1]
    assert abs(final - 50e3) < abs(predicted - 50e3)


# CORRECTIVE STEP

def test_correct_moves_up_when_low():
    assert correct(49.3e3, 52) == 53


def test_correct_moves_down_when_high():
    assert correct(50.6e3, 40) == 39


def test_correct_keeps_code_near_target():
    assert correct(50.1e3, 40) == 40


def test_correct_stays_in_range():
    assert correct(49.0e3, 63) == 63
    assert correct(51.0e3, 0) == 0


@pytest.mark.parametrize("f_measured, code, expected", [
    (49.3e3, 52, 53),
    (50.6e3, 40, 39),
    (50.1e3, 40, 40),
])
def test_choose_code_either_order(f_measured, code, expected):
    candidates = [code - 1, code, code + 1]
    assert choose_code(candidates, f_measured, code) == expected
    assert choose_code(candidates[::-1], f_measured, code) == expected


def test_choose_code_tie_either_order():
    # 50310 Hz sits exactly between 49920 Hz at code 0 and 50700 Hz at code 1
    assert 49920 * 65 / 64 == 50700
    for candidates in ([0, 1], [1, 0]):
        assert choose_code(candidates, 49920.0, 0, target=50310.0) == 0
    for candidates in ([0, 1], [1, 0]):
        assert choose_code(candidates, 50700.0, 1, target=50310.0) == 1


# MEASUREMENT CHECKS

@pytest.mark.parametrize("value", [None, "49.9kHz", "50000", math.nan, math.inf, -math.inf, 0.0, -50e3, 4.9e3, 501e3, True])
def test_check_frequency_rejects(value):
    with pytest.raises(TrimError, match="frequency at code 7"):
        check_frequency(value, "frequency at code 7")


@pytest.mark.parametrize("value, message", [
    (None, "None"),
    ("49.9kHz", "not a number"),
    (math.nan, "not finite"),
    (math.inf, "not finite"),
    (-1.0, "not positive"),
    (600e3, "outside"),
])
def test_check_frequency_names_the_fault(value, message):
    with pytest.raises(TrimError, match=message):
        check_frequency(value, "untrimmed frequency")


def test_check_frequency_accepts_limits():
    assert check_frequency(5e3, "low") == 5e3
    assert check_frequency(500e3, "high") == 500e3
    assert check_frequency(50000, "integer") == 50e3


@pytest.mark.parametrize("bad", [None, "49.9kHz", math.nan, 600e3, 1e3])
def test_trim_rejects_first_measurement(bad):
    with pytest.raises(TrimError, match="start code 32"):
        trim(lambda code: bad)


@pytest.mark.parametrize("bad", [None, "49.9kHz", math.nan, 600e3])
def test_trim_rejects_second_measurement(bad):
    def measure(code):
        return F_START if code == 32 else bad
    with pytest.raises(TrimError, match="predicted code 52"):
        trim(measure)


def test_predict_code_out_of_range_high():
    # 96*50/30 - 64 = 96
    with pytest.raises(TrimError, match="96.00"):
        predict_code(30e3, 32)


def test_predict_code_out_of_range_low():
    # 96*50/80 - 64 = -4
    with pytest.raises(TrimError, match="-4.00"):
        predict_code(80e3, 32)


def test_trim_stops_on_unreachable_target():
    log = []
    with pytest.raises(TrimError, match="outside 0..63"):
        trim(measured(lambda bits: 30e3 * bias_units(bits) / 96, log))
    assert log == [32]


def test_predict_code_edges():
    assert predict_code(50e3, 32) == 32
    assert predict_code(50e3 * 96 / 64, 32) == 0
    assert predict_code(50e3 * 96 / 127, 32) == 63
