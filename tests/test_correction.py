import pytest

from tests import stage
from tools import correction


def test_ideal_stage_converts_within_a_quarter_lsb():
    for vin in (-0.95, -0.26, 0.0, 0.24, 0.6, 0.95):
        digits = stage.convert(vin, 0.0, 0.0)
        value = correction.estimate(digits, 0.5, 0.5)
        assert abs(correction.error_lsb(value, vin)) <= 0.26


def test_calibrated_stage_with_gain_and_mismatch_errors():
    efg, em = 0.003, -0.004
    wb, wf = stage.true_coefficients(efg, em)
    for vin in (-0.95, -0.24, 0.26, 0.95):
        value = correction.estimate(stage.convert(vin, efg, em), wb, wf)
        assert abs(correction.error_lsb(value, vin)) < 0.3


def test_uncalibrated_gain_error_is_seen():
    digits = stage.convert(0.95, 0.003, 0.0)
    value = correction.estimate(digits, 0.5, 0.5)
    assert abs(correction.error_lsb(value, 0.95)) > 1


def test_digit_word_order_and_sign():
    digits = [1, 0, -1, 0, 0, 0, 0, 0, 0, 0, 1]
    assert correction.digits_from_word(stage.word(digits)) == digits
    assert correction.digits_from_word(0b11 << 20)[0] == 1
    assert correction.digits_from_word(0b11)[10] == 1


def test_coefficients_from_stage_gains():
    efg, em = 0.002, 0.01
    wb, wf = correction.coefficients((1 - efg) * (2 + em), (1 - efg) * (1 + em))
    assert (wb, wf) == pytest.approx(stage.true_coefficients(efg, em), rel=1e-12)


def test_code_is_offset_binary_and_clipped():
    assert correction.code(0.0) == 512
    assert correction.code(-1.0) == 0
    assert correction.code(0.999) == 1023
    assert correction.code(1.5) == 1023
    assert correction.code(-0.5) == 256


@pytest.mark.parametrize("bad", [
    lambda: correction.digit(1, 0),
    lambda: correction.digit(2, 1),
    lambda: correction.digits_from_word(1 << 22),
    lambda: correction.estimate([0] * 10, 0.5, 0.5),
    lambda: correction.estimate([2] + [0] * 10, 0.5, 0.5),
    lambda: correction.estimate([0] * 11, 1.0, 0.5),
    lambda: correction.coefficients(-2.0, 1.0),
])
def test_garbled_inputs_fail(bad):
    with pytest.raises(ValueError):
        bad()
