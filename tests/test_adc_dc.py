import numpy as np
import pytest

from tests import stage
from tools import adc_dc

EFG, EM, OFFSET = 0.0015, -0.002, 0.003


def synthetic_run(efg=EFG, em=EM, swap_cal=False):
    """Conversions as the whole-circuit run reports them, from the behavioural stage."""
    conversions = []
    for kind, level in adc_dc.CAL_KINDS:
        if swap_cal and kind in ("x2_pos", "x2_neg"):
            level = -level
        first_zero = kind.startswith("x2")
        digits = stage.convert(level, efg, em, OFFSET, first_zero)
        residue = (1 - efg) * (2 + em) * (level + OFFSET)
        conversions.append({"kind": kind, "word": stage.word(digits), "vin": level, "residue": residue})
    for level in adc_dc.LEVELS:
        digits = stage.convert(level, efg, em, OFFSET)
        conversions.append({"kind": "vin", "word": stage.word(digits), "vin": level, "residue": 0.0})
    return {"conversions": conversions}


def test_true_coefficients_pass():
    wb, wf = stage.true_coefficients(EFG, EM)
    result = adc_dc.judge(synthetic_run(), wb, wf)
    assert result["max_error_lsb"] < 1
    assert result["offset_lsb"] == pytest.approx(OFFSET * 512, abs=0.6)
    assert result["x2_gain_circuit"] == pytest.approx((1 - EFG) * (2 + EM), rel=1e-9)


# Listed miss: at +-0.95 FS a 0.5 % Wb error moves the estimate by about 1.9 LSB before
# rounding, so the +-2 LSB row cannot see it; signoff/pending carries the case.
@pytest.mark.xfail(strict=True, reason="0.5 % in Wb moves the DC-level figure by 1.4 to 1.6 LSB only")
def test_half_percent_error_in_wb_fails_the_row():
    wb, wf = stage.true_coefficients(EFG, EM)
    result = adc_dc.judge(synthetic_run(), wb * 1.005, wf)
    assert result["max_error_lsb"] > 2


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_one_percent_error_in_wb_fails_the_row(factor):
    wb, wf = stage.true_coefficients(EFG, EM)
    result = adc_dc.judge(synthetic_run(), wb * factor, wf)
    assert result["max_error_lsb"] > 2


def test_crossed_calibration_selects_fail():
    wb, wf = stage.true_coefficients(EFG, EM)
    result = adc_dc.judge(synthetic_run(swap_cal=True), wb, wf)
    assert result["cal_error_lsb"] > 100


def test_wrong_conversion_order_fails():
    run = synthetic_run()
    run["conversions"][0], run["conversions"][1] = run["conversions"][1], run["conversions"][0]
    with pytest.raises(SystemExit):
        adc_dc.judge(run, 0.5, 0.5)


def test_crossings_direction_and_place():
    times = np.linspace(0, 10e-9, 1001)
    wave = np.where((times > 2e-9) & (times < 6e-9), 1.8, 0.0)
    assert adc_dc.crossings(times, wave, 0.9, falling=False) == pytest.approx([2.005e-9], abs=2e-11)
    assert adc_dc.crossings(times, wave, 0.9, falling=True) == pytest.approx([6.005e-9], abs=2e-11)


def test_smallest_gap_in_either_order():
    assert adc_dc.smallest_gap([10e-9, 30e-9], [0.0, 12e-9, 50e-9]) == pytest.approx(2e-9)
    assert adc_dc.smallest_gap([0.0, 12e-9, 50e-9], [10e-9, 30e-9]) == pytest.approx(2e-9)
    assert adc_dc.smallest_gap([5e-9], [0.0, 20e-9]) == pytest.approx(5e-9)
    with pytest.raises(ValueError):
        adc_dc.smallest_gap([], [1e-9])


def test_conversion_kind_reads_the_selects():
    low, high = [(0.0, "0")], [(0.0, "1")]
    changes = {"calmode_d": high, "selp_d": low, "seln_d": high, "selz_d": low, "selh_d": low}
    assert adc_dc.conversion_kind(changes, 1e-9) == "x2_neg"
    changes["selp_d"] = high
    with pytest.raises(SystemExit):
        adc_dc.conversion_kind(changes, 1e-9)


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        adc_dc.environment()
